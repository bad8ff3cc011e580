.. ----------------------------------------------------------------------------
.. overrange.rst  fold input of both ranges, written by scripts/overrange.py
.. ----------------------------------------------------------------------------

=========
Overrange
=========

1. Fold of the count
====================

Each half counts the stages that toggled since the last clock, so its count
per clock is 16 f / f_clk. It reaches 8 when the ring runs at f_clk / 2, 50 MHz
with the 100 MHz clock, and 16 f / f_clk = 8 is the fold. A phase that
toggles twice in one clock is not counted, so above 50 MHz the count folds
back into the range and the converter stops being monotonic. The input at
which the ring reaches 50 MHz is therefore the fold input of a range. Range H
has a full scale of 1.8 V and range L of 0.9 V, and either range can see an
input up to the 1.98 V supply.

2. Measurement
==============

Each range is swept from 0 V to 1.98 V on the reduced V-to-f deck of one half
(tuning network, ring and eight clocked latches with their SR holds) at each
corner's own supply and temperature. Both ranges use the trim code that the
corner's own search picks at 27 C and 1.80 V. The levels are 0 V, full scale
and steps of 0.18 V up to 1.98 V. Where two steps bracket 50 MHz, levels
every 0.06 V are added between them, and the fold input is interpolated
linearly between the two levels that bracket 50 MHz. The frequency is taken
from interpolated zero crossings of o0 - ob0 over whole ring periods after
vt settles, never from the FDC marks.

3. Results
==========

The following table gives the trim code, the ring frequency at full scale and
at 1.98 V, and the fold input with the levels that bracket it, for each
corner and range.

=========  =====  =========  ====================  ================  ============  ================
Corner     Range  Trim code  f at full scale, MHz  f at 1.98 V, MHz  Fold input    Bracket
=========  =====  =========  ====================  ================  ============  ================
typical    H      0          38.99                 41.64             above 1.98 V
typical    L      0          39.00                 67.15             1.298 V       1.26 V to 1.32 V
slow_cold  H      0          32.21                 34.42             above 1.98 V
slow_cold  L      0          32.19                 55.68             1.694 V       1.68 V to 1.74 V
fast_hot   H      1          41.73                 44.42             above 1.98 V
fast_hot   L      1          41.60                 69.22             1.197 V       1.14 V to 1.20 V
=========  =====  =========  ====================  ================  ============  ================

Range H stays under 50 MHz up to 1.98 V at every corner, with at most 44.42
MHz, so its count never folds.

Range L folds at every corner, first at 1.197 V at fast_hot, above its 0.9 V
full scale. Between full scale and the fold the count still rises with the
input, and above the fold an input reads as a valid lower value.

An earlier scratch sweep of the reduced deck in range L, with its own searched
codes, gave fold inputs of 1.34 V at typical, 1.71 V at slow_cold and 1.18 V at
fast_hot. The fold inputs above differ from it by -0.042 V at typical, -0.016 V
at slow_cold and +0.017 V at fast_hot.

4. Future work
==============

The architecture (section 7, Beyond the specification) names an overrange
flag as later work, a divided count of o0 in each half compared with the
marks in the back-end. It is not part of the present design.

5. Source
=========

The record comes from ``make overrange`` at commit a8b2fb4 with uncommitted
changes, run on 2026-12-23. It was simulated from the reduced deck with the
drawn tuning network and ring extracted and every other block as schematic. The
script ran, for each corner:

* ``signoff sim signoff/dunlin.toml overrange --corner CORNER --out build/signoff/dunlin.overrange.CORNER -j 1``
