* ----------------------------------------------------------------------------
* dunlin_adc.spice  pseudo-differential converter, two halves and clocks
* ----------------------------------------------------------------------------

* Each supply group is a pin of its own, so that its current can be metered.
* On the chip all five join the one 1.8 V supply.
.subckt dunlin_adc vdd_ref vdd_core_p vdd_fdc_p vdd_core_n vdd_fdc_n vdd_clk vss
+ inp inn clk range_l trim1 trim0
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7

* bias reference shared by both halves
x_ref p ref_y ref_y vdd_ref vss dunlin_bias_ref

* halves
x_p inp clkp range_l trim1 trim0 p qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 vdd_core_p vdd_fdc_p vss dunlin_half
x_n inn clkn range_l trim1 trim0 p qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 vdd_core_n vdd_fdc_n vss dunlin_half

* clocks
x_clk clk clkp clkn vdd_clk vss dunlin_clktree

.ends dunlin_adc
