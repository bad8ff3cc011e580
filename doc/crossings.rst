.. ----------------------------------------------------------------------------
.. crossings.rst  benches at the crossings, written by scripts/crossings.py
.. ----------------------------------------------------------------------------

=========
Crossings
=========

1. Runs
=======

The vtof, ranges and startup benches were run once at each crossing of
process, supply, temperature and passives below, outside sign-off, with the
drawn tuning network and ring extracted as in sign-off. Every
search ran at 27 C and 1.80 V with the crossing's process, resistor and
capacitor models, so a crossing takes the code of its process. The span
row of the specification binds at ss, 1.62 V and -40 C alone, so the span
is printed here without a bound.

2. Figures
==========

The table gives every figure, schematic, with (miss) beside each that
falls outside the specification's limit.

================  ====================  =============  ====  ========  =========  =========  ==============  =========  =========  ==========
Crossing          Process               Supply, temp   Code  HD3, dBc  fmax, MHz  Span, MHz  f(1.98 V), MHz  H/L ratio  Start, ns  Start code
================  ====================  =============  ====  ========  =========  =========  ==============  =========  =========  ==========
ss hot high       ss, res and cap high  1.98 V, 125 C  0     -58.5     36.99      26.14      39.24           1.995      384        0
ff cold low       ff, res and cap low   1.62 V, -40 C  1     -67.1     35.96      27.16      38.47           1.987      296        1
ff hot low        ff, res and cap low   1.62 V, 125 C  1     -57.0     39.83      30.28      42.50           1.985      393        1
tt passives high  tt, res and cap high  1.80 V, 27 C   0     -67.3     34.81      24.70      37.12           1.993      384        0
tt passives low   tt, res and cap low   1.80 V, 27 C   1     -64.3     38.94      28.19      41.56           1.986      284        1
================  ====================  =============  ====  ========  =========  =========  ==============  =========  =========  ==========

3. Result
=========

Every figure with a limit meets it.

Every run of one process printed one code.

4. Source
=========

The figures come from ``signoff sim sweeps/crossings.toml vtof ranges startup --corner ss_hot_high,ff_cold_low,ff_hot_low,tt_passives_high,tt_passives_low -j 6 --out build/crossings`` at commit fd21790.
