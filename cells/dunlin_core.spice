* ----------------------------------------------------------------------------
* dunlin_core.spice  analog core of one half, tuning to ring
* ----------------------------------------------------------------------------

.subckt dunlin_core vin vt vring leak o0 o1 o2 o3 o4 o5 o6 o7 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7
+ range_l trim1 trim0 p vdd vss

* dunlin_half ties vring to vt and leak to o0. Benches keep them apart to
* meter the ring's supply current and the start leak, or to hold vt.

* tuning network and its bias current
x_tune  vin vt range_l trim1 trim0 vdd vss dunlin_tune
x_bias  vt vt p vdd vss dunlin_bias

* ring and its start leak
x_ring  vring vss o0 o1 o2 o3 o4 o5 o6 o7 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 dunlin_ring
x_start leak vt vss dunlin_start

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

.ends dunlin_core
