Drift of the V-to-f curve
=========================

1. Design
---------

The trim code is chosen once per process corner at 27 C and 1.80 V, then held
over supply and temperature. The search keeps the codes whose f(1.8 V) is at
most 40.5 MHz and whose span is at least 22.0 MHz at 27 C and 1.80 V, and
picks the lowest code inside it, which has the widest span and the least trim
conductance at vt. This sheet gives the measured drift that sets that window
and shows that the chosen code holds the rows. The tuning network and ring
are the drawn cells, extracted, and the clock is held high as in the search.

2. Drift and window
-------------------

On the fast process, f(1.8 V) rises by at most 3.03 MHz from 27 C and
1.80 V to any temperature and supply. A 27 C limit of 40.5 MHz therefore
keeps f(1.8 V) at or below 43.53 MHz, under the 45 MHz row,
and leaves room for the levels up to 1.98 V that the vtof bench adds.
On the slow process the span falls by at most 1.43 MHz, so a 27 C
span of at least 22.0 MHz keeps the span at or above 20.57 MHz, over the
20 MHz row.

3. Chosen codes
---------------

The following table gives, for the code that the search picks on each process,
the worst figure over the nine temperature and supply points.

=========  ====  =====================  ==============  ===============
Corner     Code  Highest f(1.8 V), MHz  Worst HD3, dBc  Least span, MHz
=========  ====  =====================  ==============  ===============
typical    0     41.27                  -58.7           26.08
slow_cold  0     36.98                  -56.7           23.07
fast_hot   1     42.21                  -56.5           27.18
=========  ====  =====================  ==============  ===============

Every chosen code holds the HD3 and fmax rows at every point, and the span
row at slow_cold.

4. Table
--------

The table lists every code at every point, from the reduced deck at five
cosine-spaced levels over 0 V to 1.8 V, range H. Frequencies are in MHz and
HD3 in dBc. Process is that of the corner, with its resistor and capacitor
corner.

====================  ====  =======  ======  =====  ========  =====  =====
Process               Code  Temp, C  Vdd, V  f(0)   f(1.8 V)  Span   HD3
====================  ====  =======  ======  =====  ========  =====  =====
tt                    0     -40      1.62    9.36   35.44     26.08  -58.7
tt                    0     -40      1.80    11.09  37.39     26.31  -69.7
tt                    0     -40      1.98    12.70  38.99     26.29  -64.0
tt                    0     27       1.62    9.88   37.26     27.38  -60.6
tt                    0     27       1.80    11.29  38.83     27.54  -59.2
tt                    0     27       1.98    12.64  40.16     27.52  -59.4
tt                    0     125      1.62    9.73   39.05     29.32  -60.4
tt                    0     125      1.80    10.87  40.21     29.34  -61.7
tt                    0     125      1.98    12.01  41.27     29.26  -65.6
tt                    1     -40      1.62    7.42   30.86     23.44  -68.5
tt                    1     -40      1.80    9.10   32.74     23.64  -69.3
tt                    1     -40      1.98    10.69  34.31     23.62  -74.5
tt                    1     27       1.62    8.05   32.59     24.54  -91.2
tt                    1     27       1.80    9.42   34.10     24.69  -69.8
tt                    1     27       1.98    10.75  35.44     24.69  -63.3
tt                    1     125      1.62    8.10   34.48     26.38  -55.9
tt                    1     125      1.80    9.20   35.63     26.43  -57.3
tt                    1     125      1.98    10.30  36.70     26.40  -61.2
tt                    2     -40      1.62    5.92   27.17     21.25  -66.1
tt                    2     -40      1.80    7.54   28.99     21.45  -77.0
tt                    2     -40      1.98    9.11   30.55     21.45  -67.4
tt                    2     27       1.62    6.64   28.87     22.23  -78.1
tt                    2     27       1.80    7.96   30.32     22.35  -76.9
tt                    2     27       1.98    9.27   31.63     22.37  -67.1
tt                    2     125      1.62    6.86   30.77     23.90  -54.9
tt                    2     125      1.80    7.92   31.90     23.98  -57.9
tt                    2     125      1.98    8.98   32.97     23.99  -58.3
tt                    3     -40      1.62    4.73   24.10     19.37  -55.4
tt                    3     -40      1.80    6.29   25.89     19.60  -66.3
tt                    3     -40      1.98    7.83   27.45     19.62  -75.1
tt                    3     27       1.62    5.52   25.75     20.23  -57.0
tt                    3     27       1.80    6.80   27.19     20.40  -83.8
tt                    3     27       1.98    8.07   28.50     20.42  -76.6
tt                    3     125      1.62    5.89   27.64     21.75  -53.6
tt                    3     125      1.80    6.90   28.77     21.87  -53.4
tt                    3     125      1.98    7.94   29.84     21.91  -57.3
ss, res and cap high  0     -40      1.62    8.07   31.14     23.07  -65.0
ss, res and cap high  0     -40      1.80    9.68   33.01     23.33  -58.3
ss, res and cap high  0     -40      1.98    11.20  34.50     23.30  -59.0
ss, res and cap high  0     27       1.62    8.74   33.08     24.35  -65.1
ss, res and cap high  0     27       1.80    10.05  34.55     24.50  -63.1
ss, res and cap high  0     27       1.98    11.33  35.84     24.51  -62.0
ss, res and cap high  0     125      1.62    8.73   34.90     26.17  -56.7
ss, res and cap high  0     125      1.80    9.79   35.99     26.19  -58.3
ss, res and cap high  0     125      1.98    10.86  36.98     26.12  -60.5
ss, res and cap high  1     -40      1.62    6.36   27.04     20.68  -65.8
ss, res and cap high  1     -40      1.80    7.92   28.82     20.90  -65.1
ss, res and cap high  1     -40      1.98    9.42   30.31     20.89  -64.8
ss, res and cap high  1     27       1.62    7.11   28.88     21.77  -84.2
ss, res and cap high  1     27       1.80    8.39   30.30     21.91  -65.7
ss, res and cap high  1     27       1.98    9.64   31.57     21.94  -63.4
ss, res and cap high  1     125      1.62    7.27   30.80     23.53  -55.3
ss, res and cap high  1     125      1.80    8.29   31.87     23.58  -56.6
ss, res and cap high  1     125      1.98    9.32   32.88     23.56  -56.9
ss, res and cap high  2     -40      1.62    5.03   23.74     18.71  -63.6
ss, res and cap high  2     -40      1.80    6.55   25.46     18.91  -76.1
ss, res and cap high  2     -40      1.98    8.02   26.96     18.94  -62.9
ss, res and cap high  2     27       1.62    5.86   25.52     19.65  -74.2
ss, res and cap high  2     27       1.80    7.10   26.90     19.80  -88.5
ss, res and cap high  2     27       1.98    8.32   28.16     19.84  -66.3
ss, res and cap high  2     125      1.62    6.16   27.45     21.29  -51.9
ss, res and cap high  2     125      1.80    7.14   28.52     21.37  -55.6
ss, res and cap high  2     125      1.98    8.14   29.52     21.38  -56.6
ss, res and cap high  3     -40      1.62    3.99   21.02     17.03  -53.5
ss, res and cap high  3     -40      1.80    5.44   22.70     17.25  -67.8
ss, res and cap high  3     -40      1.98    6.89   24.17     17.29  -72.2
ss, res and cap high  3     27       1.62    4.87   22.74     17.87  -57.4
ss, res and cap high  3     27       1.80    6.06   24.10     18.03  -79.1
ss, res and cap high  3     27       1.98    7.26   25.34     18.08  -74.6
ss, res and cap high  3     125      1.62    5.29   24.63     19.34  -52.8
ss, res and cap high  3     125      1.80    6.23   25.69     19.46  -54.8
ss, res and cap high  3     125      1.98    7.20   26.71     19.51  -60.4
ff, res and cap low   0     -40      1.62    11.05  41.19     30.14  -53.4
ff, res and cap low   0     -40      1.80    12.92  43.46     30.53  -52.6
ff, res and cap low   0     -40      1.98    14.66  45.05     30.39  -63.6
ff, res and cap low   0     27       1.62    11.43  42.98     31.55  -65.6
ff, res and cap low   0     27       1.80    12.96  44.67     31.71  -65.8
ff, res and cap low   0     27       1.98    14.43  46.13     31.71  -58.7
ff, res and cap low   0     125      1.62    11.43  44.97     33.54  -64.2
ff, res and cap low   0     125      1.80    12.68  46.23     33.55  -70.2
ff, res and cap low   0     125      1.98    13.92  47.37     33.45  -72.3
ff, res and cap low   1     -40      1.62    8.80   35.98     27.18  -64.6
ff, res and cap low   1     -40      1.80    10.62  38.05     27.44  -57.0
ff, res and cap low   1     -40      1.98    12.33  39.73     27.40  -56.5
ff, res and cap low   1     27       1.62    9.31   37.69     28.37  -70.4
ff, res and cap low   1     27       1.80    10.80  39.33     28.53  -64.9
ff, res and cap low   1     27       1.98    12.24  40.75     28.51  -64.3
ff, res and cap low   1     125      1.62    9.54   39.81     30.27  -59.4
ff, res and cap low   1     125      1.80    10.75  41.06     30.31  -62.1
ff, res and cap low   1     125      1.98    11.95  42.21     30.26  -66.8
ff, res and cap low   2     -40      1.62    7.04   31.72     24.67  -68.1
ff, res and cap low   2     -40      1.80    8.81   33.75     24.94  -77.6
ff, res and cap low   2     -40      1.98    10.50  35.42     24.93  -61.2
ff, res and cap low   2     27       1.62    7.68   33.41     25.73  -66.4
ff, res and cap low   2     27       1.80    9.12   35.00     25.88  -98.6
ff, res and cap low   2     27       1.98    10.53  36.42     25.89  -67.0
ff, res and cap low   2     125      1.62    8.11   35.60     27.49  -55.6
ff, res and cap low   2     125      1.80    9.27   36.84     27.56  -57.8
ff, res and cap low   2     125      1.98    10.44  37.99     27.55  -60.7
ff, res and cap low   3     -40      1.62    5.65   28.19     22.54  -56.0
ff, res and cap low   3     -40      1.80    7.35   30.16     22.80  -70.5
ff, res and cap low   3     -40      1.98    9.01   31.80     22.79  -77.1
ff, res and cap low   3     27       1.62    6.38   29.86     23.49  -58.6
ff, res and cap low   3     27       1.80    7.77   31.42     23.65  -75.9
ff, res and cap low   3     27       1.98    9.15   32.82     23.67  -83.8
ff, res and cap low   3     125      1.62    6.98   32.06     25.08  -52.5
ff, res and cap low   3     125      1.80    8.10   33.29     25.19  -57.4
ff, res and cap low   3     125      1.98    9.23   34.44     25.21  -58.7
====================  ====  =======  ======  =====  ========  =====  =====

5. Source
---------

The table was made by ``scripts/drift.py`` at commit 8009b4a, which ran:

* ``signoff sim signoff/dunlin.toml drift --corner typical -j 6 --at temp=-40,27,125 --at vdd=1.62,1.8,1.98``
* ``signoff sim signoff/dunlin.toml drift --corner slow_cold -j 6 --at temp=-40,27,125 --at vdd=1.62,1.8,1.98``
* ``signoff sim signoff/dunlin.toml drift --corner fast_hot -j 6 --at temp=-40,27,125 --at vdd=1.62,1.8,1.98``
