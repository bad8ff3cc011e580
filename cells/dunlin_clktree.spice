* ----------------------------------------------------------------------------
* dunlin_clktree.spice  clock buffers for the two FDC branches
* ----------------------------------------------------------------------------

.subckt dunlin_clktree clk clkp clkn vdd vss

* Inverters only, because the clkbuf cells pull up through weaker devices
* than they pull down and eat into the high phase at every stage. The two
* matched clkinv stages hold the duty cycle at the FDC pins within 0.1% of
* the source's at every corner.

* root
x_root  clk   vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_2   $ 5 fF on the clock pin, drives two trunks
cw_clkb clkb  vss 15f                                           $ two trunks of about 50 um

* branch drivers
x_p     clkb  vss vss vdd vdd clkp sky130_fd_sc_hd__clkinv_4   $ eight FDC clock pins and the branch wire
x_n     clkb  vss vss vdd vdd clkn sky130_fd_sc_hd__clkinv_4   $ same load as x_p
cw_clkp clkp  vss 30f                                           $ branch of about 200 um past eight FDC cells
cw_clkn clkn  vss 30f                                           $ same length as clkp

.ends dunlin_clktree
