ranges testbench, full-scale ratio of range H to range L
* ----------------------------------------------------------------------------
* ranges.sp  both ranges at 0% and 100% of full scale, every trim code
* ----------------------------------------------------------------------------

.include vtof_half.spice

* Each code runs range H at 0 V and 1.8 V, then range L at 0.9 V and 0 V.
* A 0 V segment is 1820 ns, 120 ns to settle and 2.2 periods at 1.3 MHz,
* the f(0) of code 3 at slow_cold. A full-scale segment is 230 ns.

* supply
vdd     vdd          0  {vdd}

* input
vin     in_source    0  pwl(0n 0 1950n 0 1951n 1.8 2180n 1.8 2181n 0.9 2410n 0.9
+                           2411n 0 6050n 0 6051n 1.8 6280n 1.8 6281n 0.9 6510n 0.9
+                           6511n 0 10150n 0 10151n 1.8 10380n 1.8 10381n 0.9 10610n 0.9
+                           10611n 0 14250n 0 14251n 1.8 14480n 1.8 14481n 0.9 14710n 0.9
+                           14711n 0)
rin     in_source    in 200

* clock held high, latches tracking, as they load the ring between edges
vclk    clk_source   0  {vdd}
rclk    clk_source   clk 50

* static pins
vrange  range_source 0  pwl(0n 0 2180n 0 2181n {vdd} 4230n {vdd} 4231n 0 6280n 0
+                           6281n {vdd} 8330n {vdd} 8331n 0 10380n 0 10381n {vdd} 12430n {vdd}
+                           12431n 0 14480n 0 14481n {vdd})
rrange  range_source range_l 1k
vtrim1  trim1_source 0  pwl(0n 0 8330n 0 8331n {vdd})
rtrim1  trim1_source trim1 1k
vtrim0  trim0_source 0  pwl(0n 0 4230n 0 4231n {vdd} 8330n {vdd} 8331n 0 12430n 0
+                           12431n {vdd})
rtrim0  trim0_source trim0 1k

xh      in clk range_l trim1 trim0 vdd 0 vtof_half

* ring started running, away from its latched states
.ic v(xh.o0)=1.0 v(xh.ob0)=0 v(xh.o1)=0 v(xh.ob1)=1.0 v(xh.o2)=1.0 v(xh.ob2)=0
+   v(xh.o3)=0 v(xh.ob3)=1.0 v(xh.o4)=1.0 v(xh.ob4)=0 v(xh.o5)=0 v(xh.ob5)=1.0
+   v(xh.o6)=1.0 v(xh.ob6)=0 v(xh.o7)=0 v(xh.ob7)=1.0

* The largest step is 0.4 ns, twice that of the other V-to-f runs, because
* the long 0 V segments would otherwise double the CPU time.
.control
set num_threads=1
set filetype=binary
save v(xh.o0) v(xh.ob0) v(in_source) v(range_source) v(trim1_source) v(trim0_source)
tran 0.4n 16530n
write ranges.raw
.endc

.end
