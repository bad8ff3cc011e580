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
The figures below come from the last whole run of CI (bash .ci/run in a fresh clone with an empty HOME, commit 8ef5c26). A row that is absent was not measured in that run and stands in signoff/pending.

| Row | Corner | Figure | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|
| conversion_typical | typical | 1.725 | count | at least 0.5 | schematic, ring and tune extracted | met |
| conversion | typical | 1.725 | count | at least 0.5 | schematic, ring and tune extracted | met |
| conversion | slow_cold | 1.475 | count | at least 0.5 | schematic, ring and tune extracted | met |
| conversion | fast_hot | 1.925 | count | at least 0.5 | schematic, ring and tune extracted | met |
| model_agreement | typical | 0.5615 | %FS | at most 1.5 | schematic, ring and tune extracted | met |
| model_agreement | slow_cold | 0.6617 | %FS | at most 1.5 | schematic, ring and tune extracted | met |
| model_agreement | fast_hot | 0.2618 | %FS | at most 1.5 | schematic, ring and tune extracted | met |
| power | typical | 518.4 | uW | at most 600 | schematic, ring and tune extracted | met |
| hd3 | typical | -61.79 | dBc | at most -52 | schematic, ring and tune extracted | met |
| hd3 | slow_cold | -61.26 | dBc | at most -52 | schematic, ring and tune extracted | met |
| hd3 | fast_hot | -59.21 | dBc | at most -52 | schematic, ring and tune extracted | met |
| ring_fmax | typical | 39.08 | MHz | at most 45 | schematic, ring and tune extracted | met |
| ring_fmax | slow_cold | 32.24 | MHz | at most 45 | schematic, ring and tune extracted | met |
| ring_fmax | fast_hot | 41.79 | MHz | at most 45 | schematic, ring and tune extracted | met |
| ring_span | slow_cold | 23.62 | MHz | at least 20 | schematic, ring and tune extracted | met |
| startup | typical | 376.9 | ns | at most 1000 | schematic, ring and tune extracted | met |
| startup | slow_cold | 652.1 | ns | at most 1000 | schematic, ring and tune extracted | met |
| startup | fast_hot | 307.6 | ns | at most 1000 | schematic, ring and tune extracted | met |
| range_ratio | typical | 1.99 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| range_ratio | slow_cold | 1.988 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| range_ratio | fast_hot | 1.985 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| range_ratio_mismatch | typical sample 1 | 1.987 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| range_ratio_mismatch | typical sample 2 | 1.992 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| range_ratio_mismatch | typical sample 3 | 1.993 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| range_ratio_mismatch | typical sample 4 | 1.987 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| range_ratio_mismatch | typical sample 5 | 1.992 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| range_ratio_mismatch | typical sample 6 | 1.984 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| range_ratio_mismatch | typical sample 7 | 1.993 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| range_ratio_mismatch | typical sample 8 | 1.995 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| range_ratio_mismatch | typical sample 9 | 1.989 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| range_ratio_mismatch | typical sample 10 | 1.99 |  | 1.94 to 2.06 | schematic, ring and tune extracted | met |
| latch_resolve | slow_cold | 1.734 | ns | at most 3 | schematic | met |
| sndr | typical | 62.57 | dB | at least 50 | model | met |
| sndr | slow_cold | 61.25 | dB | at least 50 | model | met |
| sndr | fast_hot | 58.12 | dB | at least 50 | model | met |
| sndr_typical | typical | 62.57 | dB | at least 58 | model | met (stretch) |
| hd2_mismatch | typical sample 1 | -72.29 | dBc | at most -55 | model | met (stretch) |
| hd2_mismatch | typical sample 2 | -70.75 | dBc | at most -55 | model | met (stretch) |
| hd2_mismatch | typical sample 3 | -89.35 | dBc | at most -55 | model | met (stretch) |
| hd2_mismatch | typical sample 4 | -81.94 | dBc | at most -55 | model | met (stretch) |
| hd2_mismatch | typical sample 5 | -64.98 | dBc | at most -55 | model | met (stretch) |
| logic_bench | typical | 0 |  | at most 0 | RTL in Icarus | met |
| logic_reset | typical | 0 |  | at most 0 | RTL in Icarus | met |
| flow_setup | typical | 0.882 | ns | at least 0 | routed netlist | met |
| flow_hold | typical | 0.1425 | ns | at least 0 | routed netlist | met |
| flow_violations | typical | 0 |  | at most 0 | routed netlist | met |
| latch_kickback | typical | 0.0233 | fC | at most 0.4 | schematic | met |
| latch_kickback | slow_cold | 0.004396 | fC | at most 0.4 | schematic | met |
| latch_kickback | fast_hot | 0.1067 | fC | at most 0.4 | schematic | met |
| start_leak | typical | 1.568 | % | at most 5 | schematic, ring and tune extracted | met |
| start_leak | slow_cold | 2.586 | % | at most 5 | schematic, ring and tune extracted | met |
| start_leak | fast_hot | 0.9004 | % | at most 5 | schematic, ring and tune extracted | met |
| sndr_mismatch | typical sample 1 | 61.61 | dB | at least 50 | model | met |
| sndr_mismatch | typical sample 2 | 61.94 | dB | at least 50 | model | met |
| sndr_mismatch | typical sample 3 | 61.74 | dB | at least 50 | model | met |
| sndr_mismatch | typical sample 4 | 60.89 | dB | at least 50 | model | met |
| sndr_mismatch | typical sample 5 | 61.17 | dB | at least 50 | model | met |
| sndr_mismatch | slow_cold sample 1 | 60.03 | dB | at least 50 | model | met |
| sndr_mismatch | slow_cold sample 2 | 60.14 | dB | at least 50 | model | met |
| sndr_mismatch | slow_cold sample 3 | 61.72 | dB | at least 50 | model | met |
| sndr_mismatch | slow_cold sample 4 | 60.26 | dB | at least 50 | model | met |
| sndr_mismatch | slow_cold sample 5 | 60.54 | dB | at least 50 | model | met |
| sndr_mismatch | fast_hot sample 1 | 58.38 | dB | at least 50 | model | met |
| sndr_mismatch | fast_hot sample 2 | 57.57 | dB | at least 50 | model | met |
| sndr_mismatch | fast_hot sample 3 | 57.93 | dB | at least 50 | model | met |
| sndr_mismatch | fast_hot sample 4 | 57.86 | dB | at least 50 | model | met |
| sndr_mismatch | fast_hot sample 5 | 57.62 | dB | at least 50 | model | met |
| fmax_mismatch | fast_hot sample 1 | 42.01 | MHz | at most 45 | schematic, ring and tune extracted | met |
| fmax_mismatch | fast_hot sample 2 | 42.01 | MHz | at most 45 | schematic, ring and tune extracted | met |
| fmax_mismatch | fast_hot sample 3 | 41.93 | MHz | at most 45 | schematic, ring and tune extracted | met |
| fmax_mismatch | fast_hot sample 4 | 41.75 | MHz | at most 45 | schematic, ring and tune extracted | met |
| fmax_mismatch | fast_hot sample 5 | 41.41 | MHz | at most 45 | schematic, ring and tune extracted | met |
| span_mismatch | slow_cold sample 1 | 23.47 | MHz | at least 20 | schematic, ring and tune extracted | met |
| span_mismatch | slow_cold sample 2 | 23.43 | MHz | at least 20 | schematic, ring and tune extracted | met |
| span_mismatch | slow_cold sample 3 | 23.55 | MHz | at least 20 | schematic, ring and tune extracted | met |
| span_mismatch | slow_cold sample 4 | 23.57 | MHz | at least 20 | schematic, ring and tune extracted | met |
| span_mismatch | slow_cold sample 5 | 23.56 | MHz | at least 20 | schematic, ring and tune extracted | met |
| hd3_mismatch | slow_cold sample 1 | -59.75 | dBc | at most -52 | schematic, ring and tune extracted | met |
| hd3_mismatch | slow_cold sample 2 | -60.42 | dBc | at most -52 | schematic, ring and tune extracted | met |
| hd3_mismatch | slow_cold sample 3 | -60.3 | dBc | at most -52 | schematic, ring and tune extracted | met |
| hd3_mismatch | slow_cold sample 4 | -59.54 | dBc | at most -52 | schematic, ring and tune extracted | met |
| hd3_mismatch | slow_cold sample 5 | -59.94 | dBc | at most -52 | schematic, ring and tune extracted | met |
| hd3_mismatch | fast_hot sample 1 | -57.31 | dBc | at most -52 | schematic, ring and tune extracted | met |
| hd3_mismatch | fast_hot sample 2 | -55.8 | dBc | at most -52 | schematic, ring and tune extracted | met |
| hd3_mismatch | fast_hot sample 3 | -57.65 | dBc | at most -52 | schematic, ring and tune extracted | met |
| hd3_mismatch | fast_hot sample 4 | -56.03 | dBc | at most -52 | schematic, ring and tune extracted | met |
| hd3_mismatch | fast_hot sample 5 | -55.34 | dBc | at most -52 | schematic, ring and tune extracted | met |
| bias_conductance | typical | 0.1577 |  | at least 0.1 | schematic, ring and tune extracted | met |
| bias_conductance | slow_cold | 0.1816 |  | at least 0.1 | schematic, ring and tune extracted | met |
| bias_conductance | fast_hot | 0.1456 |  | at least 0.1 | schematic, ring and tune extracted | met |
| bias_conductance_mismatch | typical sample 1 | 0.1611 |  | at least 0.1 | schematic, ring and tune extracted | met |
| bias_conductance_mismatch | typical sample 2 | 0.1548 |  | at least 0.1 | schematic, ring and tune extracted | met |
| bias_conductance_mismatch | typical sample 3 | 0.1609 |  | at least 0.1 | schematic, ring and tune extracted | met |
| bias_conductance_mismatch | typical sample 4 | 0.1588 |  | at least 0.1 | schematic, ring and tune extracted | met |
| bias_conductance_mismatch | typical sample 5 | 0.1583 |  | at least 0.1 | schematic, ring and tune extracted | met |
| bias_hysteresis | typical | 0.0109 | % | at most 0.1 | schematic, ring and tune extracted | met |
| bias_hysteresis | slow_cold | 0.01222 | % | at most 0.1 | schematic, ring and tune extracted | met |
| bias_hysteresis | fast_hot | 0.02116 | % | at most 0.1 | schematic, ring and tune extracted | met |
| bias_hysteresis_vt | typical | 13.04 | uV | at most 500 | schematic, ring and tune extracted | met |
| bias_hysteresis_vt | slow_cold | 7.423 | uV | at most 500 | schematic, ring and tune extracted | met |
| bias_hysteresis_vt | fast_hot | 40.11 | uV | at most 500 | schematic, ring and tune extracted | met |
| bias_reference_margin | typical | 77.26 | deg | at least 60 | schematic, ring and tune extracted | met |
| bias_reference_margin | slow_cold | 77.79 | deg | at least 60 | schematic, ring and tune extracted | met |
| bias_reference_margin | fast_hot | 77.8 | deg | at least 60 | schematic, ring and tune extracted | met |
| bias_follower_gain | typical | 0.8268 |  | at most 0.9 | schematic, ring and tune extracted | met |
| bias_follower_gain | slow_cold | 0.812 |  | at most 0.9 | schematic, ring and tune extracted | met |
| bias_follower_gain | fast_hot | 0.8331 |  | at most 0.9 | schematic, ring and tune extracted | met |
| dunlin_ring: ring_span | slow_cold | 23.63 | MHz | at least 20 | extracted | met |
| dunlin_tune: hd3 | typical | -62.64 | dBc | at most -52 | extracted | met |
| dunlin_tune: hd3 | slow_cold | -58.77 | dBc | at most -52 | extracted | met |
| dunlin_tune: hd3 | fast_hot | -58.61 | dBc | at most -52 | extracted | met |
<!-- end of results -->

Over mismatch, the samples nearest their limits in that run were: sndr_mismatch 57.57 dB at fast_hot sample 2 (at least 50 dB), fmax_mismatch 42.01 MHz at fast_hot sample 1 (at most 45 MHz), span_mismatch 23.44 MHz at slow_cold sample 2 (at least 20 MHz), hd3_mismatch -55.34 dBc at fast_hot sample 5 (at most -52 dBc), hd2_mismatch -64.98 dBc at typical sample 5 (stretch, at most -55 dBc), range_ratio_mismatch 1.984 at typical sample 6 (1.94 to 2.06) and bias_conductance_mismatch 0.155 at typical sample 2 (at least 0.1). fmax, span and HD3 are the worse half's in each sample, and SNDR and HD2 those of the difference of the two halves.

In that run signoff/dunlin_tune.toml and signoff/dunlin_ring.toml ended SIGNOFF PASS, and signoff/dunlin.toml ended SIGNOFF OPEN, not signed off: every row passed, and its faults check failed on fault_circuit_model alone, whose slip stops the ring so that the model bench gives no figure (signoff/pending). The run took 40.6 minutes and 265 CPU minutes on eight cores, over the plan's 30 minutes and 150 CPU minutes (Run times, section 1; signoff/pending).

Rows named dunlin_tune and dunlin_ring come from the drawn cells' own configurations, where that cell is extracted. In signoff/dunlin.toml the vtof, ranges, startup, bias, model and conv benches simulate the drawn tuning network and ring from their extracted netlists and every other block from its schematic, which the table's source column says. The latch bench holds no drawn cell. Model figures come from the real-number model with polynomials fitted at the corner, and the logic and flow figures from the register-transfer code and the routed decimator. Crossings outside the three corners are in doc/crossings.rst.

## 2. Use

The project needs ngspice, KLayout's Python module (klayout, installed from requirements.txt), Magic and Netgen, Icarus Verilog for the model and the logic bench, Yosys and OpenROAD with the stock flow in $FLOW_HOME for the decimator, and `signoff`, the sign-off command installed on the design machines, which runs the benches at every corner, checks the drawn cells' DRC and LVS, and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and such a run is not signed off. Python scripts need numpy, the tests pytest, and the datasheet's plots matplotlib and pillow.

The typical-corner conversion runs the whole ADC on transistors and prints the five mean counts:

```
make conv
```

The test command, which CI runs after installing the Python packages, runs the measurement tests, draws the layouts under build/gds/ and then runs `signoff run` on every configuration in signoff/:

```
make check
```

The configurations are signoff/dunlin.toml, which holds every row of the specification with the drawn tuning network and ring extracted and the other blocks as schematics, and signoff/dunlin_tune.toml and signoff/dunlin_ring.toml, which hold the drawn cell's DRC, LVS and one row on that cell alone. In those two, the other blocks of the reduced deck are schematics included as the bench's fixture.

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

One half's dunlin_tune and dunlin_ring are drawn by the klayout.db scripts in layout/, one file a cell, which also write the images below (generated, `--png`). The resistor units of the tuning network lie in one common-centroid row with a dummy at each end and the switches on the grounded side. The ring's stages sit in two mirrored rows, so o and ob runs have equal lengths, with the crossing at the loop end.

![dunlin_tune](doc/img/dunlin_tune.png)
![dunlin_ring](doc/img/dunlin_ring.png)

## 5. Model and back-end

The real-number model cells/dunlin_model.sv accumulates each ring's phase from a fourth-order V-to-f polynomial of its half, adds an independent timing error at every stage transition, and marks the stages as the FDC cells do. The model bench fits the polynomials on the reduced deck at each corner with the searched code, from nine cosine-spaced levels over 0 V to 1.8 V (both halves in a mismatch sample), also measures 1.9 V and 1.98 V, and prints the worse half's fmax, span, HD3 and overrange frequency for the rows judged over mismatch. It estimates the jitter from .noise on one stage at its trip point and from the current noise at vt, and drives the model with a coherent -1 dBFS tone at 149.5 kHz, whose difference stream gives sndr_db, hd2_dbc and hd3_dbc. ngspice devices are silent in a transient, so the jitter term is an estimate. conv fits its own polynomial at its corner and prints model_error_pct, the model against the transistors' mean counts in percent of full scale.

cells/dunlin_count.sv registers the difference of the halves' mark counts, and cells/dunlin_sinc3.sv decimates it by 50 (22-bit output, valid strobe, synchronous reset); cells/dunlin_backend.sv joins the two. The logic bench runs a self-checking Icarus testbench around the model with a reset test, and the flow bench takes count and sinc3 through the stock OpenROAD flow for sky130hd (flow/, build under build/flow/) and times the routed block at the slow and fast corners with a 5% derate. doc/datasheet.rst gives every figure with its source.

## 6. Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: leaf blocks and the levels above, and the SystemVerilog model, count, sinc3 and back-end top |
| flow/ | the stock OpenROAD flow's configuration and constraints of the back-end |
| layout/ | klayout.db drawing scripts of the drawn cells, and the kit's layer table |
| benches/ | ngspice decks, Icarus testbenches and command benches, one a figure group |
| dunlin/ | measurement code: ngspice runs, frequency, duty cycle, counts, harmonics, SNDR, trim search, jitter estimate, model runs |
| signoff/ | the sign-off configurations, their locked limits and the pending list |
| sweeps/ | the configuration of the crossing corners, used by `make crossings` only |
| scripts/ | the sweeps' drivers, the results tables and the datasheet's plots |
| tests/ | tests of the measurement code with inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | datasheet, design review, failures met, drift, crossings, run times, images |
