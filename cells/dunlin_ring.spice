* ----------------------------------------------------------------------------
* dunlin_ring.spice  eight-stage pseudo-differential ring
* ----------------------------------------------------------------------------

.subckt dunlin_ring vt vss o0 o1 o2 o3 o4 o5 o6 o7 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7

* The pull-ups run near their threshold, so vt sits between 0.75 V and 1.3 V
* over the corners and the ring is tuned mostly by the current into vt.
* L = 0.5 um on the pull-ups raises vt, which roughly halves the spread of
* frequency per current between slow_cold and fast_hot against minimum length.

* stage 0
xmna0  o1  o0  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ pull-down, long for node load and a weaker pull against the pull-up
xmpa0  o1  o0  vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18  $ pull-up, sets f per uA with the node load
xmnb0  ob1 ob0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpb0  ob1 ob0 vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xcna0  o0  ob0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ cross pair, equal to the main pull-down
xcpa0  o0  ob0 vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9   $ cross pair, 0.37 of the main pull-up
xcnb0  ob0 o0  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpb0  ob0 o0  vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9

* stage 1
xmna1  o2  o1  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpa1  o2  o1  vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xmnb1  ob2 ob1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpb1  ob2 ob1 vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xcna1  o1  ob1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpa1  o1  ob1 vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9
xcnb1  ob1 o1  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpb1  ob1 o1  vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9

* stage 2
xmna2  o3  o2  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpa2  o3  o2  vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xmnb2  ob3 ob2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpb2  ob3 ob2 vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xcna2  o2  ob2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpa2  o2  ob2 vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9
xcnb2  ob2 o2  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpb2  ob2 o2  vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9

* stage 3
xmna3  o4  o3  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpa3  o4  o3  vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xmnb3  ob4 ob3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpb3  ob4 ob3 vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xcna3  o3  ob3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpa3  o3  ob3 vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9
xcnb3  ob3 o3  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpb3  ob3 o3  vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9

* stage 4
xmna4  o5  o4  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpa4  o5  o4  vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xmnb4  ob5 ob4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpb4  ob5 ob4 vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xcna4  o4  ob4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpa4  o4  ob4 vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9
xcnb4  ob4 o4  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpb4  ob4 o4  vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9

* stage 5
xmna5  o6  o5  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpa5  o6  o5  vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xmnb5  ob6 ob5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpb5  ob6 ob5 vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xcna5  o5  ob5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpa5  o5  ob5 vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9
xcnb5  ob5 o5  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpb5  ob5 o5  vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9

* stage 6
xmna6  o7  o6  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpa6  o7  o6  vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xmnb6  ob7 ob6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpb6  ob7 ob6 vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xcna6  o6  ob6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpa6  o6  ob6 vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9
xcnb6  ob6 o6  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpb6  ob6 o6  vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9

* stage 7, crossed back to stage 0
xmna7  ob0 o7  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpa7  ob0 o7  vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xmnb7  o0  ob7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpb7  o0  ob7 vt  vt  sky130_fd_pr__pfet_01v8     w=1.8  l=0.5 ad=0.522  as=0.522  pd=4.18  ps=4.18
xcna7  o7  ob7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpa7  o7  ob7 vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9
xcnb7  ob7 o7  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.6 ad=0.145  as=0.145  pd=1.58  ps=1.58
xcpb7  ob7 o7  vt  vt  sky130_fd_pr__pfet_01v8     w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9   ps=1.9

* Stages 1 to 7 repeat the sizes of stage 0. The cross pair must break the
* latched o_k = ob_k states and still let a stage flip at slow_cold. At 0 V
* input there, the ring latches without it and stops with it five times
* stronger.

.ends dunlin_ring
