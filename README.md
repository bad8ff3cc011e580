# Dunlin telemetry ADC

Dunlin is an open-loop, VCO-based ADC for SKY130 that digitizes laser-bias, received-power and supply monitor voltages to 50 dB SNDR over a 500 kHz band from a 100 MHz clock. It is pseudo-differential. In each half the input reaches an eight-stage ring oscillator only through a res_high_po tuning network, which sets the ring's supply `vt`, linearizes its V-to-f curve by mixed voltage and current-mode tuning, and lets the input span exceed the ring's own rail. Eight FDC cells sample the eight stages at every clock and mark each stage that toggled, so the count of marks in a half is proportional to its ring frequency. The output is the difference of the two halves' counts.

```
 inp --[200R]--[dunlin_tune P]--vt--[dunlin_ring P]== o/ob x8 ==[dunlin_fdc x8]-- qp0..qp7
                     |  ^ dunlin_bias                                 ^
 range_l, trim1, trim0                       clk --[dunlin_clktree]---+
                     |  v dunlin_bias                                 v
 inn --[200R]--[dunlin_tune N]--vt--[dunlin_ring N]== o/ob x8 ==[dunlin_fdc x8]-- qn0..qn7
```

Counts per clock are c = 16 f_ring / f_clk in each half (0 to 8), and d[n] = c_p - c_n.

## 1. Results

<!-- results: written by scripts/results.py -->
<!-- end of results -->

## 2. Use

The project needs ngspice and `signoff`, the sign-off command installed on the design machines, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and such a run is not signed off. Python scripts need numpy, and the tests pytest.

The typical-corner conversion runs the whole ADC on transistors and prints the five mean counts:

```
make conv
```

The test command, which CI runs after installing the Python packages, runs the measurement tests and then `signoff run` on every configuration in signoff/:

```
make check
```

`make drift` sweeps the tuning network and ring over every trim code, temperature and supply at each process corner, and writes doc/drift.rst.

## 3. Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: leaf blocks and the levels above |
| benches/ | ngspice decks and command benches, one a figure group |
| dunlin/ | measurement code: ngspice runs, frequency, counts, harmonics, SNDR, trim search |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | tests of the measurement code, with inputs in tests/cases/ |
| doc/ | design review, failures met, drift table, run times |
