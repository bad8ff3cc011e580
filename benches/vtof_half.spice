* ----------------------------------------------------------------------------
* vtof_half.spice  reduced V-to-f deck of one half
* ----------------------------------------------------------------------------

* The flip-flops and XOR of each FDC cell sit behind the SR hold and do not
* load the ring, so they are left out to keep the trim search short.
.subckt vtof_half vin clk range_l trim1 trim0 vdd vss

* tuning network and its bias current
x_tune  vin vt range_l trim1 trim0 vdd vss dunlin_tune
x_bias  vt vdd vss dunlin_bias

* ring, its supply current read by a 0 V ammeter
vring   vt vt_ring 0
x_ring  vt_ring vss o0 o1 o2 o3 o4 o5 o6 o7 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 dunlin_ring

* start leak, its current read by a 0 V ammeter
vleak   o0 o0_leak 0
x_start o0_leak vt vss dunlin_start

x_loads o0 o1 o2 o3 o4 o5 o6 o7 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 clk vdd vss vtof_loads

.ends vtof_half


* Ring loads: latches, clock branch and wires. The noise deck holds the ring
* nodes and instantiates these loads on its own.
.subckt vtof_loads o0 o1 o2 o3 o4 o5 o6 o7 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 clk vdd vss

* clock branch of one half
x_clk   clk vss vss vdd vdd clk_latch sky130_fd_sc_hd__clkbuf_4
cw_clk  clk_latch vss 30f   $ branch along eight latches

* sampling latches with their SR holds
x_lat0  o0 ob0 clk_latch held0 vdd vss dunlin_latch
x_lat1  o1 ob1 clk_latch held1 vdd vss dunlin_latch
x_lat2  o2 ob2 clk_latch held2 vdd vss dunlin_latch
x_lat3  o3 ob3 clk_latch held3 vdd vss dunlin_latch
x_lat4  o4 ob4 clk_latch held4 vdd vss dunlin_latch
x_lat5  o5 ob5 clk_latch held5 vdd vss dunlin_latch
x_lat6  o6 ob6 clk_latch held6 vdd vss dunlin_latch
x_lat7  o7 ob7 clk_latch held7 vdd vss dunlin_latch

* first flip-flop's D pin, with its wire
c_held0 held0 vss 2f
c_held1 held1 vss 2f
c_held2 held2 vss 2f
c_held3 held3 vss 2f
c_held4 held4 vss 2f
c_held5 held5 vss 2f
c_held6 held6 vss 2f
c_held7 held7 vss 2f

* estimated runs from the ring to the latch inputs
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

.ends vtof_loads
