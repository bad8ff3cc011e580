Drift of the V-to-f curve
=========================

1. Design
---------

The trim code is chosen once per process corner at 27 C and 1.80 V, then held
over supply and temperature. The search keeps the codes whose f(1.8 V) is at
most 40.5 MHz and whose span is at least 27.5 MHz at 27 C and 1.80 V, and
picks the one with the lowest HD3. This sheet gives the measured drift that
sets that window and shows that the chosen code holds the rows.

2. Drift and window
-------------------

On the fast process, f(1.8 V) rises by at most 3.96 MHz from 27 C and
1.80 V to any temperature and supply. A 27 C limit of 40.5 MHz therefore
keeps f(1.8 V) at or below 44.46 MHz, under the 45 MHz row,
and leaves room for the levels up to 1.98 V that the vtof bench adds.
On the slow process the span falls by at most 1.55 MHz, so a 27 C
span of at least 27.5 MHz keeps the span at or above 25.95 MHz, over the
20 MHz row.

3. Chosen codes
---------------

The following table gives, for the code that the search picks on each process,
the worst figure over the nine temperature and supply points.

=========  ====  =====================  ==============  ===============
Corner     Code  Highest f(1.8 V), MHz  Worst HD3, dBc  Least span, MHz
=========  ====  =====================  ==============  ===============
typical    1     40.52                  -53.4           28.61
slow_cold  0     41.07                  -54.2           28.21
fast_hot   2     41.73                  -50.1           30.09
=========  ====  =====================  ==============  ===============

On fast_hot, HD3 reaches -50.1 dBc, over the -52 dBc row.

4. Table
--------

The table lists every code at every point, from the reduced deck at five
cosine-spaced levels over 0 V to 1.8 V, range H. Frequencies are in MHz and
HD3 in dBc. Process is that of the corner, with its resistor and capacitor
corner.

====================  ====  =======  ======  =====  ========  =====  =====
Process               Code  Temp, C  Vdd, V  f(0)   f(1.8 V)  Span   HD3
====================  ====  =======  ======  =====  ========  =====  =====
tt                    0     -40      1.62    6.85   38.76     31.91  -64.4
tt                    0     -40      1.80    8.79   40.97     32.18  -58.0
tt                    0     -40      1.98    10.65  42.80     32.15  -59.1
tt                    0     27       1.62    7.73   41.06     33.33  -67.8
tt                    0     27       1.80    9.33   42.83     33.50  -57.7
tt                    0     27       1.98    10.89  44.32     33.43  -62.4
tt                    0     125      1.62    8.03   43.48     35.45  -58.1
tt                    0     125      1.80    9.30   44.77     35.47  -60.6
tt                    0     125      1.98    10.59  45.96     35.38  -60.3
tt                    1     -40      1.62    4.59   33.20     28.61  -56.3
tt                    1     -40      1.80    6.43   35.33     28.90  -59.0
tt                    1     -40      1.98    8.24   37.20     28.96  -59.7
tt                    1     27       1.62    5.61   35.47     29.86  -65.8
tt                    1     27       1.80    7.12   37.15     30.03  -65.9
tt                    1     27       1.98    8.64   38.66     30.03  -65.2
tt                    1     125      1.62    6.18   38.01     31.83  -53.4
tt                    1     125      1.80    7.38   39.29     31.91  -56.0
tt                    1     125      1.98    8.60   40.52     31.91  -58.6
tt                    2     -40      1.62    2.92   28.75     25.83  -47.9
tt                    2     -40      1.80    4.63   30.84     26.21  -60.1
tt                    2     -40      1.98    6.37   32.63     26.26  -74.7
tt                    2     27       1.62    4.04   30.99     26.95  -52.2
tt                    2     27       1.80    5.45   32.64     27.19  -62.1
tt                    2     27       1.98    6.90   34.13     27.23  -78.3
tt                    2     125      1.62    4.82   33.55     28.73  -48.3
tt                    2     125      1.80    5.94   34.83     28.89  -51.2
tt                    2     125      1.98    7.10   36.05     28.95  -54.8
tt                    3     -40      1.62    1.70   25.04     23.34  -42.7
tt                    3     -40      1.80    3.23   27.06     23.83  -49.2
tt                    3     -40      1.98    4.89   28.85     23.96  -56.2
tt                    3     27       1.62    2.86   27.23     24.37  -44.9
tt                    3     27       1.80    4.15   28.85     24.70  -51.9
tt                    3     27       1.98    5.53   30.34     24.81  -56.7
tt                    3     125      1.62    3.80   29.80     26.00  -45.4
tt                    3     125      1.80    4.83   31.06     26.23  -47.9
tt                    3     125      1.98    5.92   32.31     26.39  -52.8
ss, res and cap high  0     -40      1.62    5.68   33.90     28.21  -86.7
ss, res and cap high  0     -40      1.80    7.49   35.99     28.50  -61.4
ss, res and cap high  0     -40      1.98    9.24   37.71     28.47  -67.0
ss, res and cap high  0     27       1.62    6.70   36.30     29.61  -62.3
ss, res and cap high  0     27       1.80    8.18   37.94     29.76  -62.9
ss, res and cap high  0     27       1.98    9.64   39.41     29.76  -68.0
ss, res and cap high  0     125      1.62    7.08   38.72     31.64  -54.2
ss, res and cap high  0     125      1.80    8.26   39.94     31.68  -55.2
ss, res and cap high  0     125      1.98    9.46   41.07     31.61  -59.1
ss, res and cap high  1     -40      1.62    3.71   28.92     25.21  -52.1
ss, res and cap high  1     -40      1.80    5.41   30.94     25.53  -69.3
ss, res and cap high  1     -40      1.98    7.11   32.67     25.56  -74.9
ss, res and cap high  1     27       1.62    4.82   31.25     26.42  -57.2
ss, res and cap high  1     27       1.80    6.23   32.86     26.63  -83.8
ss, res and cap high  1     27       1.98    7.64   34.30     26.66  -66.3
ss, res and cap high  1     125      1.62    5.43   33.79     28.36  -50.1
ss, res and cap high  1     125      1.80    6.54   35.01     28.46  -51.4
ss, res and cap high  1     125      1.98    7.68   36.15     28.47  -53.6
ss, res and cap high  2     -40      1.62    2.28   24.96     22.68  -46.8
ss, res and cap high  2     -40      1.80    3.83   26.89     23.05  -54.9
ss, res and cap high  2     -40      1.98    5.46   28.59     23.14  -64.9
ss, res and cap high  2     27       1.62    3.45   27.23     23.78  -51.2
ss, res and cap high  2     27       1.80    4.75   28.78     24.02  -58.2
ss, res and cap high  2     27       1.98    6.10   30.22     24.11  -77.5
ss, res and cap high  2     125      1.62    4.23   29.77     25.54  -47.8
ss, res and cap high  2     125      1.80    5.26   30.98     25.72  -50.5
ss, res and cap high  2     125      1.98    6.34   32.14     25.80  -53.5
ss, res and cap high  3     -40      1.62    1.25   21.64     20.39  -40.3
ss, res and cap high  3     -40      1.80    2.62   23.55     20.93  -48.8
ss, res and cap high  3     -40      1.98    4.15   25.25     21.09  -57.2
ss, res and cap high  3     27       1.62    2.43   23.88     21.45  -43.7
ss, res and cap high  3     27       1.80    3.61   25.41     21.80  -51.4
ss, res and cap high  3     27       1.98    4.89   26.82     21.93  -56.6
ss, res and cap high  3     125      1.62    3.33   26.39     23.06  -45.0
ss, res and cap high  3     125      1.80    4.28   27.60     23.33  -48.0
ss, res and cap high  3     125      1.98    5.29   28.76     23.47  -49.7
ff, res and cap low   0     -40      1.62    8.32   45.25     36.93  -66.6
ff, res and cap low   0     -40      1.80    10.44  47.70     37.26  -60.7
ff, res and cap low   0     -40      1.98    12.45  49.66     37.21  -57.7
ff, res and cap low   0     27       1.62    9.10   47.58     38.47  -60.0
ff, res and cap low   0     27       1.80    10.84  49.52     38.68  -52.8
ff, res and cap low   0     27       1.98    12.54  51.07     38.54  -54.8
ff, res and cap low   0     125      1.62    9.66   50.21     40.55  -62.0
ff, res and cap low   0     125      1.80    11.06  51.63     40.57  -81.4
ff, res and cap low   0     125      1.98    12.47  52.91     40.43  -75.6
ff, res and cap low   1     -40      1.62    5.67   38.93     33.25  -63.4
ff, res and cap low   1     -40      1.80    7.69   41.29     33.59  -63.2
ff, res and cap low   1     -40      1.98    9.65   43.15     33.50  -69.4
ff, res and cap low   1     27       1.62    6.63   41.19     34.57  -74.9
ff, res and cap low   1     27       1.80    8.28   43.02     34.73  -64.3
ff, res and cap low   1     27       1.98    9.93   44.64     34.71  -65.7
ff, res and cap low   1     125      1.62    7.51   44.06     36.55  -55.0
ff, res and cap low   1     125      1.80    8.84   45.46     36.62  -60.5
ff, res and cap low   1     125      1.98    10.19  46.75     36.56  -59.2
ff, res and cap low   2     -40      1.62    3.70   33.80     30.09  -50.4
ff, res and cap low   2     -40      1.80    5.58   36.07     30.48  -60.3
ff, res and cap low   2     -40      1.98    7.48   38.01     30.53  -66.0
ff, res and cap low   2     27       1.62    4.79   36.06     31.27  -53.0
ff, res and cap low   2     27       1.80    6.34   37.87     31.53  -62.4
ff, res and cap low   2     27       1.98    7.92   39.47     31.55  -85.3
ff, res and cap low   2     125      1.62    5.93   39.02     33.09  -50.1
ff, res and cap low   2     125      1.80    7.17   40.41     33.24  -54.3
ff, res and cap low   2     125      1.98    8.45   41.73     33.27  -53.8
ff, res and cap low   3     -40      1.62    2.24   29.54     27.30  -44.2
ff, res and cap low   3     -40      1.80    3.95   31.72     27.77  -50.6
ff, res and cap low   3     -40      1.98    5.75   33.64     27.89  -61.5
ff, res and cap low   3     27       1.62    3.41   31.78     28.37  -46.4
ff, res and cap low   3     27       1.80    4.84   33.53     28.69  -50.1
ff, res and cap low   3     27       1.98    6.33   35.13     28.80  -61.2
ff, res and cap low   3     125      1.62    4.72   34.79     30.07  -45.8
ff, res and cap low   3     125      1.80    5.87   36.17     30.29  -50.4
ff, res and cap low   3     125      1.98    7.09   37.49     30.39  -52.2
====================  ====  =======  ======  =====  ========  =====  =====

5. Source
---------

The table was made by ``scripts/drift.py``, which ran:

* ``signoff sim signoff/dunlin.toml drift --corner typical -j 2 --at temp=-40,27,125 --at vdd=1.62,1.8,1.98``
* ``signoff sim signoff/dunlin.toml drift --corner slow_cold -j 2 --at temp=-40,27,125 --at vdd=1.62,1.8,1.98``
* ``signoff sim signoff/dunlin.toml drift --corner fast_hot -j 2 --at temp=-40,27,125 --at vdd=1.62,1.8,1.98``
