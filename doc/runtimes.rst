.. ----------------------------------------------------------------------------
.. runtimes.rst  CPU time of every bench against its budget
.. ----------------------------------------------------------------------------

=========
Run times
=========

1. Whole sign-off run
=====================

The figures below come from the last whole run of CI (``bash .ci/run`` in a
fresh clone with an empty HOME and CI=true, commit e39515c, eight cores of
the development machine). It exited 0 after 1832 s, 30.5 minutes of wall
time, against 40 minutes at most on this machine and CI's 120 minutes on
machines of this kind, which can run ngspice up to three times slower. Every
ngspice run uses one thread. The command benches print their own CPU time.
ranges, latch and flow print none, so their column gives the wall time of
each run from its files, with up to nine runs sharing the machine.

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
   * - conv, search and fit included
     - 831 s
     - 824 s
     - 697 s
     - 15 min
     - 48 min
     - the polynomial fit takes about 1 minute
   * - model, search included
     - 102 s
     - 102 s
     - 116 s
     - 6 min
     - 14 min
     - five mismatch samples at typical took 189 s to 222 s each
   * - vtof, search included
     - 141 s
     - 134 s
     - 147 s
     - 4 min
     - 8 min
     - 
   * - ranges, wall
     - 125 s
     - 124 s
     - 130 s
     - 2.5 min
     - 6 min
     - ten mismatch samples at typical took 121 s to 141 s each
   * - startup, search included
     - 149 s
     - 145 s
     - 150 s
     - 4 min
     - 8 min
     - 
   * - bias
     - 32 s
     - 31 s
     - 34 s
     - 
     - 10 min
     - five mismatch samples at typical took 31 s to 33 s each
   * - latch, wall
     - 29 s
     - 26 s
     - 25 s
     - 
     - 
     - 
   * - logic, wall
     - 1 s
     - 
     - 
     - 
     - 2 min
     - no corners
   * - flow, wall
     - 140 s
     - 
     - 
     - 
     - 12 min
     - no corners, two threads
   * - vtof of dunlin_tune.toml
     - 139 s
     - 130 s
     - 139 s
     - 4 min
     - 8 min
     - 
   * - vtof of dunlin_ring.toml
     - 
     - 128 s
     - 
     - 4 min
     - 8 min
     - its row binds at slow_cold alone

The spec group of signoff/dunlin.toml took 994 s of wall time, set by the
three conv runs, and its three planted faults 822 s, set by the conv runs of
fault_circuit_model. signoff shares its cores evenly among a
configuration's faults, so the Makefile gives it nine cores at least, which
runs that fault's three corners side by side. The run before this one
(commit 825dddc) had eight, ran them two and then one, and took 2570 s with
1478 s of faults. The drawn cells' configurations run beside it and took
under four minutes each. Every bench at one corner printed one trim code, 0
at typical and slow_cold and 1 at fast_hot, in all three configurations.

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
