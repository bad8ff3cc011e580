# Dunlin telemetry ADC

Dunlin is an open-loop, VCO-based ADC for SKY130 that digitizes laser-bias, received-power and supply monitor voltages to 50 dB SNDR over a 500 kHz band from a 100 MHz clock. It is pseudo-differential. In each half the input reaches an eight-stage ring oscillator only through a res_high_po tuning network, which sets the ring's supply `vt`, linearizes its V-to-f curve by mixed voltage and current-mode tuning, and lets the input span exceed the ring's own rail. Eight FDC cells sample the eight stages at every clock and mark each stage that toggled, so the count of marks in a half is proportional to its ring frequency. The output is the difference of the two halves' counts.

```
 inp --[200R]--[dunlin_tune P]--vt--[dunlin_ring P]== o/ob x8 ==[dunlin_fdc x8]-- qp0..qp7
                     |  ^ dunlin_bias P                               ^
 range_l, trim1, trim0   p <- dunlin_bias_ref  clk --[dunlin_clktree]-+
                     |  v dunlin_bias N                               v
 inn --[200R]--[dunlin_tune N]--vt--[dunlin_ring N]== o/ob x8 ==[dunlin_fdc x8]-- qn0..qn7
```

Counts per clock are c = 16 f_ring / f_clk in each half (0 to 8), and d[n] = c_p - c_n.

## 1. Results

<!-- results: written by scripts/results.py -->
The figures below come from the last whole run of CI (bash .ci/run in a fresh clone with an empty HOME, commit 0e20640). A row that is absent was not measured in that run and stands in signoff/pending.

| Row | Corner | Figure | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|
| conversion_typical | typical | 1.675 | count | at least 0.5 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| conversion | typical | 1.675 | count | at least 0.5 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| conversion | slow_cold | 1.375 | count | at least 0.5 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| conversion | fast_hot | 1.75 | count | at least 0.5 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| model_agreement | typical | 0.5985 | %FS | at most 1.5 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| model_agreement | slow_cold | 0.3548 | %FS | at most 1.5 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| model_agreement | fast_hot | 0.5544 | %FS | at most 1.5 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| power | typical | 633.4 | uW | at most 600 | schematic, bias and bias_ref and latch and ring and start and tune extracted | unmet |
| hd3 | typical | -66.89 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| hd3 | slow_cold | -59.97 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| hd3 | fast_hot | -58.85 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| ring_fmax | typical | 36.52 | MHz | at most 45 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| ring_fmax | slow_cold | 30.18 | MHz | at most 45 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| ring_fmax | fast_hot | 39.13 | MHz | at most 45 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| ring_span | slow_cold | 22.03 | MHz | at least 20 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| startup | typical | 407.5 | ns | at most 1000 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| startup | slow_cold | 704.2 | ns | at most 1000 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| startup | fast_hot | 335.3 | ns | at most 1000 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio | typical | 1.992 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio | slow_cold | 1.993 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio | fast_hot | 1.993 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio_mismatch | typical sample 1 | 1.992 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio_mismatch | typical sample 2 | 1.983 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio_mismatch | typical sample 3 | 1.99 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio_mismatch | typical sample 4 | 1.993 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio_mismatch | typical sample 5 | 1.991 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio_mismatch | typical sample 6 | 1.988 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio_mismatch | typical sample 7 | 1.99 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio_mismatch | typical sample 8 | 1.984 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio_mismatch | typical sample 9 | 1.989 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| range_ratio_mismatch | typical sample 10 | 1.995 |  | 1.94 to 2.06 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| latch_resolve | slow_cold | 2.368 | ns | at most 3 | schematic, latch extracted | met |
| sndr | typical | 60.56 | dB | at least 50 | model | met |
| sndr | slow_cold | 62.7 | dB | at least 50 | model | met |
| sndr | fast_hot | 55.31 | dB | at least 50 | model | met |
| sndr_typical | typical | 60.56 | dB | at least 58 | model | met (stretch) |
| hd2_mismatch | typical sample 1 | -70.6 | dBc | at most -55 | model | met (stretch) |
| hd2_mismatch | typical sample 2 | -76.49 | dBc | at most -55 | model | met (stretch) |
| hd2_mismatch | typical sample 3 | -73.69 | dBc | at most -55 | model | met (stretch) |
| hd2_mismatch | typical sample 4 | -76.07 | dBc | at most -55 | model | met (stretch) |
| hd2_mismatch | typical sample 5 | -70.7 | dBc | at most -55 | model | met (stretch) |
| logic_bench | typical | 0 |  | at most 0 | RTL in Icarus | met |
| logic_reset | typical | 0 |  | at most 0 | RTL in Icarus | met |
| flow_setup | typical | 0.882 | ns | at least 0 | routed netlist | met |
| flow_hold | typical | 0.1425 | ns | at least 0 | routed netlist | met |
| flow_violations | typical | 0 |  | at most 0 | routed netlist | met |
| latch_kickback | typical | 0.0742 | fC | at most 0.4 | schematic, latch extracted | met |
| latch_kickback | slow_cold | 0.04422 | fC | at most 0.4 | schematic, latch extracted | met |
| latch_kickback | fast_hot | 0.1353 | fC | at most 0.4 | schematic, latch extracted | met |
| start_leak | typical | 1.574 | % | at most 5 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| start_leak | slow_cold | 2.563 | % | at most 5 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| start_leak | fast_hot | 0.9095 | % | at most 5 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| sndr_mismatch | typical sample 1 | 59.78 | dB | at least 50 | model | met |
| sndr_mismatch | typical sample 2 | 63.19 | dB | at least 50 | model | met |
| sndr_mismatch | typical sample 3 | 61.11 | dB | at least 50 | model | met |
| sndr_mismatch | typical sample 4 | 60.8 | dB | at least 50 | model | met |
| sndr_mismatch | typical sample 5 | 59.78 | dB | at least 50 | model | met |
| sndr_mismatch | slow_cold sample 1 | 63.21 | dB | at least 50 | model | met |
| sndr_mismatch | slow_cold sample 2 | 60.14 | dB | at least 50 | model | met |
| sndr_mismatch | slow_cold sample 3 | 61.52 | dB | at least 50 | model | met |
| sndr_mismatch | slow_cold sample 4 | 61.26 | dB | at least 50 | model | met |
| sndr_mismatch | slow_cold sample 5 | 62.83 | dB | at least 50 | model | met |
| sndr_mismatch | fast_hot sample 1 | 57.27 | dB | at least 50 | model | met |
| sndr_mismatch | fast_hot sample 2 | 56.24 | dB | at least 50 | model | met |
| sndr_mismatch | fast_hot sample 3 | 56.25 | dB | at least 50 | model | met |
| sndr_mismatch | fast_hot sample 4 | 58.2 | dB | at least 50 | model | met |
| sndr_mismatch | fast_hot sample 5 | 58.42 | dB | at least 50 | model | met |
| fmax_mismatch | fast_hot sample 1 | 39.28 | MHz | at most 45 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| fmax_mismatch | fast_hot sample 2 | 39.34 | MHz | at most 45 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| fmax_mismatch | fast_hot sample 3 | 39.39 | MHz | at most 45 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| fmax_mismatch | fast_hot sample 4 | 38.86 | MHz | at most 45 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| fmax_mismatch | fast_hot sample 5 | 39 | MHz | at most 45 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| span_mismatch | slow_cold sample 1 | 21.91 | MHz | at least 20 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| span_mismatch | slow_cold sample 2 | 21.88 | MHz | at least 20 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| span_mismatch | slow_cold sample 3 | 21.84 | MHz | at least 20 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| span_mismatch | slow_cold sample 4 | 21.93 | MHz | at least 20 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| span_mismatch | slow_cold sample 5 | 21.93 | MHz | at least 20 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| hd3_mismatch | slow_cold sample 1 | -64.43 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| hd3_mismatch | slow_cold sample 2 | -59.79 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| hd3_mismatch | slow_cold sample 3 | -59.19 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| hd3_mismatch | slow_cold sample 4 | -62.28 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| hd3_mismatch | slow_cold sample 5 | -61.49 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| hd3_mismatch | fast_hot sample 1 | -55.97 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| hd3_mismatch | fast_hot sample 2 | -53.11 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| hd3_mismatch | fast_hot sample 3 | -54.96 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| hd3_mismatch | fast_hot sample 4 | -56.66 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| hd3_mismatch | fast_hot sample 5 | -59.65 | dBc | at most -52 | schematic, bias and bias_ref and latch and ring and start and tune extracted | met |
| bias_conductance | typical | 0.1559 |  | at least 0.1 | extracted | met |
| bias_conductance | slow_cold | 0.1778 |  | at least 0.1 | extracted | met |
| bias_conductance | fast_hot | 0.145 |  | at least 0.1 | extracted | met |
| bias_conductance_mismatch | typical sample 1 | 0.1547 |  | at least 0.1 | extracted | met |
| bias_conductance_mismatch | typical sample 2 | 0.1597 |  | at least 0.1 | extracted | met |
| bias_conductance_mismatch | typical sample 3 | 0.1601 |  | at least 0.1 | extracted | met |
| bias_conductance_mismatch | typical sample 4 | 0.1611 |  | at least 0.1 | extracted | met |
| bias_conductance_mismatch | typical sample 5 | 0.1596 |  | at least 0.1 | extracted | met |
| bias_hysteresis | typical | 0.02095 | % | at most 0.1 | extracted | met |
| bias_hysteresis | slow_cold | 0.02794 | % | at most 0.1 | extracted | met |
| bias_hysteresis | fast_hot | 0.02369 | % | at most 0.1 | extracted | met |
| bias_hysteresis_vt | typical | 33.73 | uV | at most 500 | extracted | met |
| bias_hysteresis_vt | slow_cold | 8.109 | uV | at most 500 | extracted | met |
| bias_hysteresis_vt | fast_hot | 45.58 | uV | at most 500 | extracted | met |
| bias_reference_margin | typical | 77.32 | deg | at least 60 | extracted | met |
| bias_reference_margin | slow_cold | 77.74 | deg | at least 60 | extracted | met |
| bias_reference_margin | fast_hot | 78.05 | deg | at least 60 | extracted | met |
| bias_follower_gain | typical | 0.8289 |  | at most 0.9 | extracted | met |
| bias_follower_gain | slow_cold | 0.816 |  | at most 0.9 | extracted | met |
| bias_follower_gain | fast_hot | 0.8343 |  | at most 0.9 | extracted | met |
| dunlin_tune: hd3 | typical | -66.99 | dBc | at most -52 | extracted | met |
| dunlin_tune: hd3 | slow_cold | -64.91 | dBc | at most -52 | extracted | met |
| dunlin_tune: hd3 | fast_hot | -56.45 | dBc | at most -52 | extracted | met |
| dunlin_ring: ring_span | slow_cold | 22.49 | MHz | at least 20 | extracted | met |
| dunlin_ring: ring_node_spread | typical | 1.547 | % | at most 2 | extracted | met |
| dunlin_bias: bias_reference_margin | typical | 77.32 | deg | at least 60 | extracted | met |
| dunlin_bias: bias_reference_margin | slow_cold | 77.74 | deg | at least 60 | extracted | met |
| dunlin_bias: bias_reference_margin | fast_hot | 78.05 | deg | at least 60 | extracted | met |
| dunlin_start: start_leak | typical | 1.572 | % | at most 5 | extracted | met |
| dunlin_start: start_leak | slow_cold | 2.563 | % | at most 5 | extracted | met |
| dunlin_start: start_leak | fast_hot | 0.9125 | % | at most 5 | extracted | met |
| dunlin_latch: latch_resolve | slow_cold | 2.368 | ns | at most 3 | extracted | met |
<!-- end of results -->

Over mismatch, the samples nearest their limits in that run were: sndr_mismatch 56.24 dB at fast_hot sample 2 (at least 50 dB), fmax_mismatch 39.39 MHz at fast_hot sample 3 (at most 45 MHz), span_mismatch 21.84 MHz at slow_cold sample 3 (at least 20 MHz), hd3_mismatch -53.11 dBc at fast_hot sample 2 (at most -52 dBc), hd2_mismatch -70.60 dBc at typical sample 1 (stretch, at most -55 dBc), range_ratio_mismatch 1.983 at typical sample 2 (1.94 to 2.06) and bias_conductance_mismatch 0.155 at typical sample 1 (at least 0.1). fmax, span and HD3 are the worse half's in each sample, and SNDR and HD2 those of the difference of the two halves.

In that run the configurations of the drawn cells (signoff/dunlin_tune.toml, dunlin_ring.toml, dunlin_bias.toml, dunlin_start.toml and dunlin_latch.toml) ended SIGNOFF PASS, and signoff/dunlin.toml ended SIGNOFF OPEN, not signed off: power missed its row at 633.4 uW against 600 uW with the latches extracted, after three recorded attempts, and its faults check failed on fault_circuit_model and fault_circuit_reference, all three in signoff/pending. The run's time and CPU are in Run times, section 1, and stand in signoff/pending.

Rows named after a drawn cell (dunlin_tune, dunlin_ring, dunlin_bias, dunlin_start, dunlin_latch) come from that cell's own configuration, where it is extracted. In signoff/dunlin.toml every bench simulates the drawn cells (tuning network, ring, bias reference, bias, start leak and latch) from their extracted netlists, which the table's source column says, and the clock tree's inverters, the FDC cell's flip-flops and XOR and the runs between blocks from their schematics. Those kit cells come from the kit's netlists, which carry no junction areas or wiring. Model figures come from the real-number model with polynomials fitted at the corner, and the logic and flow figures from the register-transfer code and the routed decimator. Crossings outside the three corners are in doc/crossings.rst.

## 2. Use

The project needs ngspice, KLayout's Python module (klayout, installed from requirements.txt), Magic and Netgen, Icarus Verilog for the model and the logic bench, Yosys and OpenROAD with the stock flow in $FLOW_HOME for the decimator, and `signoff`, the sign-off command installed on the design machines, which runs the benches at every corner, checks the drawn cells' DRC and LVS, and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and such a run is not signed off. Python scripts need numpy, the tests pytest, and the datasheet's plots matplotlib and pillow.

The typical-corner conversion runs the whole ADC on transistors and prints the five mean counts:

```
make conv
```

The test command, which CI runs after installing the Python packages, runs the measurement tests, draws the layouts, extracts them and writes their LEF abstracts under build/, and then runs `signoff run` on every configuration in signoff/:

```
make check
```

The configurations are signoff/dunlin.toml, which holds every row of the specification with every drawn cell extracted and the kit's standard cells and the wiring between blocks as schematics, and one configuration of kind analog for each drawn cell (signoff/dunlin_tune.toml, dunlin_ring.toml, dunlin_bias.toml for the reference and the bias together, dunlin_start.toml and dunlin_latch.toml), which holds that cell's DRC, LVS and LEF, one row on that cell alone and a planted layout fault. In those, the other drawn cells are taken extracted as the bench's fixture, and the latches and clock tree as schematics.

The following sweeps run outside CI and write their records to doc/.

| Target | Runs | Record |
|---|---|---|
| `make drift` | tune and ring over every code, -40 C to 125 C and 1.62 V to 1.98 V, at each process | doc/drift.rst |
| `make crossings` | vtof, ranges and startup at ss 1.98 V 125 C, ff 1.62 V at -40 C and 125 C, tt with passives high and low | doc/crossings.rst |
| `make startup-mismatch` | startup on 5 fixed mismatch samples at typical and slow_cold | doc/startup_mismatch.rst |
| `make kickback` | slow_cold ring with its latches clocked and held | doc/kickback.rst |
| `make finesweep` | slow_cold ring in fine input steps around 16 f = 1.5 and 2 f_clk, against the model | doc/finesweep.rst |
| `make overrange` | both ranges from 0 V to 1.98 V at the three corners, with the searched code, and the input at which each reaches 50 MHz, where the count folds | doc/overrange.rst |
| `make plots` | the datasheet's V-to-f and spectrum plots from the last sign-off run | doc/img/ |

doc/runtimes.rst gives the CPU time of every bench and the wall time of CI.

## 3. Tuning and trim

Every resistor of the tuning network is a res_high_po unit u of 1 um by 190 um (about 62 kohm at typical), and a = 2u. Rx joins vin to vt through its midpoint tx, and Ry joins vin to vt through its midpoint m, which an NMOS grounds in range H. The trim shunts hang from tx and from m alike (S1 = 2u on trim1, S0 = 4u on trim0), each switched at its grounded end, so the code scales the input weight, and with it the span, by 1, 0.889, 0.8 and 0.727 for codes 0 to 3. A shunt r at a tap lowers the weight to 1/(2u + u^2/r) and the leg's own conductance at vt by the same amount. Rz, which loads vt in range L, is therefore 2u plus the dual segments u/2 and u/4, each shorted while its bit is 0, so that both ranges keep one conductance at vt and range L exactly twice the input weight at every code. Every range and trim switch sits at a grounded end or below 0.4 V.

Each half's bias (dunlin_bias) feeds vt with a mirrored copy of a Vgs/R reference current, and a follower of vt mirrored back into vt cancels most of the network's conductance, so the ring is tuned in current mode. One reference (dunlin_bias_ref) serves both halves through its gate line p, so its error is common to them and cancels in the difference count. At 0 V the ring carries the bias current less the network's, so a bias error reaches f(0) about six times larger, and each half's output devices and follower mirror are long devices (L = 4 um) sized for about 0.55% of the bias current at 1 sigma. A 1.3 Mohm res_high_po from p to ground gives the reference current a small rise with the supply, which holds the ring's standing current at fast_hot. The start leak (dunlin_start) pulls o0 off the ring's symmetric midpoint, so that the ring starts from rest.

The half's analog core (tuning network, bias, ring, start leak and wire loads) is one subcircuit, cells/dunlin_core.spice, used by dunlin_half, the reduced V-to-f deck (benches/vtof_half.spice) and the noise deck. Every deck includes benches/stimulus.spice, which holds the supply, the 50 ohm clock drive, the 200 ohm input sources, the static pins and their constants; dunlin/stimulus.py reads the constants from it. dunlin_adc has one supply pin per block group (reference, each half's core and FDC cells, clock tree), so conv meters each group's power.

The trim code is chosen once per process at 27 C and 1.80 V by every bench that needs it. The search measures f(1.8 V) of every code in one transient that steps the code, then f(0) of the codes whose f(1.8 V) is at most 40.5 MHz, lowest first, and keeps the first whose span is at least 22 MHz. In a mismatch sample both halves are simulated in the search's decks and a code is kept only if the worse half meets the window (the higher f(1.8 V) and the smaller span); a nominal run, whose halves are equal, simulates one. The lowest code has the widest span and the least trim conductance at vt. The clock is held high in the search, which moved the ring frequency by under 0.01% against a running clock.

## 4. Layout

Every leaf block of one half is drawn by a klayout.db script in layout/, one file a cell, with the boxes, contacts, vias and ports of one shared module (layout/sky130.py). Each script also writes the cell's image below (generated, `--png`). `make layout` draws the cells under build/gds/, extracts each with `signoff extract` under build/extracted/ and writes its LEF abstract with Magic (scripts/lef.tcl) under build/lef/; none of these is committed. Every cell is clean in DRC in KLayout and Magic, matches its schematic in LVS and has a LEF that signoff's lef check accepts, in the run named in section 1.

The drawn cells, their sizes from their LEF and the row that each one's configuration holds on it alone are these.

| Cell | Size (um) | Row on the cell alone |
|---|---|---|
| dunlin_tune | 77.15 x 226.46 | hd3 |
| dunlin_ring | 21.58 x 9.02 | ring_span, and ring_node_spread (o0 to ob7 within 2% of their mean) |
| dunlin_bias_ref | 99.28 x 195.62 | bias_reference_margin, with dunlin_bias |
| dunlin_bias | 114.08 x 194.42 | bias_reference_margin, with dunlin_bias_ref |
| dunlin_start | 12.03 x 9.72 | start_leak |
| dunlin_latch | 27.64 x 10.14 | latch_resolve |

The tuning network's resistor units lie in one common-centroid row with a dummy at each end and the switches on the grounded side, and its vt filter returns to vss on a met1 strap. The ring's stages are drawn alike with equal o and ob runs, and the crossing back to stage 0 sits in a gap of its own. The bias cell's follower mirror interleaves diode and output fingers in common centroid, its output devices and the reference's mirror pair have shorted dummies at both ends, and its resistors use the network's unit with a dummy at each end. The reference's capacitor returns to vss on metal. The latch's input and regenerating pairs are mirror images about one axis, with dummies at both ends of each matched group.

![dunlin_tune](doc/img/dunlin_tune.png)
![dunlin_ring](doc/img/dunlin_ring.png)
![dunlin_bias_ref](doc/img/dunlin_bias_ref.png)
![dunlin_bias](doc/img/dunlin_bias.png)
![dunlin_start](doc/img/dunlin_start.png)
![dunlin_latch](doc/img/dunlin_latch.png)

A digital top that places the converter takes cells/dunlin_adc.v, a pin view of dunlin_adc with its real pins (vdd, vss, inp, inn, clk, range_l, trim1, trim0, qp[7:0], qn[7:0]). The schematic splits vdd into five metered groups, which join vdd at the macro. The top cell itself is not drawn.

## 5. Model and back-end

The real-number model cells/dunlin_model.sv takes the pins of the pin view, with the supplies and inputs as reals. It accumulates each ring's phase from a fourth-order V-to-f polynomial of its half, adds an independent timing error at every stage transition, and marks the stages as the FDC cells do. Its polynomials hold for one range, one trim code and one supply, given as its parameters; under any other range_l, trim1, trim0 or supply, or an unknown one, its marks are unknown, which the logic bench tries. The model bench fits the polynomials on the reduced deck at each corner with the searched code, from nine cosine-spaced levels over 0 V to 1.8 V (both halves in a mismatch sample), also measures 1.9 V and 1.98 V, and prints the worse half's fmax, span, HD3 and overrange frequency for the rows judged over mismatch. It estimates the jitter from .noise on one stage at its trip point and from the current noise at vt, and drives the model with a coherent -1 dBFS tone at 149.5 kHz, whose difference stream gives sndr_db, hd2_dbc and hd3_dbc. ngspice devices are silent in a transient, so the jitter term is an estimate. conv fits its own polynomial at its corner and prints model_error_pct, the model against the transistors' mean counts in percent of full scale.

cells/dunlin_count.sv registers the difference of the halves' mark counts, and cells/dunlin_sinc3.sv decimates it by 50 (22-bit output, valid strobe, synchronous reset); cells/dunlin_backend.sv joins the two. The logic bench runs a self-checking Icarus testbench around the model with a reset test, and the flow bench takes count and sinc3 through the stock OpenROAD flow for sky130hd (flow/, build under build/flow/) and times the routed block at the slow and fast corners with a 5% derate. doc/datasheet.rst gives every figure with its source.

## 6. Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: leaf blocks and the levels above, the pin view of the converter, and the SystemVerilog model, count, sinc3 and back-end top |
| flow/ | the stock OpenROAD flow's configuration and constraints of the back-end |
| layout/ | klayout.db drawing scripts of the drawn cells, and the shared helpers and layer table |
| benches/ | ngspice decks, Icarus testbenches and command benches, one a figure group |
| dunlin/ | measurement code: ngspice runs, frequency, duty cycle, counts, harmonics, SNDR, trim search, jitter estimate, model runs |
| signoff/ | the sign-off configurations, their locked limits and the pending list |
| sweeps/ | the configuration of the crossing corners, used by `make crossings` only |
| scripts/ | the sweeps' drivers, the results tables, the datasheet's plots and the LEF writer |
| tests/ | tests of the measurement code with inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | datasheet, design review, failures met, drift, crossings, run times, images |
