* ----------------------------------------------------------------------------
* dunlin_bias.spice  one half's bias current into vt
* ----------------------------------------------------------------------------

.subckt dunlin_bias vt vs p vdd vss

* The current into vt is 2.25 times the current of the shared reference's
* diode, mirrored from p, plus 0.83 times the current of a follower of vs
* across Rf. The core ties vs to vt. The follower cancels most of the
* 1.5/u to 1.64/u that the network puts on vt, so the ring is tuned in
* current mode.

* At 0 V in the ring carries the bias current less the network's, so a bias
* error reaches f(0) about six times larger. The reference's error is common
* to both halves. What each half adds is the threshold mismatch of its two
* mirrors, sized to about 0.55% of the bias current at 1 sigma from the kit's
* 11 mV um and gm/Id of about 8 /V:
*   follower mirror, 192 into 160 um2, 1.18 mV on 12.3 uA   0.12 uA
*   output devices, 216 um2, 0.75 mV on 17.0 uA             0.10 uA
*   follower, 96 um2 at 5.5 mV um, into Rf                  0.02 uA
* which is 0.16 uA of 28.8 uA. Forty mismatch draws of two halves on one
* reference, vt held at its 0 V level, gave a difference of 0.65% at 1 sigma
* at typical, 0.54% at fast_hot and 0.83% at slow_cold (0.46%, 0.38% and
* 0.59% a half). At slow_cold the mirrors' gm/Id rises to 10 /V.

* The layout draws the follower mirror as 4 um fingers (twelve of xmp7, ten
* of xmi) and xmn6 as six 8 um fingers, which LVS merges in parallel, and
* xmo0..5 as one finger each.

* reference output into vt
xmo0  vt   p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9    l=4 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ 0.375 of xmp3, sets f(0); L = 4 um for area at Vsd(sat) 0.2 V
xmo1  vt   p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9    l=4 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ as xmo0
xmo2  vt   p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9    l=4 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ as xmo0
xmo3  vt   p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9    l=4 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ as xmo0
xmo4  vt   p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9    l=4 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ as xmo0
xmo5  vt   p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9    l=4 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ as xmo0

* follower of vs across Rf, mirrored back into vt
xmn6a q    vs   f   vss sky130_fd_pr__nfet_01v8_lvt w=24   l=2 ad=6.96  as=6.96  pd=48.58 ps=48.58 $ density of the former 4/1 at six times the current
xmn6b q    vs   f   vss sky130_fd_pr__nfet_01v8_lvt w=24   l=2 ad=6.96  as=6.96  pd=48.58 ps=48.58 $ as xmn6a
xrf0  f    vss  vss sky130_fd_pr__res_high_po w=1 l=190 $ Rf = u/2, so the mirror can sit near unity
xrf1  f    vss  vss sky130_fd_pr__res_high_po w=1 l=190 $ as xrf0
xmp7a q    q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12   l=4 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ area for matching, q's time constant about 14 ns
xmp7b q    q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12   l=4 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ as xmp7a
xmp7c q    q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12   l=4 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ as xmp7a
xmp7d q    q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12   l=4 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ as xmp7a
xmi0  vt   q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=4 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 10/12 of xmp7, sets the cancelled share
xmi1  vt   q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=4 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ as xmi0
xmi2  vt   q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=4 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ as xmi0
xmi3  vt   q    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=4 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ as xmi0

.ends dunlin_bias
