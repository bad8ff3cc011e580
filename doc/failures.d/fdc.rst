Latch input pair kicks the ring node by 0.87 fC
-----------------------------------------------

:Symptom: A PMOS-input clocked latch with its pfet_01v8_lvt pair (0.42/0.35 um)
   wired straight to the inputs moved 0.87 fC onto each input at every falling
   clock edge (0.44 fC at slow_cold), against about 0.2 fC allowed on a ring node.
:Cause: The pair's source jumps from its floating level to vdd when the tail
   turns on, and its drains then swing to vdd, which leaves the pair in strong
   inversion with both ends at vdd. Its gate charge changes by that much.
:Fix: A static preamplifier (0.42/0.35 um lvt pair, 0.9 uA from a long-channel
   tail, lvt diode loads) now drives the latch, so the ring only sees the
   preamplifier's gate, which never switches. The peak charge on an input fell
   to 0.016 fC at typical and 0.051 fC at fast_hot.
:Run: Scratch transient of the bare latch with ideal 0.5 V inputs, typical and
   slow_cold (input charge integrated over one clock).

Latch regenerates slowly at slow_cold
-------------------------------------

:Symptom: 10 mV took 2.45 ns to reach 90% at the SR output at ss, 1.62 V,
   -40 C, against 3 ns.
:Cause: The cross-coupled nfet_01v8 pair sits below threshold while op and on
   hover near 0.5 V, and the 0.42 um latch inputs gave little initial imbalance.
:Fix: nfet_01v8_lvt cross pair, 0.55 um latch inputs, 1.5 um tail.
:Run: Scratch latch transient at slow_cold, then
   ``signoff sim signoff/dunlin.toml latch --corner slow_cold`` (1.72 ns).

Preamplifier delay marks a crossing one clock late
--------------------------------------------------

:Symptom: In the triangle check of dunlin_fdc, crossings that landed 2.3 to 3.3 ns
   before a falling clock edge were marked one clock late. A crossing had to
   lead the edge by 3.7 ns at slow_cold to be seen.
:Cause: Large diode loads (0.84/2 um) and 1.26 um latch inputs put about 11 fF
   on each preamplifier output, a time constant near 3 ns.
:Fix: 0.42/0.5 um diode loads, 0.55 um latch inputs and a shorter tail
   (12 um) for more current. The same crossing now has to lead by 0.64 ns at
   slow_cold (0.2 V/ns, first edge). Smaller loads raise the peak kickback at
   fast_hot and 0.3 V, which stays at 0.051 fC.
:Run: Scratch aperture search and triangle check, typical and slow_cold.

SR hold loading gives the latch a 2 mV memory
---------------------------------------------

:Symptom: The latch testbench still passed with zero input, because every case
   flipped from its preset decision.
:Cause: The NOR SR hold loaded op and on directly, and its input capacitance
   depends on the held state, so the latch favoured a toggle by about 2 mV.
:Fix: An inverter on each of op and on, which are reset alike every cycle,
   feeding a NAND SR hold. The memory is now 0.16 mV at typical.
:Run: Scratch decision search over the input with the SR hold preset each way,
   typical.

Measurement lines were read as figures
--------------------------------------

:Symptom: ``signoff sim`` listed tfall, tvalid and the other measurements of the
   latch testbench as figures beside resolve_ns.
:Cause: ngspice prints every ``meas`` result as ``name = value``.
:Fix: Each ``meas`` in the testbench is redirected to /dev/null, and only the
   resolve figures are echoed.
:Run: ``signoff sim signoff/dunlin.toml latch --corner typical``.

Latch testbench clocked from a buffer the tree no longer uses
-------------------------------------------------------------

:Symptom: The latch testbench drove the cell from a clkbuf_4 with a lumped
   70 fF, while dunlin_half takes its clock from the inverter tree.
:Cause: The clock tree moved to clkinv_2 and clkinv_4 stages to hold the duty
   cycle, and the testbench kept the older driver.
:Fix: The testbench instantiates dunlin_clktree and loads both branches with
   the other fifteen clock pins (8.3 fF each). resolve_ns at slow_cold moved
   from 1.72 ns to 1.74 ns.
:Run: ``signoff sim signoff/dunlin.toml latch --corner slow_cold``.

Triangle check showed an aperture that depended on direction
------------------------------------------------------------

:Symptom: In the slow_cold triangle check of dunlin_fdc, a falling crossing
   of o - ob had to lead the falling clock edge by 1.4 ns to be marked in its
   own clock, and a rising one by only 0.3 ns.
:Cause: The stimulus, not the cell. An ngspice pulse source with zero pulse
   width and rise and fall times of half its period gives a slow ramp and an
   abrupt drop, so one direction followed an overdrive of 1 V and the other
   one of 0.19 V. The preamplifier output that collapses to about 10 mV under
   the larger overdrive recovers more slowly.
:Fix: Sine sources on o and ob. Both directions now need a lead between
   1.06 ns and 1.16 ns, the preamplifier's delay after an overdrive of about
   0.7 V.
:Run: Scratch check of one dunlin_fdc at slow_cold, 12.5 MHz sine through
   1 Mohm, 4.1 us.

Ring locked to the clock at 16 f = 2 f_clk
------------------------------------------

:Symptom: At slow_cold with code 0, an input held at 0.320546 V for 60 us
   with the clock running settled on 12.500000 MHz within 15 Hz from 14 us
   on, where the ring with the clock held runs about 0.9 kHz higher, and the
   spread between the eight stages fell from about 30 Hz to 3 Hz.
:Cause: The latches' kickback, in step with the clock, pulls the ring onto
   the ratio, which is the failing case of DR-12. The lock's width was not
   measured and is about 1 kHz or more.
:Fix: None. A lock of a few kilohertz holds the ring within half of it of
   its own frequency, which moves the mean count by under
   16 x 2.5 kHz / 100 MHz, 4e-4 count or 5e-5 of the slow_cold full scale.
   ``make finesweep`` steps the input every 1.9 us, too fast for such a lock
   to form, so it shows none.
:Run: Scratch 60 us transient of the reduced deck at slow_cold, and
   ``make finesweep``.

Latch bench decided before its first edge on the shared stimulus
-----------------------------------------------------------------

:Symptom: With the clock taken from the shared stimulus file, the latch bench
   failed at 250 mV common mode at slow_cold: the SR hold stayed low through
   the first falling edge and gave the right decision only one clock later.
:Cause: The shared clock starts low, so the operating point and the first
   2 ns were computed with the latch regenerating, where the old bench's
   clock started high. The .ic held only the SR hold in the opposite
   decision, and turning the input's sign during the first high phase did
   not help, because the ring node's 1 Mohm and 10 fF settle in 10 ns.
:Fix: The .ic also holds the latch's regenerating nodes in the opposite
   decision, which the low phase keeps, and every check of the bench moved
   5 ns later with the first falling edge. resolve_ns at slow_cold came back
   at 1.73 ns against 1.74 ns before.
:Run: ``signoff sim signoff/dunlin.toml latch --corner slow_cold``, before
   and after.

Drawn latch decided the wrong way at every corner
-------------------------------------------------

:Symptom: The first drawing of dunlin_latch was clean in DRC and LVS, but
   its extracted netlist gave the wrong decision for 10 mV at every common
   mode and corner, so latch_resolve gave no value.
:Cause: The inp and inn tracks ran from the cell's sides to its centre and
   coupled 1.1 fF each to clk and about 0.5 fF to opb, onb and qb. Through
   the ring's 1 Mohm the clock edge kicked the inputs to 0.35 V and 0.38 V,
   33 mV of differential the wrong way. op and on also ran across the whole
   25.7 um cell with about 7.5 fF each, against the 0.3 fF estimated.
:Fix: inp, inn and q are labelled at their own gate heads (0.33 fF on
   each input), and the cell was placed again in two bands with the latch
   core on the symmetry axis, which took op and on to 4.1 fF.
:Run: ``signoff run signoff/dunlin_latch.toml`` on the first drawing, and
   single-case ngspice runs of its extracted netlist.

Drawn latch resolved in 3.19 ns at slow_cold
--------------------------------------------

:Symptom: With the right decision, the second drawing resolved 10 mV in
   3.19 ns at slow_cold against the 3 ns row (1.35 ns at typical).
:Cause: The latch ran short of current into its wiring. On the extracted
   netlist a latch input pair 1.5 times wider gave 2.66 ns, regenerating
   pfets 1.5 times wider 3.04 ns and a tail 1.33 times wider 3.11 ns, while
   wider regenerating nfets were slower (3.23 ns), because they load op and
   on.
:Fix: The latch input pair and the regenerating pfets are 0.75 um wide,
   which the drawn pfet row already takes. latch_resolve is 2.54 ns at
   slow_cold, and the kickback at fast_hot is 0.205 fC against the 0.4 fC
   budget.
:Run: ``signoff sim signoff/dunlin_latch.toml latch`` at each corner, before
   and after.

Power over its row with the latches extracted
---------------------------------------------

:Symptom: With every drawn cell extracted, conv at typical gave 660.0 uW
   at mid-scale against the 600 uW row, 518.4 uW with the latches as
   schematics. The FDC cells took 319.9 uW and the clock tree 115.1 uW,
   against the plan's 320 uW and 75 uW, and the cores and reference 202.4
   uW against 150 uW.
:Cause: The drawn latch carries 47.8 fF of wiring against the 1.4 fF that
   its schematic estimated, on nodes that swing once a clock (op, on, q, qb,
   ap, an and the clock pin). Its latch pair and regenerating pfets were also
   widened to 0.75 um for the resolution time, and the clock tree drives
   the heavier clock pins.
:Fix: None that meets the row; see the next entry. The row stands in
   signoff/pending.
:Run: The whole CI run of commit 1d0779e (conv at typical).

Latch drawn again for power, first attempt on the power row
-----------------------------------------------------------

:Symptom: The power row missed by 60 uW with the drawn latches (entry
   above).
:Cause: A scratch deck outside the project (both clock branches of eight
   FDC cells each on dunlin_clktree at typical, the ring nodes driven from
   0 V to 0.8 V at 23.7 MHz) gave 144.8 uW an FDC branch and 116.4 uW of
   clock tree with the drawn latch, 99.7 uW and 80.4 uW with its
   schematic, and 102.6 uW and 80.5 uW with the drawn latch's wiring
   capacitors removed, so the wiring is the whole difference. Removing one
   net's wiring at a time, the clock pin's 5.6 fF cost 57 uW of the
   converter's power, the tail node's 5.2 fF 34 uW, op and on 31 uW, ap and
   an 27 uW, opb and onb 25 uW, and q and qb 27 uW.
:Fix: Four placements were tried, each clean of touching stubs and each
   run through the same deck and through the latch bench's slow_cold case
   on its extracted netlist:

   - the latch tail on the axis and the latch pair beside it, the
     regenerating pfets outside: 34 uW less, but op and on ran 8 um and
     the latch resolved in 3.25 ns, and with the tracks reordered for
     symmetric op and on it decided 10 mV the wrong way at 250 mV common
     mode;
   - the tail on the axis, then the regenerating pfets, then the pair:
     32 uW less and 2.97 ns, one per cent under the row;
   - the tail on the axis in the first placement's order otherwise: 3.05 ns.

   The removal runs showed why: the latch's resolution rests on the
   charge that the tail node and ap and an hold at the clock's fall, so
   the wiring that costs power there also speeds the decision, and
   removing op and on's mutual 1.3 fF alone moved 3.25 ns to 2.63 ns. The
   placement was kept, and its met2 tracks were narrowed from 0.26 um to
   the least 0.14 um with a pad at each via: 45.2 fF of wiring in place of
   47.8 fF, 13 uW less in the scratch deck, and 2.49 ns at slow_cold.
:Run: ``signoff run signoff/dunlin_latch.toml`` (SIGNOFF PASS) on the
   narrowed tracks; the scratch runs above for the placements tried.

Preamplifier tail halved, second attempt on the power row
---------------------------------------------------------

:Symptom: With the narrowed tracks the converter was still about 45 uW
   over its power row (scratch estimate).
:Cause: Each latch's preamplifier draws about 0.9 uA from vdd without
   pause, 26 uW for the sixteen latches.
:Fix: The tail is two 0.42/12 um pfets in series, since the kit has no
   pfet_01v8 model bin for one 24 um gate at 0.42 um; the second lies left
   of the axis in the preamplifier's band, joined on met2. The tail current
   is about half, pn and pp sit lower, and the latch resolves 10 mV in
   2.37 ns at slow_cold (2.49 ns before). The scratch deck gave 12.6 uW
   less. conv at typical on every drawn cell extracted gave 633.4 uW at
   mid-scale (660.0 uW before the two attempts): FDC cells 149.0 uW and
   149.0 uW, clock tree 110.5 uW, cores 87.2 uW each, reference 27.9 uW and
   input pins 22.5 uW, with min_step 1.675 count and the model within
   0.60% of full scale.
:Run: ``signoff run signoff/dunlin_latch.toml`` (SIGNOFF PASS), and
   ``signoff sim signoff/dunlin.toml conv --corner typical --samples 0``.

Clock branch inverters halved, third attempt on the power row
-------------------------------------------------------------

:Symptom: The clock tree takes about 110 uW against the plan's 75 uW.
:Cause: Each branch inverter (clkinv_4) drives eight FDC clock pins and
   its 30 fF branch; its own input and output capacitance is part of the
   load.
:Fix: None kept. clkinv_2 in both branch stages saved 3.6 uW of clock
   tree in the scratch deck, but the slower edges cost 1 uW more in each
   FDC branch, and the latch resolved in 2.59 ns in place of 2.49 ns at
   slow_cold.
:Run: The scratch deck above and the latch bench's slow_cold case with
   the edited tree.

The power row after three attempts
----------------------------------

:Symptom: 633.4 uW at typical against 600 uW.
:Cause: With the latches as schematics the FDC cells sat at the plan's
   320 uW budget. The rest is over the plan's budgets: the cores, the
   shared reference and the input pins take 225 uW against 150 uW (120 uW
   for networks, bias and inputs and 30 uW for the rings), and the clock
   tree 110 uW against 75 uW. The latch's own wiring now costs about
   35 uW, and a placement with less cost lost the resolution row's margin
   (first attempt).
:Fix: None within the latch. The row stands in signoff/pending with its
   figure. The way that the architecture names (section 4, Budgets) to
   free about 60 uW, a flip-flop pair of the project's own in place of the
   two kit flip-flops of each FDC cell, is a new block not yet built.
:Run: ``signoff sim signoff/dunlin.toml conv --corner typical --samples 0``
   at the commit of the second attempt.
