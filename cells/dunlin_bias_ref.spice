* ----------------------------------------------------------------------------
* dunlin_bias_ref.spice  shared Vgs/R bias reference of both halves
* ----------------------------------------------------------------------------

.subckt dunlin_bias_ref p y y_gate vdd vss

* One reference serves both halves, so its error is common to them and
* cancels in the difference count. Its gate line p feeds the output devices
* of each half's dunlin_bias. Rs uses the network's unit, so the current
* follows the network's over the resistor corners.

* The parent ties y_gate to y. The two are separate ports only so that a
* testbench can break the reference loop at the follower's gate.

* reference, Vgs of xmn1 across Rs
xrs0  x    vss    vss  sky130_fd_pr__res_high_po w=1 l=190 $ one unit, 6.6 uA, three times the current that slews p at start-up
xmn1  y    x      vss  vss sky130_fd_pr__nfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ deep in weak inversion, for a steep Vgs drift, W scaled with the current
xmn2  p    y_gate x    vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ follower, lvt for headroom at 1.62 V
xmp3  p    p      vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96  as=6.96  pd=48.58 ps=48.58 $ L of the output devices, Vsd(sat) 0.2 V
xmp4  y    p      vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96  as=6.96  pd=48.58 ps=48.58 $ as xmp3
xcy   y    vss    sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, dominant pole, scaled with gm of xmn1
xrp   p    vss    vss  sky130_fd_pr__res_high_po w=0.35 l=1280 $ about 1.3 Mohm, 0.9 uA at typical, sets the supply slope

* xrp adds (vdd - Vsg(xmp3))/Rp to the diode, so the bias rises with supply
* and temperature as it did with the former short-channel mirrors. Without
* it the long-channel outputs lost that rise, and at fast_hot the ring's
* current at 0 V fell from 4.0 uA to 2.7 uA and HD3 from -64.9 dBc to
* -53.4 dBc. Both halves share the term, so it costs no matching.

* xrp is drawn as eight 160 um segments in series, which LVS merges into
* this one device. Their extra heads put the extracted Rp 0.5% above it.

* y is the loop's one high-impedance node, and xcy on it sets the dominant
* pole. Without it the loop crossed unity at 113 MHz, past the poles at p
* and x, with 16 degrees, and a current step on y rang for 40 ns. The gate
* line carries about 3 pF, which costs little margin, because xmn1 closes
* the loop around x and the path through p carries a tenth of its gain.

* start-up, on only while y is low
xms1a sa   vss  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ four in series, about 0.1 uA
xms1b sb   vss  sa  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xms1a
xms1c sc   vss  sb  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xms1a
xms1d s    vss  sc  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xms1a
xms2  s    y    vss vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ y is 0.85 V or more once running
xms3  p    s    vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, under 30 uA, so p stays above x

* The start-up pull-down on p is weak enough that xmp3 holds p well above
* ground. A strong one held p near 0 V, where xmn2 had no drain voltage and
* the reference could not leave the start-up state.

.ends dunlin_bias_ref
