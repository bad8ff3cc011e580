* ----------------------------------------------------------------------------
* dunlin_half.spice  one converter half, tuning to FDC marks
* ----------------------------------------------------------------------------

.subckt dunlin_half vin clk range_l trim1 trim0 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* tuning network and its bias current
x_tune  vin vt range_l trim1 trim0 vdd vss dunlin_tune
x_bias  vt vdd vss dunlin_bias

* ring
x_ring  vt vss o0 o1 o2 o3 o4 o5 o6 o7 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 dunlin_ring
x_start o0 vt vss dunlin_start

* one FDC cell per stage
x_fdc0  o0 ob0 clk q0 vdd vss dunlin_fdc
x_fdc1  o1 ob1 clk q1 vdd vss dunlin_fdc
x_fdc2  o2 ob2 clk q2 vdd vss dunlin_fdc
x_fdc3  o3 ob3 clk q3 vdd vss dunlin_fdc
x_fdc4  o4 ob4 clk q4 vdd vss dunlin_fdc
x_fdc5  o5 ob5 clk q5 vdd vss dunlin_fdc
x_fdc6  o6 ob6 clk q6 vdd vss dunlin_fdc
x_fdc7  o7 ob7 clk q7 vdd vss dunlin_fdc

* estimated runs from the ring to the FDC inputs
cw_o0   o0  vss 2.4f
cw_ob0  ob0 vss 2.4f
cw_o1   o1  vss 2.4f
cw_ob1  ob1 vss 2.4f
cw_o2   o2  vss 2.4f
cw_ob2  ob2 vss 2.4f
cw_o3   o3  vss 2.4f
cw_ob3  ob3 vss 2.4f
cw_o4   o4  vss 2.4f
cw_ob4  ob4 vss 2.4f
cw_o5   o5  vss 2.4f
cw_ob5  ob5 vss 2.4f
cw_o6   o6  vss 2.4f
cw_ob6  ob6 vss 2.4f
cw_o7   o7  vss 2.4f
cw_ob7  ob7 vss 2.4f

.ends dunlin_half
