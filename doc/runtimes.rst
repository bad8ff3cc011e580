.. ----------------------------------------------------------------------------
.. runtimes.rst  CPU time of every bench against its budget
.. ----------------------------------------------------------------------------

=========
Run times
=========

1. Whole sign-off run
=====================

The figures below come from the last whole run of CI (``bash .ci/run`` in a
fresh clone with an empty HOME and CI=true, commit 598114b, eight cores of
the development machine). It exited 0 after 1102 s, 18.4 minutes of wall
time, against 40 minutes at most on this machine and CI's 120 minutes on
machines of this kind, which can run ngspice up to three times slower. Every
ngspice run uses one thread. conv, vtof, startup and bias print their own CPU
time. ranges and latch print none, so their column gives the wall time of
each run from its log files, with up to eight runs sharing the machine.

The following table gives each bench's time at each corner, its budget from
the plan's run-time table, and the time limit that the configuration sets.
Every limit is at least three times the longest time measured.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 10 22

   * - Run
     - typical
     - slow_cold
     - fast_hot
     - Budget
     - Limit
     - Note
   * - Trim search (inside every bench)
     - 0.5 min
     - 0.5 min
     - 0.5 min
     - 1 min
     -
     - two transients at one code each
   * - conv, search included
     - 12.6 min
     - 12.9 min
     - 10.9 min
     - 15 min
     - 45 min
     -
   * - vtof, search included
     - 154 s
     - 141 s
     - 157 s
     - 4 min
     - 8 min
     -
   * - ranges, wall
     - 118 s
     - 121 s
     - 125 s
     - 2.5 min
     - 6 min
     - ten mismatch samples at typical ran beside them
   * - startup, search included
     - 158 s
     - 147 s
     - 151 s
     - 4 min
     - 8 min
     -
   * - bias
     - 32 s
     - 34 s
     - 34 s
     -
     - 10 min
     - five mismatch samples at typical took 31 s to 32 s each
   * - latch, wall
     - 23 s
     - 23 s
     - 21 s
     -
     -
     -
   * - vtof of dunlin_tune.toml
     - 128 s
     - 121 s
     - 128 s
     - 4 min
     - 8 min
     -
   * - vtof of dunlin_ring.toml
     -
     - 134 s
     -
     - 4 min
     - 8 min
     - its row binds at slow_cold alone

The spec group of signoff/dunlin.toml took 776 s of wall time, set by the
three conv runs, and its planted fault 43 s. Each drawn cell's run, with DRC,
LVS, extraction, its row and its fault, took a little over two minutes.
Every bench at one corner printed one trim code, 0 at typical and slow_cold
and 1 at fast_hot, in all three configurations.

An earlier whole run (commit 4d6f9d6, 1164 s) showed the drawn tuning
network's configuration searching other codes (Failures, section 2), which
the run above no longer does.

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
   * - ``make startup-mismatch``
     - 134 s to 162 s a sample
     - Start-up under mismatch
