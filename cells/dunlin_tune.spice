* ----------------------------------------------------------------------------
* dunlin_tune.spice  input network, range legs and R2 trim
* ----------------------------------------------------------------------------

.subckt dunlin_tune vin vt range_l trim1 trim0 vdd vss

* Every resistor is built from one unit u, res_high_po 1 um x 190 um, about
* 62 kohm at typical, so a = 2u. Every switch that conducts sits at a
* grounded end or below 0.4 V, and each is under 0.5% of the part it serves.

* Rx, vin to vt through the tap tx
xrx1  vin  tx    vss sky130_fd_pr__res_high_po w=1 l=190
xrx2  tx   vt    vss sky130_fd_pr__res_high_po w=1 l=190

* Ry, vin to vt through the tap m, m grounded in range H
xry1  vin  m     vss sky130_fd_pr__res_high_po w=1 l=190
xry2  m    vt    vss sky130_fd_pr__res_high_po w=1 l=190
xsy   m    range_h vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 130 ohm, 0.2% of u

* R2 trim at tx, S1 = 2u on trim1 and S0 = 4u on trim0
xs1x1 tx   s1x   vss sky130_fd_pr__res_high_po w=1 l=190
xs1x2 s1x  s1xg  vss sky130_fd_pr__res_high_po w=1 l=190
xt1x  s1xg trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.45 kohm against 2u
xs0x1 tx   s0xa  vss sky130_fd_pr__res_high_po w=1 l=190
xs0x2 s0xa s0xb  vss sky130_fd_pr__res_high_po w=1 l=190
xs0x3 s0xb s0xc  vss sky130_fd_pr__res_high_po w=1 l=190
xs0x4 s0xc s0xg  vss sky130_fd_pr__res_high_po w=1 l=190
xt0x  s0xg trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.45 kohm against 4u

* R2 trim at m, alike, shorted by xsy in range H
xs1m1 m    s1m   vss sky130_fd_pr__res_high_po w=1 l=190
xs1m2 s1m  s1mg  vss sky130_fd_pr__res_high_po w=1 l=190
xt1m  s1mg trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xt1x
xs0m1 m    s0ma  vss sky130_fd_pr__res_high_po w=1 l=190
xs0m2 s0ma s0mb  vss sky130_fd_pr__res_high_po w=1 l=190
xs0m3 s0mb s0mc  vss sky130_fd_pr__res_high_po w=1 l=190
xs0m4 s0mc s0mg  vss sky130_fd_pr__res_high_po w=1 l=190
xt0m  s0mg trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xt0x

* Rz = 2u + u^2/r, vt to vss in range L. A shunt r at the taps lowers each
* leg's input weight to w = r/(u(u + 2r)) and raises its conductance at vt by
* the same amount, so Rz must conduct exactly w for both ranges to keep one
* conductance at vt. seg1 = u/2 is the dual of S1 and seg0 = u/4 that of S0,
* each shorted while its bit is 0.
xrz1  vt   rza   vss sky130_fd_pr__res_high_po w=1 l=190
xrz2  rza  z1    vss sky130_fd_pr__res_high_po w=1 l=190
xz1a  z1   z0    vss sky130_fd_pr__res_high_po w=1 l=190
xz1b  z1   z0    vss sky130_fd_pr__res_high_po w=1 l=190
xtz1  z1   trim1_b z0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 0.4 V, 0.1% of 2u
xz0a  z0   zs    vss sky130_fd_pr__res_high_po w=1 l=190
xz0b  z0   zs    vss sky130_fd_pr__res_high_po w=1 l=190
xz0c  z0   zs    vss sky130_fd_pr__res_high_po w=1 l=190
xz0d  z0   zs    vss sky130_fd_pr__res_high_po w=1 l=190
xtz0  z0   trim0_b zs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtz1
xsz   zs   range_l vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsy

* range H select and inverted trim bits
xrhp  range_h range_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrhn  range_h range_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p  trim1_b trim1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1n  trim1_b trim1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi0p  trim0_b trim0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi0n  trim0_b trim0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vt filter, 0.29 pF, with the ring and bias about 0.5 pF on vt
xcvt  vt   vss   sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends dunlin_tune
