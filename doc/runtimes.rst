.. ----------------------------------------------------------------------------
.. runtimes.rst  CPU time of every bench against its budget
.. ----------------------------------------------------------------------------

=========
Run times
=========

1. Whole sign-off run
=====================

The figures below come from the last whole run of CI (``bash .ci/run`` in a
fresh clone with an empty HOME and CI=true, commit 0e20640, eight cores of
the development machine, timed by GNU time). It exited 0 after 4613 s, 76.9
minutes of wall time, and took 29,321 CPU seconds, 489 CPU minutes (user
29,169 s, system 153 s). The plan's limits for the whole run are 30 minutes
of wall time and 150 CPU minutes, so that a machine of this kind with two
cores, up to three times slower, still finishes within CI's 120 minutes.
Both are missed, and the run time stands in signoff/pending (section 2).
The run before it, of commit 89a4678, took 3254 s and 344 CPU minutes.

Every bench took 25% to 40% more CPU time than in that run, the bias bench
too, which simulates no latch (69 s against 88 s at typical). The same
bias case run alone after this run took 78 s, so most of the rise is the
machine's, under the load of every configuration at once; the latch's
series tail adds one node to each of its sixteen copies. A whole run on a
quiet machine was not repeated.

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
     - 1374 s
     - 1517 s
     - 1433 s
     -
     - 4324 s
     - 15 min
     - 90 min
     - longest wall time 1790 s
   * - model, search included
     - 327 s
     - 326 s
     - 312 s
     - 15, 792 s to 1396 s (typical 792 to 860, slow_cold 911 to 1396, fast_hot 822 to 882)
     - 14,771 s
     - 6 min
     - 70 min
     - a sample simulates both halves
   * - ranges, wall
     - 229 s
     - 189 s
     - 208 s
     - 10 at typical, 169 s to 224 s
     - 2474 s
     - 2.5 min
     - 12 min
     -
   * - startup, search included
     - 536 s
     - 494 s
     - 386 s
     -
     - 1416 s
     - 4 min
     - 41 min
     - longest wall time 804 s
   * - vtof, search included
     - 407 s
     - 405 s
     - 426 s
     -
     - 1238 s
     - 4 min
     - 34 min
     - longest wall time 671 s
   * - bias
     - 88 s
     - 88 s
     - 84 s
     - 5 at typical, 84 s to 93 s
     - 697 s
     -
     - 13 min
     -
   * - latch, wall
     - 45 s
     - 30 s
     - 37 s
     -
     - 112 s
     -
     -
     - no time limit of its own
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
     - 171 s
     -
     -
     -
     - 171 s
     -
     - 12 min
     - no corners, two threads
   * - vtof of dunlin_tune.toml
     - 326 s
     - 350 s
     - 338 s
     -
     - 1014 s
     - 4 min
     - 31 min
     - longest wall time 612 s
   * - vtof of dunlin_ring.toml
     -
     - 350 s
     -
     -
     - 350 s
     - 4 min
     - 30 min
     - its row binds at slow_cold alone; longest wall time 598 s
   * - bias of dunlin_bias.toml
     - 104 s
     - 116 s
     - 107 s
     -
     - 327 s
     -
     - 13 min
     - longest wall time 259 s
   * - leak of dunlin_start.toml
     - 94 s
     - 98 s
     - 93 s
     -
     - 285 s
     -
     - 12 min
     - longest wall time 235 s
   * - latch of dunlin_latch.toml, wall
     -
     - 103 s
     -
     -
     - 103 s
     -
     - 6 min
     - its row binds at slow_cold alone

The spec group of signoff/dunlin.toml took 3829 s of wall time and its
planted faults 747 s.

Why the limits are missed
-------------------------

The specification asks for conv at three corners, and the mismatch budget
of the architecture (section 4) for the model's SNDR over five mismatch
samples at each of three corners. Those runs alone took 19,095 CPU
seconds, 318 CPU minutes, in this run: conv 4324 s and the model 14,771 s,
of which its fifteen samples 13,806 s. The plan's own budgets for them, 15
minutes a conv corner and 6 minutes a model corner or sample, add up to
153 CPU minutes, so the 150 CPU minutes cannot hold with the runs that the
specification asks for unless those benches fall below their budgets. On
eight cores a run cannot end before its CPU time over eight. The whole
run's 29,321 CPU seconds over eight cores is 61 minutes, so the 30 minutes
of wall time are missed too.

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
