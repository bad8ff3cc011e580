.. ----------------------------------------------------------------------------
.. kickback.rst  ring frequency shift from latch kickback
.. ----------------------------------------------------------------------------

==================
Clock kickback
==================

1. Measurement
==============

The slow_cold ring runs slowest, so there 16 f reaches down to the lowest
ratios of the clock frequency. The reduced V-to-f deck is run at
slow_cold with its searched code (0) at the three
lowest of the nine cosine-spaced levels, once with the 100 MHz clock through
its source resistance and once with the clock held high. With the clock held
high the latches stay in track, so the ring keeps its load and only the
kickback is removed. Frequency is taken from the zero crossings of o0 - ob0
over at least ten whole periods after vt settles.

The figures below were made by ``signoff sim signoff/dunlin.toml kickback --corner slow_cold`` and written by
``make kickback``.

2. Results
==========

The table gives the frequency at each level with and without the clock, the
node's transition charge (ring current over 16 f) and the latch bench's
slow_cold kickback of 0.004 fC as a share of that charge.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - f clocked (MHz)
     - f held (MHz)
     - Shift (ppm)
     - Shift (kHz)
     - Node charge (fC)
     - Kickback share (%)
   * - 0.000
     - 8.06782
     - 8.06819
     - -45.8
     - -0.370
     - 28.0
     - 0.014
   * - 0.069
     - 9.00669
     - 9.00706
     - -40.9
     - -0.368
     - 28.2
     - 0.014
   * - 0.264
     - 11.65550
     - 11.65560
     - -0.4
     - -0.005
     - 28.8
     - 0.014

The worst shift is -45.8 ppm (-0.370 kHz), well under
the static resolution of the HD3 row, 1e-3 of the 20 MHz span at slow_cold
(20 kHz). The largest kickback share, 0.014%, stays under the
2% budget of the sampling latch.
