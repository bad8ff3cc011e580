.. ----------------------------------------------------------------------------
.. runtimes.rst  CPU time of every bench against its budget
.. ----------------------------------------------------------------------------

=========
Run times
=========

1. Whole sign-off run
=====================

The figures below come from the last whole run of CI (``bash .ci/run`` in a
fresh clone with an empty HOME and CI=true, commit 8ef5c26, eight cores of
the development machine, timed by GNU time). It exited 0 after 2438 s, 40.6
minutes of wall time, and took 15,917 CPU seconds, 265 CPU minutes (user
15,815 s, system 102 s). The plan's limits for the whole run are 30 minutes
of wall time and 150 CPU minutes, so that a machine of this kind with two
cores, up to three times slower, still finishes within CI's 120 minutes.
Both are missed, and the run time stands in signoff/pending (section 2).

Every ngspice run uses one thread. The command benches print their own CPU
time. ranges, latch and flow print none, so their figures are the wall time
of each run from its files, with up to eight runs sharing the machine. The
following table gives each bench's CPU time at each corner, the range of its
mismatch samples, its total in the run, the plan's budget for one corner or
sample, and the time limit in its configuration, which is at least three
times the longest wall time that the bench took in this run.

.. list-table::
   :header-rows: 1
   :widths: 18 9 9 9 17 9 9 8 12

   * - Run
     - typical
     - slow_cold
     - fast_hot
     - Samples
     - Total
     - Budget
     - Limit
     - Note
   * - conv, search and fit included
     - 1106 s
     - 1173 s
     - 867 s
     -
     - 3146 s
     - 15 min
     - 64 min
     - longest wall time 1276 s
   * - model, search included
     - 181 s
     - 293 s
     - 197 s
     - 15, 358 s to 596 s (typical 450 to 548, slow_cold 516 to 596,
       fast_hot 358 to 466)
     - 7923 s
     - 6 min
     - 30 min
     - a sample simulates both halves
   * - ranges, wall
     - 99 s
     - 91 s
     - 94 s
     - 10 at typical, 92 s to 143 s
     - 1368 s
     - 2.5 min
     - 8 min
     -
   * - startup, search included
     - 220 s
     - 205 s
     - 186 s
     -
     - 611 s
     - 4 min
     - 19 min
     - longest wall time 324 s
   * - vtof, search included
     - 182 s
     - 180 s
     - 190 s
     -
     - 552 s
     - 4 min
     - 18 min
     - longest wall time 294 s
   * - bias
     - 43 s
     - 59 s
     - 47 s
     - 5 at typical, 43 s to 56 s
     - 379 s
     -
     - 13 min
     -
   * - latch, wall
     - 26 s
     - 26 s
     - 26 s
     -
     - 78 s
     -
     -
     -
   * - logic
     - 1 s
     -
     -
     -
     - 1 s
     -
     - 2 min
     - no corners
   * - flow, wall
     - 162 s
     -
     -
     -
     - 162 s
     -
     - 12 min
     - no corners, two threads
   * - vtof of dunlin_tune.toml
     - 191 s
     - 172 s
     - 199 s
     -
     - 562 s
     - 4 min
     - 18 min
     - longest wall time 290 s
   * - vtof of dunlin_ring.toml
     -
     - 173 s
     -
     -
     - 173 s
     - 4 min
     - 18 min
     - its row binds at slow_cold alone

The time limits of conv, model and ranges were raised to three times this
run's longest wall times after it (from 62, 29 and 7 minutes); the run
itself had the lower limits and no bench reached them.

The spec group of signoff/dunlin.toml took 2028 s of wall time and its
planted faults 391 s. Of the faults, fault_circuit_reference ran the model
bench at the three corners (214 s, 206 s and 173 s of CPU),
fault_circuit the bias bench at the three corners (49 s to 66 s each),
fault_circuit_model stopped in its trim search within 32 s, and fault_logic
took 1 s. The drawn cells' configurations took 263 s (dunlin_ring) and
291 s (dunlin_tune) for their spec groups. Every run that prints its trim
code, mismatch samples included, chose 0 at typical and slow_cold and 1 at
fast_hot.

The sum of the table is 14,955 s. The faults add about 800 s and the
tests, layouts, extraction, DRC and LVS about 160 s.

Why the limits are missed
-------------------------

The specification asks for conv at three corners, and the mismatch budget
of the architecture (section 4) for the model's SNDR over five mismatch
samples at each of three corners. Those runs alone took
11,069 CPU seconds, 184 CPU minutes, in this run: conv 3146 s and the model
7923 s, of which its fifteen samples 7252 s. The plan's own budgets for
them, 15 minutes a conv corner and 6 minutes a model corner or sample, add
up to 153 CPU minutes, so the 150 CPU minutes cannot hold with the runs
that the specification asks for unless those benches fall below their
budgets. On eight cores a run cannot end before its CPU time over
eight. The whole run's 15,917 CPU seconds over eight cores is 33 minutes,
so the 30 minutes of wall time are missed too.

A model sample takes two to three times a nominal corner, because it
simulates both halves in each deck, and the V-to-f sweep of eleven levels
takes about 70% of it (345 s of 497 s of wall time at typical sample 1 in
the run at a8b2fb4). The cuts tried so far, each with the run that showed
it, are in Failures: a larger conv time step (no saving), a looser conv tolerance (kept,
about 10%), gear integration and looser abstol and vntol (under 3%, not
kept), the model's V-to-f with the clock held (HD3 moved by 5.7 dB, not
kept), a shorter settling time in the reduced deck (HD3 moved by 9.5 dB,
not kept), and level windows sized from the code's own f(0) with seven in
place of nine levels (a sample from about 400 s to 220 s to 266 s; the
windows stay, and the levels went back to nine and two overrange levels,
which the worse-half rows ask for). The run before the mismatch rows (commit
21aa04a) took 2704 s of wall time, and the rows added fifteen model samples.

2. Sweeps outside CI
====================

The following sweeps are make targets whose results are recorded in doc/.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Target
     - CPU time
     - Record
   * - ``make drift``
     - about 150 s a point, 27 points on six cores
     - Drift of the V-to-f curve
   * - ``make crossings``
     - about 140 s a bench and crossing, 15 runs on six cores
     - Crossings
   * - ``make kickback``
     - 311 s
     - Clock kickback
   * - ``make finesweep``
     - 1704 s, one run
     - Fine input sweep
   * - ``make startup-mismatch``
     - 134 s to 162 s a sample
     - Start-up under mismatch
   * - ``make overrange``
     - 177 s to 185 s a corner, three corners on two cores
     - Overrange
