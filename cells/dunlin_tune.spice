* ----------------------------------------------------------------------------
* dunlin_tune.spice  input network, range legs and R2 trim
* ----------------------------------------------------------------------------

.subckt dunlin_tune vin vt range_l trim1 trim0 vdd vss

* Every resistor is built from one unit, res_high_po 1 um x 240.5 um, about
* 78.6 kohm (a/2) at typical. The switches sit at grounded ends, so none
* carries the signal and each is below 0.2% of a unit.

* Rx, vin to vt
xrx1  vin  rx    vss sky130_fd_pr__res_high_po w=1 l=240.5
xrx2  rx   vt    vss sky130_fd_pr__res_high_po w=1 l=240.5

* Ry, vin to vt, midpoint grounded in range H
xry1  vin  ry    vss sky130_fd_pr__res_high_po w=1 l=240.5
xry2  ry   vt    vss sky130_fd_pr__res_high_po w=1 l=240.5
xsy   ry   range_h vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 130 ohm

* Rz, vt to vss in range L
xrz1  vt   rz    vss sky130_fd_pr__res_high_po w=1 l=240.5
xrz2  rz   rzs   vss sky130_fd_pr__res_high_po w=1 l=240.5
xsz   rzs  range_l vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsy

* R2 trim, 7 to 4 units as the code rises
xr2a  vt   r2a   vss sky130_fd_pr__res_high_po w=1 l=240.5
xr2b  r2a  r2b   vss sky130_fd_pr__res_high_po w=1 l=240.5
xr2c  r2b  r2c   vss sky130_fd_pr__res_high_po w=1 l=240.5
xr2d  r2c  t0    vss sky130_fd_pr__res_high_po w=1 l=240.5
xr2e  t0   t1    vss sky130_fd_pr__res_high_po w=1 l=240.5
xr2f  t1   r2f   vss sky130_fd_pr__res_high_po w=1 l=240.5
xr2g  r2f  vss   vss sky130_fd_pr__res_high_po w=1 l=240.5
xst0  t0   trim0 t1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source below 0.4 V, so on at slow_cold
xst1  t1   trim1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* range H select
xrhp  range_h range_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrhn  range_h range_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vt filter, 0.29 pF, with the ring and bias about 0.5 pF on vt
xcvt  vt   vss   sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends dunlin_tune
