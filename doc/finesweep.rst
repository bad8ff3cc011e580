.. ----------------------------------------------------------------------------
.. finesweep.rst  fine input sweep, written by scripts/finesweep.py
.. ----------------------------------------------------------------------------

=================
Fine input sweep
=================

1. Design
=========

The latches kick a ring node in step with the clock, with a sign set by
the decision. Where 16 f/f_clk is close to a ratio of small integers the
kicks meet the ring at nearly the same phase clock after clock, so they can
pull the ring onto that ratio. The frequency then stays put while the input
moves, which gives a flat spot in the count against input that the
cosine-spaced levels never land on.

The sweep runs the reduced V-to-f deck at slow_cold, where the ring is
slowest and so reaches the lowest ratios, with the searched code (0)
and the 100 MHz clock through its source resistance.
It steps the input finely around the levels where 16 f/f_clk is
3/2 (9.3750 MHz) and 2 (12.5000 MHz).

The ratio 16 f = f_clk (6.25 MHz) lies below the ring's f(0) of 8.140 MHz at
this corner, so it is not swept.

Each target is found in three steps:

1. The model's order-4 polynomial is fitted to the seven cosine-spaced
   levels of the model bench, measured in the same run with the clock
   running and windows of about two periods, as in that bench. It misses a
   level by at most 0.0339% of the span.
2. The input at which the polynomial gives the target is simulated once
   with the clock held high, so that no pull can bias it, and the input is
   corrected by the measured error over the model's slope.
3. The input is stepped by 11 uV, about 148 Hz of ring
   frequency, over 10 steps either side of the corrected input. A
   target's first level settles for 1.5 us and every other level for 120 ns,
   and each is measured over the next 1.80 us. Every level of both
   targets lies in one transient, so the ring's phase against the clock
   carries from one level to the next.

The frequency of a level is the mean over the eight stages of a straight
line fitted through the rising crossings of each stage's outputs. Single
periods vary by several picoseconds even with the clock held, and the fit
leans less on the window's ends than a count of periods does.

A flat spot is a run of steps in which the frequency does not rise. The
slope change is the largest difference between neighbouring steps, as a
share of the model's step.

2. Results
==========

The first table gives each target's sweep and what it found.

==========  =======  =========  ========  =============  ======  ==============  ================  ===============  ==========  ===============
16 f/f_clk  f, MHz   Centre, V  Step, uV  Mean step, Hz  Levels  Least step, Hz  Largest step, Hz  Slope change, %  Flat steps  Worst diff, ppm
==========  =======  =========  ========  =============  ======  ==============  ================  ===============  ==========  ===============
3/2         9.3750   0.089947   11        112.4          19      -237.6          242.8             244.9            3           +128.8
2           12.5000  0.320478   11        141.6          21      -340.9          674.6             515.1            2           +272.4
==========  =======  =========  ========  =============  ======  ==============  ================  ===============  ==========  ===============

The second table gives every fine level, with the transistor frequency,
its rise from the level before, the model's frequency and the difference.

==========  ========  ==========  ========  ==========  ========  =========
16 f/f_clk  Input, V  f, Hz       Step, Hz  Model, Hz   Diff, Hz  Diff, ppm
==========  ========  ==========  ========  ==========  ========  =========
3/2         0.089848  9373706.3             9372499.5   +1206.8   +128.8
3/2         0.089859  9373830.6   124.4     9372649.7   +1180.9   +126.0
3/2         0.089870  9373951.8   121.2     9372800.0   +1151.8   +122.9
3/2         0.089881  9373915.9   -35.9     9372950.3   +965.6    +103.0
3/2         0.089892  9373678.3   -237.6    9373100.6   +577.8    +61.6
3/2         0.089903  9373553.1   -125.2    9373250.8   +302.3    +32.2
3/2         0.089914  9373795.9   242.8     9373401.1   +394.8    +42.1
3/2         0.089925  9374030.4   234.5     9373551.4   +479.0    +51.1
3/2         0.089936  9374219.7   189.2     9373701.7   +518.0    +55.3
3/2         0.089947  9374403.2   183.5     9373851.9   +551.2    +58.8
3/2         0.089958  9374568.5   165.4     9374002.2   +566.3    +60.4
3/2         0.089969  9374753.2   184.7     9374152.5   +600.7    +64.1
3/2         0.089980  9374941.5   188.3     9374302.8   +638.7    +68.1
3/2         0.089991  9375079.9   138.4     9374453.0   +626.9    +66.9
3/2         0.090002  9375194.3   114.4     9374603.3   +591.0    +63.0
3/2         0.090013  9375304.3   110.0     9374753.6   +550.7    +58.7
3/2         0.090024  9375464.4   160.1     9374903.8   +560.5    +59.8
3/2         0.090035  9375577.2   112.8     9375054.1   +523.1    +55.8
3/2         0.090046  9375729.1   151.9     9375204.4   +524.7    +56.0
2           0.320368  12498951.2            12495547.3  +3404.0   +272.4
2           0.320379  12498831.9  -119.3    12495695.0  +3136.9   +251.0
2           0.320390  12498491.0  -340.9    12495842.7  +2648.2   +211.9
2           0.320401  12498911.0  420.0     12495990.5  +2920.5   +233.7
2           0.320412  12499094.1  183.1     12496138.2  +2955.9   +236.5
2           0.320423  12499182.2  88.1      12496285.9  +2896.3   +231.8
2           0.320434  12499564.6  382.4     12496433.7  +3131.0   +250.5
2           0.320445  12499813.3  248.7     12496581.4  +3231.9   +258.6
2           0.320456  12499951.9  138.7     12496729.1  +3222.8   +257.9
2           0.320467  12500116.3  164.4     12496876.8  +3239.5   +259.2
2           0.320478  12500191.2  74.9      12497024.6  +3166.7   +253.4
2           0.320489  12500274.4  83.2      12497172.3  +3102.1   +248.2
2           0.320500  12500327.4  52.9      12497320.0  +3007.3   +240.6
2           0.320511  12500497.4  170.1     12497467.8  +3029.7   +242.4
2           0.320522  12500502.3  4.9       12497615.5  +2886.9   +231.0
2           0.320533  12500817.7  315.4     12497763.2  +3054.5   +244.4
2           0.320544  12500715.8  -101.9    12497910.9  +2804.8   +224.4
2           0.320555  12500793.5  77.7      12498058.7  +2734.8   +218.8
2           0.320566  12500819.0  25.5      12498206.4  +2612.6   +209.0
2           0.320577  12501493.6  674.6     12498354.1  +3139.5   +251.2
2           0.320588  12501784.2  290.6     12498501.9  +3282.3   +262.6
==========  ========  ==========  ========  ==========  ========  =========

3. Result
=========

Near 16 f/f_clk = 3/2 the frequency fails to rise at 3 of 18 steps, at most
3 in a row and by as much as 237.6 Hz, which is a flat spot by the
definition above. A ring locked to the ratio would sit on 9.3750 MHz. The
levels cross the ratio's frequency, and the nearest level lies 58.5 Hz from
it.

Near 16 f/f_clk = 2 the frequency fails to rise at 3 of 20 steps, at most 2
in a row and by as much as 340.9 Hz, which is a flat spot by the definition
above. A ring locked to the ratio would sit on 12.5000 MHz. The levels cross
the ratio's frequency, and the nearest level lies 48.1 Hz from it.

Half of all steps lie within 70 Hz of the model's step, which bounds the
scatter of the measurement itself. The falls are several times larger, so
they come from the ring and not from the measurement. No two neighbouring
levels sit on a ratio's frequency, so the sweep shows no lock onto a ratio.

The worst difference from the model is +272.4 ppm. It has a mean of up to
3029 Hz on a target and moves by at most 905 Hz across that target's levels,
so most of it is the polynomial's error at that input, which the seven
levels leave between them.

As far as the steps go, a lock at least two steps wide (about 295 Hz) holds
two or more levels, so it shows as a step that does not rise. A narrower
lock can fall between levels, and one narrower than a step (148 Hz) can hide
entirely.

The sweep cannot show a lock whose phase settles more slowly than the input
moves. In a sinusoidal phase model a lock of width W settles with a time
constant of 1/(16 pi W), about 67 us for 295 Hz, while the sweep moves the
ring by one step every 1.92 us. Only locks wider than about 1248 Hz have
time to form, so a lock as wide as the measured kickback shift of a few
hundred hertz would not have time to show here as a flat spot, and would
need a dwell of tens of microseconds a level.

4. Source
=========

The figures come from ``PYTHONPATH=. python3 benches/finesweep.py``, run by
hand with the slow_cold header and netlist that ``signoff sim`` writes for
the kickback bench. The run took 1704 s of ngspice CPU time on one thread,
and the record was written by ``scripts/finesweep.py``.
