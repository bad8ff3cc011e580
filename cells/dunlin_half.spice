* ----------------------------------------------------------------------------
* dunlin_half.spice  one converter half, tuning to FDC marks
* ----------------------------------------------------------------------------

.subckt dunlin_half vin clk range_l trim1 trim0 p q0 q1 q2 q3 q4 q5 q6 q7 vdd_core vdd_fdc vss

* analog core
x_core  vin vt vt o0 o0 o1 o2 o3 o4 o5 o6 o7 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7
+       range_l trim1 trim0 p vdd_core vss dunlin_core

* one FDC cell per stage
x_fdc0  o0 ob0 clk q0 vdd_fdc vss dunlin_fdc
x_fdc1  o1 ob1 clk q1 vdd_fdc vss dunlin_fdc
x_fdc2  o2 ob2 clk q2 vdd_fdc vss dunlin_fdc
x_fdc3  o3 ob3 clk q3 vdd_fdc vss dunlin_fdc
x_fdc4  o4 ob4 clk q4 vdd_fdc vss dunlin_fdc
x_fdc5  o5 ob5 clk q5 vdd_fdc vss dunlin_fdc
x_fdc6  o6 ob6 clk q6 vdd_fdc vss dunlin_fdc
x_fdc7  o7 ob7 clk q7 vdd_fdc vss dunlin_fdc

.ends dunlin_half
