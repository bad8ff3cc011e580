.. ----------------------------------------------------------------------------
.. datasheet.rst  Dunlin telemetry ADC datasheet
.. ----------------------------------------------------------------------------

=========================
Dunlin telemetry ADC
=========================

1. Description
==============

Dunlin is an open-loop, VCO-based ADC on SKY130 for laser-bias,
received-power and supply monitors. It converts a pseudo-differential input
to 50 dB SNDR over a 500 kHz band from a 100 MHz clock. Each input drives one
half. In each half the input reaches an eight-stage ring oscillator only
through a res_high_po tuning network, which sets the ring's supply vt, and
each half's bias cell feeds vt with a current mirrored from one reference
that both halves share (dunlin_bias_ref), so that the reference's error
cancels in the difference. Eight FDC cells sample
the eight stages at every clock and mark each stage that toggled since the
previous one. The count of marks in a half is c = 16 f_ring / f_clk, and the
output is the difference d[n] = c_p - c_n of the two halves. The back-end
sums the marks, subtracts the halves and decimates by 50 with a sinc3 filter
to 2 MS/s.

The block diagram below shows one half in full and the other in short.

::

   inp -[200R]-[dunlin_tune]-vt-[dunlin_ring]== o/ob x8 ==[dunlin_fdc x8]-- qp[7:0] --+
                    |     ^ dunlin_bias, dunlin_start          ^                     |
   range_l, trim1, trim0  p -[dunlin_bias_ref]    clk -[dunlin_clktree]+       [dunlin_count]
                    |     v dunlin_bias, dunlin_start          v                     |
   inn -[200R]-[dunlin_tune]-vt-[dunlin_ring]== o/ob x8 ==[dunlin_fdc x8]-- qn[7:0] --+
                                                                                     |
                                                           y[21:0], valid <--[dunlin_sinc3 /50]

Quantization is first-order shaped, so the difference stream alone reaches
about 71 dB in the band. The converter's accuracy rests on the V-to-f
linearity of the halves, which the tuning network and the bias cell set,
and on their match.

2. Pins
=======

The analog macro dunlin_adc and the back-end dunlin_backend have the
following pins. Static inputs are 1.8 V CMOS levels. The loads and input
resistances come from the run named in section 4: inp and inn from the
conversion at each corner (range H, whole converter) and from the ranges
bench (one half, both ranges, every trim code, the least value), the clock
pin from the charge that it draws each cycle in the conversion at mid-scale,
and the static pins from the charge of each rising step in the ranges bench,
taken twice because both halves share them.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 26 30

   * - Pin
     - Type
     - Voltage range
     - Load or input resistance
     - Function
   * - vdd
     - supply
     - 1.62 V to 1.98 V
     - 633.4 uW at typical and mid-scale, without the kit cells' junction
       and wiring capacitance (section 10)
     - In the schematic, five groups (vdd_ref, vdd_core_p, vdd_core_n,
       vdd_fdc_p, vdd_fdc_n, vdd_clk) so that each group's current can be
       metered; they join vdd at the macro
   * - vss
     - supply
     - 0 V
     -
     - ground
   * - inp, inn
     - analog in
     - range H 0 V to 1.8 V, range L 0 V to 0.9 V, 1.98 V at most
     - range H 38.8 kohm at typical and at least 35.7 kohm, range L 54.1 kohm at typical and at least 50.8 kohm
     - each behind a 200 ohm source
   * - clk
     - digital in
     - 0 V to vdd
     - 11.3 fF at typical, 6.5 fF to 11.3 fF over the corners, as charge a cycle over vdd
     - 100 MHz, 50% duty cycle
   * - range_l
     - digital in, static
     - 0 V to vdd
     - 26.2 fF at typical, 25.7 fF to 26.6 fF over the corners
     - 1 selects range L
   * - trim1, trim0
     - digital in, static
     - 0 V to vdd
     - trim1 36.0 fF at typical, 35.9 fF to 36.4 fF over the corners; trim0 33.3 fF at typical, 33.2 fF to 33.7 fF over the corners
     - trim code, shared by both halves
   * - qp0 to qp7, qn0 to qn7
     - digital out
     - 0 V to vdd
     - kit xor2_1 output, loaded by one inv_1 input in every bench
     - stage toggle marks, valid from the rising clock edge plus
       clock-to-output until the next rising edge
   * - rst
     - in (back-end)
     - 0 V to vdd
     - not measured, set by the routed back-end
     - synchronous reset of count and sinc3
   * - y[21:0]
     - out (back-end)
     - 0 V to vdd
     - not measured, set by the routed back-end
     - decimated output, two's complement, registered
   * - valid
     - out (back-end)
     - 0 V to vdd
     - not measured, set by the routed back-end
     - one clock wide strobe with each new y, every 50 clocks

A digital top takes cells/dunlin_adc.v, which holds these pins of
dunlin_adc and nothing else. The real-number model cells/dunlin_model.sv
takes the same pins, with vdd, vss, inp and inn as reals, and turns its marks
unknown under a range, trim code or supply other than those its polynomials
were fitted for.

3. Operating conditions
=======================

The figures of section 4 hold over the following conditions, which the
three sign-off corners bound, except HD3, which is worst at the slow
process, 1.62 V and 125 C, nearer its limit than at any sign-off corner.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Parameter
     - Minimum
     - Maximum
     - Corner at the limit
   * - Supply vdd
     - 1.62 V
     - 1.98 V
     - slow_cold, fast_hot
   * - Temperature
     - -40 C
     - 125 C
     - slow_cold, fast_hot
   * - Process, resistors and capacitors
     - ss, high
     - ff, low
     - slow_cold, fast_hot
   * - Clock frequency
     - 100 MHz
     - 100 MHz
     -
   * - Input, range H
     - 0 V
     - 1.8 V
     - overrange to 1.98 V stays monotonic at every corner
   * - Input, range L
     - 0 V
     - 0.9 V
     - monotonic up to 1.197 V at fast_hot, 1.298 V at typical and
       1.694 V at slow_cold, where the ring reaches 50 MHz and the count
       folds
   * - Source resistance at each input
     - 200 ohm
     - 200 ohm
     -

The corners are typical (tt, 1.80 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and fast_hot (ff, 1.98 V, 125 C, resistors
and capacitors low).

The overrange limits come from ``make overrange`` at commit a8b2fb4
(Overrange, section 3), which swept the reduced deck with the searched code
from 0 V to 1.98 V and interpolated each fold between levels 0.06 V apart.
Above the fold, an input in range L reads as a valid lower value; no flag
marks it yet.

4. Electrical characteristics
=============================

Each figure is labelled by its source. A model figure comes from the
real-number model with polynomials fitted at the corner. A schematic figure
comes from ngspice on the blocks' netlists with junction areas and estimated
wire loads, where every drawn cell (tuning network, ring, bias reference,
bias, start leak and latch) is simulated from its extracted netlist
(capacitance only), so that only the kit's standard cells (the clock
tree's inverters and the FDC cell's flip-flops and XOR) and the wiring
between blocks stay schematic. The kit's netlists of those cells carry no
junction areas and no wiring, so the FDC and clock-tree power leaves out
that capacitance. An extracted figure comes from a
configuration of one drawn cell, with the other drawn cells extracted and
the clock tree schematic. The logic's figures come from its register-transfer
code in Icarus and from the routed decimator.

.. characteristics: written by scripts/results.py

The figures below come from the last whole run of CI (bash .ci/run in a fresh clone with an empty HOME, commit 0e20640), one line per row of the specification
and of the design's own bounds. The worst figure is the one nearest its limit.

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 12 10 16 18 10

   * - Row
     - Parameter
     - Limit
     - Typical
     - Worst
     - Worst at
     - Source
     - Status
   * - conversion_typical
     - Five DC levels at typical, least rise of mean difference count
     - at least 0.5 count
     - 1.675
     - 1.675
     - typical
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - conversion
     - Five DC levels, least rise of mean difference count
     - at least 0.5 count
     - 1.675
     - 1.375
     - slow_cold
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - model_agreement
     - Model against transistors, worst mean-count error per level
     - at most 1.5 %FS
     - 0.5985
     - 0.5985
     - typical
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - power
     - Power at mid-scale, both halves, FDC, clock tree and inputs
     - at most 600 uW
     - 633.4
     - 633.4
     - typical
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - unmet
   * - hd3
     - Single-half static V-to-f HD3 at full scale, range H
     - at most -52 dBc
     - -66.89
     - -58.85
     - fast_hot
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - ring_fmax
     - Highest ring frequency over the input range
     - at most 45 MHz
     - 36.52
     - 39.13
     - fast_hot
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - ring_span
     - Ring frequency span over the whole input range
     - at least 20 MHz
     - not run
     - 22.03
     - slow_cold
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - startup
     - Ring start-up from rest and from its latched states
     - at most 1000 ns
     - 407.5
     - 704.2
     - slow_cold
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - range_ratio
     - Range H to range L full-scale ratio
     - 1.94 to 2.06
     - 1.992
     - 1.992
     - typical
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - range_ratio_mismatch
     - Range H to range L full-scale ratio, mismatch samples
     - 1.94 to 2.06
     - mean 1.989
     - 1.983
     - typical sample 2
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - latch_resolve
     - Sampling latch resolves 10 mV held through the track phase, after the opposite decision
     - at most 3 ns
     - not run
     - 2.368
     - slow_cold
     - schematic, latch extracted
     - met
   * - sndr
     - SNDR, -1 dBFS at 150 kHz in 500 kHz, range H
     - at least 50 dB
     - 60.56
     - 55.31
     - fast_hot
     - model
     - met
   * - sndr_typical
     - SNDR at typical, -1 dBFS at 150 kHz in 500 kHz
     - at least 58 dB
     - 60.56
     - 60.56
     - typical
     - model
     - met (stretch)
   * - hd2_mismatch
     - HD2 with mismatched halves
     - at most -55 dBc
     - mean -73.51
     - -70.6
     - typical sample 1
     - model
     - met (stretch)
   * - logic_bench
     - Self-checking bench around the model, failed checks
     - at most 0
     - 0
     - 0
     - typical
     - RTL in Icarus
     - met
   * - logic_reset
     - Reset test in Icarus, unknown output bits
     - at most 0
     - 0
     - 0
     - typical
     - RTL in Icarus
     - met
   * - flow_setup
     - Worst setup slack after routing, slow and fast corners
     - at least 0 ns
     - 0.882
     - 0.882
     - typical
     - routed netlist
     - met
   * - flow_hold
     - Worst hold slack after routing, slow and fast corners
     - at least 0 ns
     - 0.1425
     - 0.1425
     - typical
     - routed netlist
     - met
   * - flow_violations
     - Routing and DRC violations in the routed decimator
     - at most 0
     - 0
     - 0
     - typical
     - routed netlist
     - met
   * - latch_kickback
     - Latch kickback onto a ring node per clock
     - at most 0.4 fC
     - 0.0742
     - 0.1353
     - fast_hot
     - schematic, latch extracted
     - met
   * - start_leak
     - Start leak current against the ring current, at 0 V and 1.8 V
     - at most 5 %
     - 1.574
     - 2.563
     - slow_cold
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - sndr_mismatch
     - SNDR with mismatched halves, -1 dBFS at 150 kHz in 500 kHz
     - at least 50 dB
     - mean 60
     - 56.24
     - fast_hot sample 2
     - model
     - met
   * - fmax_mismatch
     - Highest ring frequency of either half over the input range, mismatch samples
     - at most 45 MHz
     - mean 39.17
     - 39.39
     - fast_hot sample 3
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - span_mismatch
     - Smaller ring frequency span of the halves, mismatch samples
     - at least 20 MHz
     - mean 21.9
     - 21.84
     - slow_cold sample 3
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - hd3_mismatch
     - Larger single-half static V-to-f HD3 of the halves, mismatch samples
     - at most -52 dBc
     - mean -58.75
     - -53.11
     - fast_hot sample 2
     - schematic, bias and bias_ref and latch and ring and start and tune extracted
     - met
   * - bias_conductance
     - Least net conductance at vt over the network's own, every code and range
     - at least 0.1
     - 0.1559
     - 0.145
     - fast_hot
     - extracted
     - met
   * - bias_conductance_mismatch
     - Net conductance at vt over the network's own, mismatch samples
     - at least 0.1
     - mean 0.1591
     - 0.1547
     - typical sample 1
     - extracted
     - met
   * - bias_hysteresis
     - Ring frequency, ramp up against ramp down, share of the span
     - at most 0.1 %
     - 0.02095
     - 0.02794
     - slow_cold
     - extracted
     - met
   * - bias_hysteresis_vt
     - vt, ramp up against ramp down
     - at most 500 uV
     - 33.73
     - 45.58
     - fast_hot
     - extracted
     - met
   * - bias_reference_margin
     - Phase margin of the Vgs/R reference loop
     - at least 60 deg
     - 77.32
     - 77.32
     - typical
     - extracted
     - met
   * - bias_follower_gain
     - Peak return ratio of the follower loop at vt, ring left out
     - at most 0.9
     - 0.8289
     - 0.8343
     - fast_hot
     - extracted
     - met
   * - dunlin_tune: hd3
     - Single-half static V-to-f HD3 at full scale, range H, drawn tuning network
     - at most -52 dBc
     - -66.99
     - -56.45
     - fast_hot
     - extracted
     - met
   * - dunlin_ring: ring_span
     - Ring frequency span over the whole input range, drawn ring
     - at least 20 MHz
     - not run
     - 22.49
     - slow_cold
     - extracted
     - met
   * - dunlin_ring: ring_node_spread
     - Extracted capacitance of o0..o7 and ob0..ob7, farthest from their mean
     - at most 2 %
     - 1.547
     - 1.547
     - typical
     - extracted
     - met
   * - dunlin_bias: bias_reference_margin
     - Phase margin of the Vgs/R reference loop, drawn reference and bias
     - at least 60 deg
     - 77.32
     - 77.32
     - typical
     - extracted
     - met
   * - dunlin_start: start_leak
     - Start leak current against the ring current, at 0 V and 1.8 V, drawn leak
     - at most 5 %
     - 1.572
     - 2.563
     - slow_cold
     - extracted
     - met
   * - dunlin_latch: latch_resolve
     - Sampling latch resolves 10 mV held through the track phase, after the opposite decision, drawn latch
     - at most 3 ns
     - not run
     - 2.368
     - slow_cold
     - extracted
     - met

.. end of characteristics

5. Trim
=======

The trim code sets the input's weight at vt, and so the span, while the
range ratio and the conductance at vt stay exact at every code. The code is
chosen once per part, at 27 C and 1.80 V, and held over supply and
temperature. The procedure is as follows.

1. Hold range_l low and the clock running.
2. For each code from 0 to 3, apply 1.8 V to one input and read that half's
   mean count c over at least 2000 clocks. Its ring frequency is
   f = c f_clk / 16.
3. Keep the codes with f(1.8 V) at or below 40.5 MHz. For these, lowest
   first, apply 0 V and read f(0) in the same way.
4. Take the lowest code whose span f(1.8 V) - f(0) is at least 22 MHz.

The window's bounds come from the measured drift of frequency with
temperature and supply, so that the chosen code holds ring_fmax at fast_hot
and ring_span at slow_cold. Every bench runs the same search on its own
corner's process models at 27 C and 1.80 V, and the searched code was 0 for
the typical and slow processes and 1 for the fast one in every nominal run.
A part has one code for both halves, so in a mismatch sample the search
reads both halves and keeps a code only if the worse half meets the window:
the higher f(1.8 V) and the smaller span. Mismatch samples of one process
can choose another code, as parts will on a tester.

6. V-to-f curves
================

The figure below gives the ring frequency of one half against its input at
the three corners, with the searched code, as measured by the vtof bench
(points) and as fitted by the model bench (lines). This plot and the
spectrum of section 7 were written by scripts/plots.py from the run named in
section 4.

.. image:: img/vtof_corners.png

7. Dynamic performance
======================

The model (cells/dunlin_model.sv) accumulates each ring's phase in units of
stage transitions, 16 f(v) per second, with f(v) the fourth-order
polynomial of its half, and samples the eight stages as the FDC cells do:
the latch decides as the clock falls, two flip-flops hold this sample and the
last, and their XOR marks a stage that toggled an odd number of times. A
stage that toggles twice in a clock is not marked.

ngspice devices are silent in a transient, so the model's jitter term is an
estimate from .noise. One stage is held at its trip point with vt held at its
running value, and the noise current into its output gives the stage's part
as a charge over one transition time against the charging current. The noise
current into vt, from the bias cell and the tuning network's resistors,
referred to the input through the network's conductance and the curve's
slope, gives the network's part. The shared reference's share of that
current is common to both halves on the chip, but the estimate takes all of
it as each half's own. Each is taken as white at the level that
carries its power over the band, and the model adds the sum as an
independent timing error at every transition, so the ring's phase error is a
random walk. The bench checks that the network's resistors make at least 4kT
times the input path's conductance. The bias cell dominates the noise.

The figure below gives the model's spectrum at typical for a -1 dBFS tone at
149.5 kHz (49 cycles in 32768 clocks, coherent), range H.

.. image:: img/model_spectrum.png

The following table gives the model's figures at each corner from the run
named in section 4. Full scale is the model's difference count at +1.8 V
minus that at -1.8 V, with the searched code.

.. model corners: written by scripts/results.py

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 12 14 14 10

   * - Corner
     - Code
     - SNDR (dB)
     - HD2 (dBc)
     - HD3 (dBc)
     - Jitter (ps rms)
     - Noise at vt (pA/rtHz)
     - Full scale (counts)
   * - typical
     - 0
     - 60.6
     - -98.1
     - -62.0
     - 9.7
     - 3.58
     - 8.362
   * - slow_cold
     - 0
     - 62.7
     - -90.8
     - -65.8
     - 11.2
     - 3.32
     - 7.050
   * - fast_hot
     - 1
     - 55.3
     - -106.3
     - -55.8
     - 11.1
     - 3.94
     - 9.016

.. end of model corners

The halves of a corner run are equal, so HD2 and the offset cancel there.
With mismatched halves they do not. The next table gives the fifteen
mismatch samples of the same run, five at each corner, with the worse
half's static figures from the bench's V-to-f levels and the untrimmed
offset, the difference count at zero differential input in percent of full
scale. The trim sets the span and
leaves the offset, which the system must remove.

.. model samples: written by scripts/results.py

.. list-table::
   :header-rows: 1
   :widths: 18 7 9 9 11 10 10 10 16

   * - Sample
     - Code
     - SNDR (dB)
     - HD2 (dBc)
     - Worse HD3 (dBc)
     - Worse fmax (MHz)
     - Worse span (MHz)
     - Offset (% FS)
     - f(0), P and N half (MHz)
   * - typical sample 1
     - 0
     - 59.8
     - -70.6
     - -59.5
     - 36.72
     - 25.96
     - +0.7
     - 10.7 and 10.4
   * - typical sample 2
     - 0
     - 63.2
     - -76.5
     - -65.9
     - 36.83
     - 25.92
     - +0.9
     - 10.9 and 10.4
   * - typical sample 3
     - 0
     - 61.1
     - -73.7
     - -62.1
     - 36.92
     - 25.93
     - -1.1
     - 10.4 and 11.0
   * - typical sample 4
     - 0
     - 60.8
     - -76.1
     - -57.8
     - 36.31
     - 25.98
     - -0.0
     - 10.3 and 10.3
   * - typical sample 5
     - 0
     - 59.8
     - -70.7
     - -58.4
     - 36.48
     - 25.96
     - +0.4
     - 10.5 and 10.3
   * - slow_cold sample 1
     - 0
     - 63.2
     - -73.1
     - -64.4
     - 30.36
     - 21.91
     - +0.9
     - 8.5 and 8.1
   * - slow_cold sample 2
     - 0
     - 60.1
     - -78.6
     - -59.8
     - 30.58
     - 21.88
     - +1.0
     - 8.7 and 8.2
   * - slow_cold sample 3
     - 0
     - 61.5
     - -78.2
     - -59.2
     - 30.67
     - 21.84
     - -1.5
     - 8.1 and 8.8
   * - slow_cold sample 4
     - 0
     - 61.3
     - -73.0
     - -62.3
     - 29.99
     - 21.93
     - -0.0
     - 8.0 and 8.0
   * - slow_cold sample 5
     - 0
     - 62.8
     - -76.2
     - -61.5
     - 30.15
     - 21.93
     - +0.5
     - 8.2 and 8.0
   * - fast_hot sample 1
     - 1
     - 57.3
     - -63.6
     - -56.0
     - 39.28
     - 28.01
     - +0.6
     - 11.2 and 10.9
   * - fast_hot sample 2
     - 1
     - 56.2
     - -69.3
     - -53.1
     - 39.34
     - 27.94
     - +0.8
     - 11.3 and 10.9
   * - fast_hot sample 3
     - 1
     - 56.3
     - -72.0
     - -55.0
     - 39.39
     - 27.99
     - -0.9
     - 10.9 and 11.4
   * - fast_hot sample 4
     - 1
     - 58.2
     - -87.4
     - -56.7
     - 38.86
     - 28.02
     - -0.1
     - 10.8 and 10.8
   * - fast_hot sample 5
     - 1
     - 58.4
     - -65.7
     - -59.6
     - 39.00
     - 28.00
     - +0.4
     - 11.0 and 10.8

.. end of model samples

8. Decimator
============

dunlin_count registers the difference of the two halves' mark counts, a
signed 5-bit word from -8 to 8. dunlin_sinc3 integrates it three times at
the clock rate in 22-bit modular registers, samples the third integrator
every 50 clocks and forms the three differences one clock apart, so that no
path holds more than one adder. The gain is 50^3 = 125000, and y holds
8 x 125000 at most. y and valid are registered, and the first strobe comes
53 clocks after reset is released. Reset is synchronous and clears every
register.

9. Drawn core
=============

Every leaf block of one half is drawn by a klayout.db script in layout/,
with the boxes, contacts, vias and ports of one shared module. The drawn
cells are listed below with their size from the LEF abstract that
``make layout`` writes, and the wiring capacitance of their extracted
netlists. Every cell is clean in DRC in KLayout and Magic, matches its
schematic in LVS and has a LEF that signoff accepts, in the run named in
section 4.

.. list-table::
   :header-rows: 1
   :widths: 20 22 18 40

   * - Cell
     - Size
     - Wiring
     - Drawn as
   * - dunlin_tune
     - 77.15 um x 226.46 um
     - 162.4 fF
     - resistor units in one common-centroid row with a dummy at each end,
       switches on the grounded side, vt filter returned to vss on met1
   * - dunlin_ring
     - 21.58 um x 9.02 um
     - 52.2 fF
     - eight stages drawn alike, equal o and ob runs, the loop-end crossing
       in a gap of its own; node capacitances within 1.55% of their mean
   * - dunlin_bias_ref
     - 99.28 um x 195.62 um
     - 206.0 fF
     - mirror pair in common centroid with shorted dummies, Rs a network
       unit with a dummy each side, Rp as eight series segments, capacitor
       returned to vss on metal
   * - dunlin_bias
     - 114.08 um x 194.42 um
     - 223.9 fF
     - follower mirror with diode and output fingers interleaved in common
       centroid, output devices with shorted dummies, Rf two network units
       with a dummy at each end
   * - dunlin_start
     - 12.03 um x 9.72 um
     - 11.5 fF
     - eight long nfets in series
   * - dunlin_latch
     - 27.64 um x 10.14 um
     - 49.1 fF
     - input and regenerating pairs mirrored about one axis with dummies,
       inputs labelled at their own gates, met2 tracks at the least width,
       the preamplifier tail as two long pfets in series

.. image:: img/dunlin_tune.png

.. image:: img/dunlin_ring.png

.. image:: img/dunlin_bias_ref.png

.. image:: img/dunlin_bias.png

.. image:: img/dunlin_start.png

.. image:: img/dunlin_latch.png

10. Limitations
===============

Every row of the specification, the stretch rows included, is met in the
run named in section 4 except power, which the drawn latches take over its
limit. The following are not met, not covered or only estimated.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - What holds
   * - Power
     - 633.4 uW at typical and mid-scale against 600 uW, with every drawn
       cell extracted (518.4 uW with the latches as schematics, 660.0 uW
       with the first drawn latch). The FDC cells take 298.0 uW and the
       clock tree 110.5 uW against the plan's 75 uW, and the cores,
       reference and input pins 224.7 uW against the plan's 150 uW. Three
       recorded attempts on the latch and the clock tree (Failures) did not
       reach the row, which stands in signoff/pending. The kit cells
       carry no junction or wiring capacitance in this figure, so the
       converter draws more.
   * - Planted faults
     - The ring wire slip stops the ring in the trim search and gives no
       figure, and the lost supply-slope resistor of the drawn reference
       takes the model's SNDR at fast_hot only to 52.7 dB, so neither model
       fault is caught (signoff/pending). The bias mirror fault and every
       layout fault are caught.
   * - Mismatch
     - Judged over five fixed-seed samples at each corner (section 7),
       with SNDR from 56.2 dB to 63.2 dB and HD2 at -70.6 dBc at most at
       typical. Five samples bound no yield figure. The ring's standing
       current at 0 V is the small difference of the bias current and the
       network's, so the bias cell's matching still sets HD2 and the offset.
   * - Untrimmed offset
     - Up to 1.51% of full scale between the halves under mismatch, in
       the fifteen samples of section 7 (about 12% before the bias was
       matched). The trim does not remove it.
   * - Noise
     - ngspice devices are silent in a transient, so no transistor run
       shows noise. The jitter term is an estimate from .noise (section 7).
   * - Clock pull at ratios
     - A scratch 60 us hold at slow_cold showed the ring locked at
       16 f = 2 f_clk over about 1 kHz, which moves the count by under
       5e-5 of full scale. The fine input sweep's 1.9 us steps are too short
       for such a lock to form (Fine input sweep).
   * - Latch memory
     - In the clock right after a full ring swing of the other sign, a
       10 mV input resolves to the previous sign, so a crossing that a
       sample falls just past is marked a clock later.
   * - Range L
     - Covered by the ranges bench's full-scale ratio at every code. The
       conversion and the model run range H only. Above 1.197 V in at
       fast_hot the count folds back into range, and no flag marks it
       (section 3).
   * - Drawn parts
     - Every leaf block of one half is drawn, and the bias reference that
       both halves share. The clock tree's inverters and the FDC cell's
       flip-flops and XOR are kit cells, taken from the kit's netlists
       without junction areas or wiring, and the runs between blocks are
       schematics with estimated wire loads. Neither the half nor the top
       cell is drawn, so the two halves' resistor units do not share one
       interleaved row.
   * - Routed decimator
     - Timed and checked by the flow's own routing and antenna reports.
       Its GDS was not run through the kit's DRC or LVS, because the flow's
       LVS step fails as installed.
   * - Stage duty cycles
     - Spread by 3 to 6 points next to the start leak, printed by vtof and
       bounded by no row.
   * - Bias conductance under mismatch
     - Held at 0.1 of the network's own in the typical samples of
       section 4. Twenty scratch draws at fast_hot reached 0.082 with the
       bias cell before its matching was improved; no draws at fast_hot
       were run with the present cell.
