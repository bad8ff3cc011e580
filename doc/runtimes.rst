.. ----------------------------------------------------------------------------
.. runtimes.rst  CPU time of every bench against its budget
.. ----------------------------------------------------------------------------

=========
Run times
=========

1. Whole sign-off run
=====================

The figures below come from the last whole run of CI (``bash .ci/run`` in a
fresh clone with an empty HOME and CI=true, commit 89a4678, eight cores of
the development machine, timed by GNU time). It exited 0 after 3254 s, 54.2
minutes of wall time, and took 20,645 CPU seconds, 344 CPU minutes (user
20,525 s, system 120 s). The plan's limits for the whole run are 30 minutes
of wall time and 150 CPU minutes, so that a machine of this kind with two
cores, up to three times slower, still finishes within CI's 120 minutes.
Both are missed, and the run time stands in signoff/pending (section 2).
The run before it, of commit 1d0779e, took 3340 s and 357 CPU minutes and
failed only on the leak bench's 2 minute time limit, since raised.

Every ngspice run uses one thread. The command benches print their own CPU
time. ranges, latch and flow print none, so their figures are the wall time
of each run from its files. Every configuration runs at once, so a bench's
wall time is up to twice its CPU time. The following table gives each
bench's CPU time at each corner, the range of its mismatch samples, its
total in the run, the plan's budget for one corner or sample, and the time
limit in its configuration, raised after this run to at least three times
the longest wall time that the bench took in it.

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
     - 1054 s
     - 1188 s
     - 1063 s
     -
     - 3305 s
     - 15 min
     - 70 min
     - longest wall time 1392 s
   * - model, search included
     - 234 s
     - 252 s
     - 234 s
     - 15, 529 s to 901 s (typical 529 to 576, slow_cold 564 to 901,
       fast_hot 533 to 558)
     - 9599 s
     - 6 min
     - 46 min
     - a sample simulates both halves
   * - ranges, wall
     - 166 s
     - 146 s
     - 156 s
     - 10 at typical, 137 s to 161 s
     - 1978 s
     - 2.5 min
     - 9 min
     -
   * - startup, search included
     - 385 s
     - 374 s
     - 314 s
     -
     - 1073 s
     - 4 min
     - 29 min
     - longest wall time 574 s
   * - vtof, search included
     - 306 s
     - 306 s
     - 306 s
     -
     - 918 s
     - 4 min
     - 25 min
     - longest wall time 495 s
   * - bias
     - 69 s
     - 73 s
     - 70 s
     - 5 at typical, 68 s to 71 s
     - 560 s
     -
     - 13 min
     -
   * - latch, wall
     - 32 s
     - 26 s
     - 32 s
     -
     - 90 s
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
     - 137 s
     -
     -
     -
     - 137 s
     -
     - 12 min
     - no corners, two threads
   * - vtof of dunlin_tune.toml
     - 250 s
     - 255 s
     - 250 s
     -
     - 755 s
     - 4 min
     - 23 min
     - longest wall time 446 s
   * - vtof of dunlin_ring.toml
     -
     - 245 s
     -
     -
     - 245 s
     - 4 min
     - 22 min
     - its row binds at slow_cold alone
   * - bias of dunlin_bias.toml
     - 81 s
     - 86 s
     - 81 s
     -
     - 248 s
     -
     - 10 min
     - longest wall time 187 s
   * - leak of dunlin_start.toml
     - 67 s
     - 71 s
     - 68 s
     -
     - 206 s
     -
     - 9 min
     - longest wall time 167 s
   * - latch of dunlin_latch.toml, wall
     -
     - 69 s
     -
     -
     - 69 s
     -
     - 4 min
     - its row binds at slow_cold alone

The spec group of signoff/dunlin.toml took 2668 s of wall time and its
planted faults 559 s. The drawn cells' extracted netlists made every
transistor bench slower than in the run of commit 8ef5c26: conv by 5%, the
model's samples by 10% to 50%, vtof and startup by 70%.

Why the limits are missed
-------------------------

The specification asks for conv at three corners, and the mismatch budget
of the architecture (section 4) for the model's SNDR over five mismatch
samples at each of three corners. Those runs alone took
12,904 CPU seconds, 215 CPU minutes, in this run: conv 3305 s and the model
9599 s, of which its fifteen samples 8879 s. The plan's own budgets for
them, 15 minutes a conv corner and 6 minutes a model corner or sample, add
up to 153 CPU minutes, so the 150 CPU minutes cannot hold with the runs
that the specification asks for unless those benches fall below their
budgets. On eight cores a run cannot end before its CPU time over
eight. The whole run's 20,645 CPU seconds over eight cores is 43 minutes,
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
