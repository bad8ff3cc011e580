* ----------------------------------------------------------------------------
* stimulus.spice  supply, clock drive, input sources and static pins
* ----------------------------------------------------------------------------

* Every deck includes this file and adds its own input, range and trim
* sources at the *_source nodes. It sets clock_held to 1 to hold the clock
* high or 0 to run it, and supply_from_rest to 1 to ramp the supply up from
* 0 V or 0 to hold it.

* constants
.param full_scale   = 1.8
.param common_mode  = 0.9
.param input_ohm    = 200
.param clock_ohm    = 50
.param static_ohm   = 1k
.param clock_period = 10n
.param clock_edge   = 150p
.param clock_delay  = 2n
.param supply_ramp  = 100n

* supply
vdd     vdd          0        pwl(0 {vdd*(1-supply_from_rest)} {supply_ramp} {vdd})

* The clock driver sits on the supply, so a held clock follows a ramped
* supply. The first rising edge is at clock_delay.
vclk    clk_source   vdd      pulse({(clock_held-1)*vdd} 0 {clock_delay} {clock_edge} {clock_edge}
+                                   {clock_period/2-clock_edge} {clock_period})
rclk    clk_source   clk      {clock_ohm}

* inputs through the 200 ohm source
rinp    inp_source   inp      {input_ohm}
rinn    inn_source   inn      {input_ohm}

* static pins
rrange  range_source range_l  {static_ohm}
rtrim1  trim1_source trim1    {static_ohm}
rtrim0  trim0_source trim0    {static_ohm}
