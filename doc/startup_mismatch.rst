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
samples 1 to 5 at typical and at slow_cold. Each run searches its own trim
code at 27 C and 1.80 V on its own mismatched devices, and starts the reduced
deck, with the drawn tuning network and ring extracted, from rest with a
supply ramp, from .op, and from both latched patterns, at 0 V and 1.8 V
input. The clock is held high. The worst of the eight starts is reported.

The figures below were made by ``make startup-mismatch MISMATCH_JOBS=2`` on
the cells and benches of commit e7a64fe, which runs ``signoff sim signoff/dunlin.toml startup --corner CORNER
--samples 5`` into build/signoff/dunlin.mismatch.CORNER for typical and
slow_cold, each with its nominal run beside the samples.

2. Results
==========

Every run started within the startup row's limit of 1000 ns. The table gives
the worst start of each run and the ngspice CPU time on one thread.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Worst start (ns)
     - Trim code
     - CPU time (s)
   * - typical
     - nominal
     - 316.6
     - 0
     - 137
   * - typical
     - 1
     - 375.2
     - 0
     - 135
   * - typical
     - 2
     - 282.4
     - 1
     - 144
   * - typical
     - 3
     - 382.3
     - 0
     - 138
   * - typical
     - 4
     - 318.4
     - 1
     - 155
   * - typical
     - 5
     - 294.2
     - 0
     - 149
   * - slow_cold
     - nominal
     - 326.8
     - 0
     - 134
   * - slow_cold
     - 1
     - 381.4
     - 0
     - 136
   * - slow_cold
     - 2
     - 365.9
     - 0
     - 152
   * - slow_cold
     - 3
     - 387.8
     - 0
     - 162
   * - slow_cold
     - 4
     - 412.4
     - 0
     - 144
   * - slow_cold
     - 5
     - 300.9
     - 0
     - 146

The worst start over all samples is 412.4 ns (slow_cold, sample 4), which
leaves more than half of the 1000 ns limit. In every run but one the worst
case was the start from rest at 0 V input, and in that one (of the twelve)
the start from rest at 1.8 V. The latched starts did not bind in any sample.

At typical, samples 2 and 4 chose code 1 where the nominal run chose code 0.
Their f(1.8 V) at code 0 and 27 C was 42.8 MHz and 42.3 MHz, over the
search's 40.5 MHz bound, against 35.8 MHz for sample 1. The draw moves f(0)
most (8.2 MHz to 13.8 MHz at the code searched), because the ring's standing
current is the small difference of the bias current and the network's, so
mirror mismatch in the bias cell shifts it by several times its own share.
Each sample stands for a chip of its own, which is trimmed at 27 C and
1.80 V on its own devices.
