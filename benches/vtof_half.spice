* ----------------------------------------------------------------------------
* vtof_half.spice  reduced V-to-f deck of one half
* ----------------------------------------------------------------------------

* The flip-flops and XOR of each FDC cell sit behind the SR hold and do not
* load the ring, so they are left out to keep the trim search short. Their
* clock pins stay on the branch as capacitors.
.subckt vtof_half vin clk range_l trim1 trim0 p vdd vss

* analog core, with the ring's supply current and the start leak metered
vring   vt vt_ring 0
vleak   o0 o0_leak 0
x_core  vin vt vt_ring o0_leak o0 o1 o2 o3 o4 o5 o6 o7 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7
+       range_l trim1 trim0 p vdd vss dunlin_core

x_loads o0 o1 o2 o3 o4 o5 o6 o7 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 clk vdd vss vtof_loads

.ends vtof_half


* Ring loads: the clock tree, latches and wires. The noise deck holds the
* ring nodes and instantiates these loads on its own.
.subckt vtof_loads o0 o1 o2 o3 o4 o5 o6 o7 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 clk vdd vss

* clock tree, so the latches see the converter's own clock edge
x_tree  clk clk_latch clk_other vdd vss dunlin_clktree
c_fdc   clk_latch vss 41f   $ eight cells' flip-flop clock pins (1.79 fF each) and 1.5 fF wire
c_other clk_other vss 66f   $ the other branch's eight FDC clock pins, 8.3 fF each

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

.ends vtof_loads


* The other half's output devices on the shared gate line p, for decks that
* simulate one half. Their drains are held at 1.0 V, near vt, so that they
* load p as they do on the chip.
.subckt vtof_other p vdd vss
vhold   held vss 1.0
x_bias  held held p vdd vss dunlin_bias
.ends vtof_other
