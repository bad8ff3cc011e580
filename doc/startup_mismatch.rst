.. ----------------------------------------------------------------------------
.. startup_mismatch.rst  ring start-up under device mismatch
.. ----------------------------------------------------------------------------

=========================
Start-up under mismatch
=========================

1. Measurement
==============

Mismatch can make a latched o_k = ob_k state of the ring stickier than it is
on nominal devices. The startup bench was therefore run on fixed mismatch
samples 1 to 3 at typical and at slow_cold, beside the nominal run of each
corner. Each run searches its own trim code and starts the reduced deck from
rest with a supply ramp, from .op, and from both latched patterns, at 0 V and
1.8 V input. The worst of the eight starts is reported.

The figures below were made by ``make startup-mismatch MISMATCH_CORNERS=typical
MISMATCH_JOBS=1`` and ``make startup-mismatch MISMATCH_CORNERS=slow_cold
MISMATCH_JOBS=1``, run side by side. Each runs ``signoff sim
signoff/dunlin.toml startup --corner CORNER --samples 3`` into
build/signoff/dunlin.mismatch.CORNER.

2. Results
==========

Every run started within the startup row's limit of 1000 ns, and every run of
one process chose the same code. The table gives the worst start of each run
and the ngspice CPU time on one thread.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Worst start (ns)
     - Trim code
     - CPU time (s)
   * - typical
     - nominal
     - 318.6
     - 1
     - 414
   * - typical
     - 1
     - 327.1
     - 1
     - 436
   * - typical
     - 2
     - 270.6
     - 1
     - 417
   * - typical
     - 3
     - 304.0
     - 1
     - 422
   * - slow_cold
     - nominal
     - 475.7
     - 0
     - 430
   * - slow_cold
     - 1
     - 481.9
     - 0
     - 399
   * - slow_cold
     - 2
     - 408.2
     - 0
     - 436
   * - slow_cold
     - 3
     - 441.9
     - 0
     - 408

The worst start over all samples is 481.9 ns (slow_cold, sample 1), which
leaves about half of the 1000 ns limit. Mismatch moved the worst start by
-15% to +3% against the nominal run of its corner.

In every run the worst case was the start from rest at 0 V input, which the
bias's own start-up sets. The latched starts did not bind in any sample.
