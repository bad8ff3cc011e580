* ----------------------------------------------------------------------------
* dunlin_fdc.spice  one stage of the frequency-to-digital converter
* ----------------------------------------------------------------------------

.subckt dunlin_fdc o ob clk q vdd vss

* sample
xlatch    o     ob    clk   held  vdd   vss   dunlin_latch

* present and previous decision
xdff1     clk   held  vss   vss   vdd   vdd   now   sky130_fd_sc_hd__dfxtp_1
xdff2     clk   now   vss   vss   vdd   vdd   last  sky130_fd_sc_hd__dfxtp_1

* toggle mark
xmark     now   last  vss   vss   vdd   vdd   q     sky130_fd_sc_hd__xor2_1

* estimated wire loads
cw_held   held  vss   0.5f
cw_now    now   vss   0.8f
cw_last   last  vss   0.4f
cw_clk    clk   vss   1.5f
cw_q      q     vss   1.0f

.ends dunlin_fdc
