dunlin latch testbench
* ----------------------------------------------------------------------------
* latch.sp  FDC latch resolution and kickback over common mode
* ----------------------------------------------------------------------------

.include ../cells/dunlin_fdc.spice

* Each ring node is driven through 1 Mohm, the output resistance of a ring
* stage near its lowest vt (stage delay over ln 2 times the node capacitance,
* 7.8 ns at f(0) = 8 MHz with about 11 fF), and carries the ring's own node
* load besides the latch.
.param cm    = 0.5
.param sign  = 1
.param rring = 1meg
.param cnode = 10f

* supply and clock; the clock rises at 2 ns and first falls at 7 ns
.include stimulus.spice
.param clock_held       = 0
.param supply_from_rest = 0

* converter pins that this bench leaves idle
vinp      inp_source   0 0
vinn      inn_source   0 0
vrange    range_source 0 0
vtrim1    trim1_source 0 0
vtrim0    trim0_source 0 0

* ring nodes
vo        so    0     {cm + sign*5m}
vob       sob   0     {cm - sign*5m}
ro        so    o     {rring}
rob       sob   ob    {rring}
cnode_o   o     0     {cnode}
cnode_ob  ob    0     {cnode}

* clock tree
xtree     clk   clkp  clkn  vdd   0     dunlin_clktree

* other clock pins, 8.3 fF each
cbranch_p clkp  0     58f
cbranch_n clkn  0     66f

xfdc      o     ob    clkp  mark  vdd   0     dunlin_fdc

* Start from the opposite decision, the slower case for the SR hold. The
* clock is low until 2 ns, so the latch is held in that decision too, and
* the decision timed is the one after the fall at 7 ns.
.ic v(xfdc.held)={vdd*(1-sign)/2} v(xfdc.xlatch.qb)={vdd*(1+sign)/2}
.ic v(xfdc.xlatch.op)={vdd*(1-sign)/2} v(xfdc.xlatch.on)={vdd*(1+sign)/2}

.control
set num_threads=1
save v(vdd) v(clkp) v(o) v(ob) v(xfdc.held) v(xfdc.now) i(vo) i(vob)
let worst = 0
let kick_worst = 0

foreach cm 250 300 400 500 600 700
  foreach sign 1 -1
    let cmv = $cm/1000
    alterparam cm = $&cmv
    alterparam sign = $sign
    reset
    tran 10p 37n

    let vsup = v(vdd)[0]
    let high = 0.9*vsup
    let low = 0.1*vsup
    let half = 0.5*vsup
    let tfall = -1
    let tvalid = -1
    meas tran tfall when v(clkp)=$&half fall=1 > /dev/null

    * Later decisions start from the same one and must hold through them.
    * Each check starts from a value that fails, because a failed meas keeps it.
    if $sign gt 0
      let held_worst = -1
      let now_mid = -1
      let now_end = -1
      meas tran now_mid find v(xfdc.now) at=21n > /dev/null
      meas tran now_end find v(xfdc.now) at=36n > /dev/null
      meas tran tvalid when v(xfdc.held)=$&high rise=1 > /dev/null
      meas tran held_worst min v(xfdc.held) from=11n to=36n > /dev/null
      let right = (held_worst gt high) & (now_mid gt high) & (now_end gt high)
      set name = p$cm
    else
      let held_worst = 99
      let now_mid = 99
      let now_end = 99
      meas tran now_mid find v(xfdc.now) at=21n > /dev/null
      meas tran now_end find v(xfdc.now) at=36n > /dev/null
      meas tran tvalid when v(xfdc.held)=$&low fall=1 > /dev/null
      meas tran held_worst max v(xfdc.held) from=11n to=36n > /dev/null
      let right = (held_worst lt low) & (now_mid lt low) & (now_end lt low)
      set name = n$cm
    end

    if (tfall lt 0) | (tvalid lt tfall) | (right lt 1)
      echo "Error: case cm $cm mV sign $sign did not resolve to the right decision"
      quit 1
    end
    let resolve = (tvalid - tfall)*1e9
    echo "resolve_{$name}_ns = $&resolve"
    if resolve gt worst
      let worst = resolve
    end

    * Kickback is taken peak to peak over the third clock, as the charge that
    * enters the latch input (the current through the source resistance less
    * what the node capacitor took). Its net over a whole clock is near zero,
    * because the charge drawn at one clock edge returns within the cycle.
    let cn = @cnode_o[capacitance]
    let q_o = -integ(i(vo)) - cn*v(o)
    let q_ob = -integ(i(vob)) - cn*v(ob)
    let qo_max = -1
    let qo_min = 1
    let qob_max = -1
    let qob_min = 1
    meas tran qo_max max q_o from=26n to=36n > /dev/null
    meas tran qo_min min q_o from=26n to=36n > /dev/null
    meas tran qob_max max q_ob from=26n to=36n > /dev/null
    meas tran qob_min min q_ob from=26n to=36n > /dev/null
    if (qo_max lt qo_min) | (qob_max lt qob_min)
      echo "Error: case cm $cm mV sign $sign gave no kickback measurement"
      quit 1
    end
    let kick = 1e15*(qo_max - qo_min)
    if (qob_max - qob_min) gt (qo_max - qo_min)
      let kick = 1e15*(qob_max - qob_min)
    end
    echo "kickback_{$name}_fc = $&kick"
    if kick gt kick_worst
      let kick_worst = kick
    end
  end
end

echo "resolve_ns = $&worst"
echo "kickback_fc = $&kick_worst"
.endc

.end
