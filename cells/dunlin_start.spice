* ----------------------------------------------------------------------------
* dunlin_start.spice  start leak on the ring's first stage
* ----------------------------------------------------------------------------

.subckt dunlin_start o vt vss

* At slow_cold vt stays under the sum of the two thresholds, so a ring held at
* its o_k = ob_k midpoint barely conducts and grows out of it over several
* microseconds. A leak of about 0.1 uA from o0 to vss pulls o0 off the
* midpoint and breaks the o = ob symmetry. It is a cell of its own, so the
* benches can meter its current against the ring's.
xkl0   o   vt  kl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ eight in series, 64 um long
xkl1   kl1 vt  kl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkl2   kl2 vt  kl3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkl3   kl3 vt  kl4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkl4   kl4 vt  kl5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkl5   kl5 vt  kl6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkl6   kl6 vt  kl7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkl7   kl7 vt  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dunlin_start
