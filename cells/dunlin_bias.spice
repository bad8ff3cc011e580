* ----------------------------------------------------------------------------
* dunlin_bias.spice  supply-independent bias current into vt
* ----------------------------------------------------------------------------

.subckt dunlin_bias vt vdd vss

* The current into vt is 7.2 Vgs(xmn1)/Rs from the reference, plus 5.5
* times the current of a follower from vt across Rf. The follower cancels
* most of the 1.5/u to 1.64/u that the network puts on vt, so the ring is
* tuned in current mode and the shunt no longer bends f against vin at its
* low end. Rs and Rf use the network's unit, so every current here follows
* the network's over the resistor corners.

* reference, Vgs of xmn1 across Rs
xrs0  x    rs1  vss sky130_fd_pr__res_high_po w=1 l=190
xrs1  rs1  rs2  vss sky130_fd_pr__res_high_po w=1 l=190
xrs2  rs2  vss  vss sky130_fd_pr__res_high_po w=1 l=190
xmn1  y    x    vss vss sky130_fd_pr__nfet_01v8_lvt w=32   l=1    ad=9.28  as=9.28  pd=64.6 ps=64.6 $ deep in weak inversion, for a steep Vgs drift
xmn2  p    y    x   vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ follower, lvt for headroom at 1.62 V
xmp3  p    p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6 $ L = 2 um, about 3% rise from 1.62 V to 1.98 V
xmp4  y    p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6
xcy   y    vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* y is the loop's one high-impedance node, and xcy on it sets the dominant
* pole, for a crossing near 10 MHz and 75 degrees of phase margin. Without
* it the loop crossed unity at 113 MHz, past the poles at p and x, with 16
* degrees, and a current step on y rang for 40 ns.

* start-up, on only while y is low
xms1a sa   vss  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ four in series, about 0.1 uA
xms1b sb   vss  sa  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
xms1c sc   vss  sb  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
xms1d s    vss  sc  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
xms2  s    y    vss vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ y is 0.85 V or more once running
xms3  p    s    vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, under 30 uA, so p stays above x

* The start-up pull-down on p is weak enough that xmp3 holds p well above
* ground. A strong one held p near 0 V, where xmn2 had no drain voltage and
* the reference could not leave the start-up state.

* reference output into vt
xmo0  vt   p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6  l=2    ad=2.784 as=2.784 pd=19.8 ps=19.8 $ 1.2 of xmp3, sets f(0) and the standing ring current at 1.62 V
xmo1  vt   p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6  l=2    ad=2.784 as=2.784 pd=19.8 ps=19.8
xmo2  vt   p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6  l=2    ad=2.784 as=2.784 pd=19.8 ps=19.8
xmo3  vt   p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6  l=2    ad=2.784 as=2.784 pd=19.8 ps=19.8
xmo4  vt   p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6  l=2    ad=2.784 as=2.784 pd=19.8 ps=19.8
xmo5  vt   p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6  l=2    ad=2.784 as=2.784 pd=19.8 ps=19.8

* follower of vt across Rf, mirrored back into vt
xmn6  q    vt   f   vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
xrf0  f    rf1  vss sky130_fd_pr__res_high_po w=1 l=190
xrf1  rf1  rf2  vss sky130_fd_pr__res_high_po w=1 l=190
xrf2  rf2  vss  vss sky130_fd_pr__res_high_po w=1 l=190
xmp7  q    q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ short, so q follows vt within about 20 ns at start-up
xmi0  vt   q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4  l=1    ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 1.1 of xmp7, sets the cancelled share
xmi1  vt   q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4  l=1    ad=1.276 as=1.276 pd=9.38 ps=9.38
xmi2  vt   q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4  l=1    ad=1.276 as=1.276 pd=9.38 ps=9.38
xmi3  vt   q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4  l=1    ad=1.276 as=1.276 pd=9.38 ps=9.38
xmi4  vt   q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4  l=1    ad=1.276 as=1.276 pd=9.38 ps=9.38

.ends dunlin_bias
