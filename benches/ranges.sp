ranges testbench, full-scale ratio of range H to range L
* ----------------------------------------------------------------------------
* ranges.sp  both ranges at 0% and 100% of full scale, every trim code
* ----------------------------------------------------------------------------

.include ../cells/dunlin_core.spice
.include vtof_half.spice
.include stimulus.spice

* Each code runs range H at 0 V and 1.8 V, then range L at 0.9 V and 0 V.
* The post script takes whole periods of every stage from both edges of
* o_k - ob_k. Those crossings lie 1/16 period apart in an ideal ring and at
* most 0.13 period apart in this one (slow_cold), so a window of 1.15
* periods always holds one. The 0 V window serves 3.0 MHz, 30% under the
* slowest ring measured at slow_cold (4.31 MHz, code 3). A slower ring
* needs a longer window, or the post script finds no whole period and fails.

* A short window does not average out the settling after a step, so the
* 0 V segments settle longer. Range H at 0 V follows the code change and
* read 7.4% low 120 ns after it at slow_cold (code 3), 0.05% low after
* 400 ns. Range L at 0 V follows the step down from 0.9 V and read 0.5%
* high after 120 ns, 0.01% after 300 ns. A full-scale segment is 230 ns,
* 120 ns to settle and 2.2 periods at 20 MHz.

* schedule, settle times as in ranges_post.py
.param zero_settle_h = 500n        $ after the code change
.param zero_settle_l = 300n        $ after the step down from 0.9 V
.param full_settle   = 120n
.param zero_window   = 385n        $ 1.15 periods at 3.0 MHz
.param full_window   = 110n
.param zero_h        = {zero_settle_h + zero_window}
.param zero_l        = {zero_settle_l + zero_window}
.param full          = {full_settle + full_window}

* segment ends
.param t1  = {zero_h}
.param t2  = {t1  + full}
.param t3  = {t2  + full}
.param t4  = {t3  + zero_l}
.param t5  = {t4  + zero_h}
.param t6  = {t5  + full}
.param t7  = {t6  + full}
.param t8  = {t7  + zero_l}
.param t9  = {t8  + zero_h}
.param t10 = {t9  + full}
.param t11 = {t10 + full}
.param t12 = {t11 + zero_l}
.param t13 = {t12 + zero_h}
.param t14 = {t13 + full}
.param t15 = {t14 + full}
.param t16 = {t15 + zero_l}
.csparam stop_time = {t16}

* clock held high, latches tracking, as they load the ring between edges
.param clock_held       = 1
.param supply_from_rest = 0

* input
vinp    inp_source   0  pwl(0 0 {t1} 0 {t1+1n} 1.8 {t2} 1.8 {t2+1n} 0.9 {t3} 0.9 {t3+1n} 0
+                           {t5} 0 {t5+1n} 1.8 {t6} 1.8 {t6+1n} 0.9 {t7} 0.9 {t7+1n} 0
+                           {t9} 0 {t9+1n} 1.8 {t10} 1.8 {t10+1n} 0.9 {t11} 0.9 {t11+1n} 0
+                           {t13} 0 {t13+1n} 1.8 {t14} 1.8 {t14+1n} 0.9 {t15} 0.9 {t15+1n} 0)
vinn    inn_source   0  0

* static pins
vrange  range_source 0  pwl(0 0 {t2} 0 {t2+1n} {vdd} {t4} {vdd} {t4+1n} 0
+                           {t6} 0 {t6+1n} {vdd} {t8} {vdd} {t8+1n} 0
+                           {t10} 0 {t10+1n} {vdd} {t12} {vdd} {t12+1n} 0
+                           {t14} 0 {t14+1n} {vdd})
vtrim1  trim1_source 0  pwl(0 0 {t8} 0 {t8+1n} {vdd})
vtrim0  trim0_source 0  pwl(0 0 {t4} 0 {t4+1n} {vdd} {t8} {vdd} {t8+1n} 0 {t12} 0 {t12+1n} {vdd})

* one half on the shared reference, which the other half's outputs load
xref    p ref_y ref_y vdd 0 dunlin_bias_ref
xh      inp clk range_l trim1 trim0 p vdd 0 vtof_half
xother  p vdd 0 vtof_other

* ring started running, away from its latched states
.ic v(xh.o0)=1.0 v(xh.ob0)=0 v(xh.o1)=0 v(xh.ob1)=1.0 v(xh.o2)=1.0 v(xh.ob2)=0
+   v(xh.o3)=0 v(xh.ob3)=1.0 v(xh.o4)=1.0 v(xh.ob4)=0 v(xh.o5)=0 v(xh.ob5)=1.0
+   v(xh.o6)=1.0 v(xh.ob6)=0 v(xh.o7)=0 v(xh.ob7)=1.0

* The largest step is 0.4 ns, twice that of the other V-to-f runs, because
* the 0 V segments would otherwise double the CPU time.
.control
set num_threads=1
set filetype=binary
save v(xh.o0) v(xh.o1) v(xh.o2) v(xh.o3) v(xh.o4) v(xh.o5) v(xh.o6) v(xh.o7)
save v(xh.ob0) v(xh.ob1) v(xh.ob2) v(xh.ob3) v(xh.ob4) v(xh.ob5) v(xh.ob6) v(xh.ob7)
save v(inp_source) v(range_source) v(trim1_source) v(trim0_source)
save v(inp) v(range_l) v(trim1) v(trim0)
tran 0.4n $&stop_time
write ranges.raw
.endc

.end
