.. ----------------------------------------------------------------------------
.. runtimes.rst  CPU time of every bench against its budget
.. ----------------------------------------------------------------------------

=========
Run times
=========

1. Whole sign-off run
=====================

The figures below come from the first whole run of CI (``bash .ci/run`` in a
fresh clone with an empty HOME, commit d1b4e69, 8 cores). Every ngspice run
uses one thread. The conv, vtof and startup benches print their own CPU time.
ranges and latch print none, so their column gives the wall time of each run
from its log files, with up to eight runs sharing the machine. The budgets are
those of the plan's run-time table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Run
     - typical
     - slow_cold
     - fast_hot
     - Budget
     - Note
   * - Trim search (inside conv)
     - 4.4 min
     - 4.5 min
     - 4.9 min
     - 2 min
     - over, four codes of a 733 ns window at 0 V each
   * - conv, search included
     - 18.7 min
     - 19.0 min
     - 16.5 min
     - 15 min
     - over, run limit set to 40 min
   * - vtof, search included
     - 423 s
     - 385 s
     - 439 s
     - 4 min
     - over
   * - ranges, wall
     - 363 s
     - 319 s
     - 395 s
     - 2.5 min
     - over, ten mismatch samples at typical took 308 s to 391 s each
   * - startup, search included
     - 524 s
     - 547 s
     - 479 s
     - 4 min
     - over
   * - latch, wall
     - 24 s
     - 23 s
     - 21 s
     -
     -

The spec check took 1496 s, and the whole of CI, from the clone to the last
line, took about 30 minutes of wall time, which meets the 30-minute aim only
because the three conv runs overlap the rest. Every bench is over its CPU
budget. The reduced deck runs at about 26 s of CPU per microsecond of
simulated time, and the trim search, which every bench repeats, holds each
code for a whole period of the 3 MHz floor at 0 V. Both remain design items
(Failures, sections 1 and 4).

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
     - 7493 s on two cores
     - Drift of the V-to-f curve
   * - ``make startup-mismatch``
     - about 1690 s a corner
     - Start-up under mismatch
