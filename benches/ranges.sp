ranges testbench, full-scale ratio of range H to range L
* ----------------------------------------------------------------------------
* ranges.sp  both ranges at 0% and 100% of full scale, every trim code
* ----------------------------------------------------------------------------

.include vtof_half.spice

* Each code runs range H at 0 V and 1.8 V, then range L at 0.9 V and 0 V.
* A 0 V segment is 920 ns, 120 ns to settle and two periods at 2.5 MHz, the
* lowest f(0) of any code at slow_cold. A full-scale segment is 200 ns.

* supply
vdd     vdd          0  {vdd}

* input
vin     in_source    0  pwl(0n 0 1050n 0 1051n 1.8 1250n 1.8 1251n 0.9 1450n 0.9 1451n 0
+                           3290n 0 3291n 1.8 3490n 1.8 3491n 0.9 3690n 0.9 3691n 0
+                           5530n 0 5531n 1.8 5730n 1.8 5731n 0.9 5930n 0.9 5931n 0
+                           7770n 0 7771n 1.8 7970n 1.8 7971n 0.9 8170n 0.9 8171n 0)
rin     in_source    in 200

* clock
vclk    clk_source   0  pulse(0 {vdd} 2n 150p 150p 4.85n 10n)
rclk    clk_source   clk 50

* static pins
vrange  range_source 0  pwl(0n 0 1250n 0 1251n {vdd} 2370n {vdd} 2371n 0 3490n 0 3491n {vdd}
+                           4610n {vdd} 4611n 0 5730n 0 5731n {vdd} 6850n {vdd} 6851n 0
+                           7970n 0 7971n {vdd})
rrange  range_source range_l 1k
vtrim1  trim1_source 0  pwl(0n 0 4610n 0 4611n {vdd})
rtrim1  trim1_source trim1 1k
vtrim0  trim0_source 0  pwl(0n 0 2370n 0 2371n {vdd} 4610n {vdd} 4611n 0 6850n 0 6851n {vdd})
rtrim0  trim0_source trim0 1k

xh      in clk range_l trim1 trim0 vdd 0 vtof_half

* ring started running, away from its latched states
.ic v(xh.o0)=1.0 v(xh.ob0)=0 v(xh.o1)=0 v(xh.ob1)=1.0 v(xh.o2)=1.0 v(xh.ob2)=0
+   v(xh.o3)=0 v(xh.ob3)=1.0 v(xh.o4)=1.0 v(xh.ob4)=0 v(xh.o5)=0 v(xh.ob5)=1.0
+   v(xh.o6)=1.0 v(xh.ob6)=0 v(xh.o7)=0 v(xh.ob7)=1.0

.control
set num_threads=1
set filetype=binary
save v(xh.o0) v(xh.ob0) v(in_source) v(range_source) v(trim1_source) v(trim0_source)
tran 0.2n 9090n
write ranges.raw
.endc

.end
