* ----------------------------------------------------------------------------
* dunlin_adc.spice  pseudo-differential converter, two halves and clocks
* ----------------------------------------------------------------------------

.subckt dunlin_adc vdd vss inp inn clk range_l trim1 trim0
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7

* halves
x_p inp clkp range_l trim1 trim0 qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 vdd vss dunlin_half
x_n inn clkn range_l trim1 trim0 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 vdd vss dunlin_half

* clocks
x_clk clk clkp clkn vdd vss dunlin_clktree

.ends
