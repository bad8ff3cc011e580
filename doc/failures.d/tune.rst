Trim moved f(0) and left the span almost fixed
----------------------------------------------

:Symptom: With R2 as a shunt of 7 to 4 units from vt to ground, the four codes
   moved f(0) by several MHz while the span changed by under 2% a code.
:Cause: The ring is tuned mostly in current mode, so its span is about
   1.8 V/(a k) whatever conductance sits at vt. A shunt at vt only changes the
   standing current.
:Fix: The trim shunts now hang from the taps tx and m of the two input
   paths (S1 = 2u on trim1, S0 = 4u on trim0), and Rz carries the dual
   segments u/2 and u/4, so the code scales the input weight by 1, 0.889,
   0.8 and 0.727 while both ranges keep one conductance at vt.
:Run: ``signoff sim signoff/dunlin.toml vtof --corner typical`` on the old
   network (span 26.5 MHz, f(0) 8.8 MHz, code 1), then scratch sweeps of every
   code at typical (spans 33.5, 30.0, 27.2 and 24.7 MHz).

f(0) of 17 MHz after the unit was shortened
-------------------------------------------

:Symptom: With units of 190 um in place of 240.5 um, f(0) at typical rose to
   17.3 MHz at code 0 and f(1.8 V) to 49.4 MHz.
:Cause: The bias resistors use the same unit as the network, so the
   reference and follower currents grew by the same 1.26 as the network's.
   The follower tracks that, but the reference output became about 4 uA too
   large for the ring at 0.4 uA per MHz.
:Fix: Six reference output devices of W = 8.6 um in place of seven of
   W = 9 um. f(0) at typical is now 9.3 MHz to 4.2 MHz from code 0 to code 3.
:Run: Scratch sweeps of the reduced deck at typical, five levels, every code,
   before and after.

Stronger follower bent the curve and stopped the ring at slow_cold
------------------------------------------------------------------

:Symptom: With a sixth follower mirror device (6.6 times) and the reference
   output cut to match, HD3 at typical went from -71.5 dBc to -50.2 dBc at
   code 1, and at slow_cold the ring did not oscillate at 0 V with code 2.
:Cause: The follower then cancels more than the network's conductance at
   vt, so the current into the ring grows faster than the input at the top
   of the range. At -40 C the follower's gate-source voltage is higher, so
   its share at low vt falls and the net current at 0 V went to zero.
:Fix: Back to five follower mirror devices (5.5 times).
:Run: Scratch sweeps of the reduced deck at typical, slow_cold and fast_hot,
   codes 1 and 2.

Code 3 sits near -51 dBc at every process
-----------------------------------------

:Symptom: HD3 of code 3 was -51.2 dBc at typical, -51.1 dBc at ss and 27 C
   and -40.8 dBc at slow_cold, while codes 0 and 1 stayed below -58 dBc.
:Cause: A trim shunt at a tap raises the conductance that the network puts
   on vt (1.5/u at code 0 to 1.64/u at code 3), and the follower cancels a
   fixed share of it. The uncancelled part takes a current that follows vt,
   which bends the low end, and it also lowers f(0) by about 2.3 uA of ring
   current from code 0 to code 3.
:Fix: None in the circuit. The search window (span at least 27.5 MHz and
   f(1.8 V) at most 40.5 MHz at 27 C) keeps code 3 out at typical and on the
   slow process. On the fast process codes 2 and 3 both lie inside it, and
   the search picks code 2 for its lower HD3 (-58.0 dBc against -50.7 dBc).
:Run: Scratch sweeps of every code at typical, ss 27 C, slow_cold and
   fast_hot, and the searches of ``signoff sim signoff/dunlin.toml vtof``
   at fast_hot and slow_cold.

Range bench could miss a period at 0 V
--------------------------------------

:Symptom: At slow_cold, code 3 runs at 1.3 MHz at 0 V, and the 800 ns
   window of the old range bench could hold no whole period.
:Cause: f(0) falls with the code (previous entry).
:Fix: Every 0 V segment of the range bench is 1820 ns, and the bench uses a
   largest step of 0.4 ns to limit its CPU time.
:Run: Scratch sweep of every code at slow_cold.

Benches over their CPU budget
-----------------------------

:Symptom: One thread took 309 s to 349 s for vtof (budget 240 s), 334 s to
   393 s for ranges (150 s) and 473 s to 494 s for startup (240 s).
:Cause: The reduced deck runs at about 26 s of CPU per microsecond of
   simulated time. The search alone takes about 230 s, since each of its four
   codes holds a 733 ns window at 0 V for the 3 MHz floor. The range bench
   holds eight 0 V windows sized for 1.3 MHz.
:Fix: None at first, and the clean-clone CI run then failed on time (conv
   gave no value within 40 minutes, and every bench ran 2.6 to 3.0 times
   longer on that machine). Three changes followed. The search now measures
   f(1.8 V) of every code in one transient that steps the code, and the long
   0 V window only for the codes under the fmax bound, lowest first. The
   search, ranges and startup hold the clock high, which halves the CPU time
   of a deck and moved the ring frequency by under 0.01% (0.01 MHz at
   22.7 MHz) against a running clock. A largest step of 1 ns was tried as
   well and moved f(1.8 V) by 11%, so the step stays at 0.2 ns. vtof fell
   to about 2 CPU minutes, startup to 2.5, a ranges run to 1.7 and conv to
   13.8.
:Run: ``signoff sim signoff/dunlin.toml vtof``, ``ranges`` and ``startup``
   at typical, slow_cold and fast_hot before, scratch runs of one search code
   with the clock running and held and with 0.2 ns, 1 ns and 5 ns steps, then
   ``signoff sim signoff/dunlin.toml vtof``, ``ranges``, ``startup`` and
   ``conv`` at typical after.

Reference loop rang at 100 MHz
------------------------------

:Symptom: The bias bench, with the reference loop broken at the gate of
   xmn2, measured a crossing at 113 MHz and 16 degrees of phase margin at
   typical. A 0.5 uA step into y rang at about 100 MHz for 40 ns, and the
   output current overshot its final change by 135%.
:Cause: y is the loop's one high-impedance node but held only device
   capacitance, so the dominant pole sat near 3 MHz and the loop crossed
   unity beyond the poles at p and x.
:Fix: xcy, a MIM capacitor of 0.5 pF from y to vss. The loop now crosses at
   7 MHz to 11 MHz with 75 to 79 degrees over the three corners. The bias
   alone, with vt held at 0.9 V, reaches 98% of its current 440 ns after a
   supply ramp from rest at slow_cold, against 285 ns before, and the
   startup bench at slow_cold measured 327 ns with the final bias.
:Run: ``signoff sim signoff/dunlin.toml bias`` at typical, slow_cold and
   fast_hot, and a scratch step response of the bias alone.

HD3 over -52 dBc at 1.62 V
--------------------------

:Symptom: The drift sweep measured HD3 of -50.6 dBc at ff, 1.62 V, -40 C and
   -50.1 dBc at 125 C with code 2, and HD3 also worsened at 1.62 V on the
   other processes. With the drawn tuning network and ring, code 2 still
   gave -50.3 dBc at ff, 1.62 V and 125 C.
:Cause: The output mirrors do not run short of headroom. At ff, 125 C and
   1.62 V, vdd - vt is 0.62 V at full scale (0.41 V at -40 C), and the
   reference output falls by only 1.6% over the input range. The bias
   current itself falls with the supply, through the output conductance of
   xmo and xmi, by about 3% for the reference and 5.5% to 9.6% for the
   follower from 1.98 V to 1.62 V at a fixed vt. The ring's current at 0 V
   is the small difference of the bias current and the network's (1.5 uA of
   22 uA at ff, 125 C, code 2), so it lost a quarter of its value and the
   ring ran near its threshold at the low end. Feeding the bias alone from
   1.80 V with every other node at 1.62 V brought HD3 to -56.0 dBc. Feeding
   only the reference or only the follower from 1.80 V gave -54.4 dBc and
   -55.6 dBc, each through a higher f(0) with no other change in the curve.
:Fix: The reference output devices xmo0 to xmo5 are 9.6 um wide in place of
   8.6 um, 1.2 times xmp3, which adds about 1.2 uA of standing current at
   every supply. The table below gives the three widths that were tried,
   with code 2 on the fast process and code 1 on the slow process at 1.62 V.
   With the last, the search picks code 1 on the fast process and code 0 on
   the typical and slow processes, and the worst HD3 of a picked code at
   1.62 V is -56.7 dBc (ss, 125 C, code 0).

   ===  ==========  =========  ===========  ============  =============
   Try  xmo width   Ring       ff, -40 C    ff, 125 C     ss, 125 C,
                                                          code 1
   ===  ==========  =========  ===========  ============  =============
   0    8.6 um      drawn      not run      -50.3 dBc     not run
   1    9.0 um      schematic  -58.4 dBc    -51.9 dBc     not run
   2    9.2 um      schematic  -64.6 dBc    -54.6 dBc     not run
   2    9.2 um      drawn      -57.2 dBc    -54.4 dBc     -50.8 dBc
   3    9.6 um      drawn      -68.1 dBc    -55.6 dBc     -55.3 dBc
   ===  ==========  =========  ===========  ============  =============

:Run: ``signoff sim signoff/dunlin.toml drift --corner CORNER --at
   temp=-40,125 --at vdd=1.62 -j 2`` at fast_hot, typical and slow_cold,
   ``signoff sim signoff/dunlin.toml vtof`` at the three corners, scratch
   reduced-deck sweeps with the bias outputs metered, DC sweeps of the bias
   alone over the supply, and a scratch drift run of try 0 at ff, 125 C.

Shorter level settling bends the V-to-f curve
   To save CPU time the reduced deck's settling after each level step was cut
   from 120 ns to 60 ns. At typical the mid-scale frequencies fell by 25 kHz
   to 40 kHz and hd3_dbc moved from -68.6 dBc to -59.1 dBc, so vt had not
   settled. The follower cancels most of the conductance at vt, which leaves
   the node's time constant far longer than the network's alone. The settling
   stays at 120 ns. Shown by vtof at typical on a copy of the tree with the
   shorter settling, against the same bench unchanged.

Overrange record from two versions of the bias cell
   In one run of ``make overrange`` the typical and slow_cold corners started
   before an edit of the bias cells and fast_hot after it, so the record mixed
   two circuits (fast_hot's range L fold moved from 1.180 V to 1.296 V and its
   f(0) from 11.96 MHz to 8.37 MHz). The corners' cells.spice files showed it.
   scripts/overrange.py now refuses a record whose corners simulated
   different cell netlists or whose included decks changed during the run.
   Shown by the second and third runs of ``make overrange``.

Long-channel bias mirrors lower the net conductance at vt
   The first bias cell with 4 um channels in the output devices and the
   follower mirror gave a net conductance at vt of 0.065 of the network's own
   and a follower return ratio of 0.913 at typical, against 0.1 and 0.9. The
   long devices' own output conductance, which had added to the margin, had
   fallen. The follower mirror's ratio was cut from 11/12 to 10/12, which
   gave 0.158 and 0.827. Shown by the bias bench at typical and fast_hot.

Four times the gate load on the shared reference
   The same cell started in 1290 ns to 1590 ns from rest, against about
   480 ns, because p carried four times the gate capacitance of both halves'
   long output devices. The reference current was raised three times (Rs of
   one unit, xmn1 three times as wide at the same current density), which
   gave 477 ns to 658 ns. Shown by reference_start_ns of the bias bench at
   the three corners.

Bias current lost its supply slope at fast_hot
   With long-channel mirrors the bias current no longer rose with the supply
   as the short 2 um and 1 um devices had, so at fast_hot (1.98 V) it fell by
   8.7%, the ring's standing current at 0 V fell from 4.0 uA to 2.7 uA and
   hd3_dbc from -64.9 dBc to -53.4 dBc. A 1.3 Mohm res_high_po from p to
   ground (xrp, 0.9 uA at typical, shared by both halves) restores the rise,
   within 0.1 uA of the old cell at typical and fast_hot, and gave
   -59.2 dBc. Shown by vtof at fast_hot before and after.

Range windows sized on a stale f(0)
   The first cut of the shorter ranges deck sized its 0 V windows for
   4.3 MHz, from 6.19 MHz measured before the bias cell changed, and failed
   at slow_cold with no whole period in the window at code 3, range H, 0 V.
   The new bias cell had lowered the slowest f(0) to 4.31 MHz. The windows
   are now 385 ns, 1.15 periods at 3.0 MHz, 30% under the slowest f(0)
   measured. Shown by the ranges bench at slow_cold.

Range windows hid a settling error
   The same cut read fs_ratio 1.9813 at typical. After a trim code change
   range H at 0 V read 7.4% low at 120 ns, 0.05% low at 400 ns and within
   0.01% at 600 ns, and after the step from 0.9 V range L at 0 V read 0.5%
   high at 120 ns and 0.01% at 300 ns. The old deck's 1700 ns windows had
   averaged the first periods in, as a 0.3% to 0.6% bias. The 0 V segments
   now settle for 500 ns in range H and 300 ns in range L before their
   windows. Shown by the ranges bench against a long-window reference deck
   on the same cells at typical and slow_cold.

Reference fault no longer caught on the drawn reference
-------------------------------------------------------

:Symptom: The planted loss of xrp, the reference's supply-slope resistor,
   took the model's SNDR at fast_hot to 47.8 dB on the schematic, but with
   the reference drawn and the resistor dropped from the schematic and the
   drawing alike it gave 52.6 dB, over the 50 dB row.
:Cause: On the extracted cells the trim search picks code 0 at fast_hot in
   place of code 1, where the bent curve near 0 V costs less (HD3 -51.3 dBc
   on the worse half). Two other slips of the bias were tried at fast_hot: a
   follower mirror at 2/3 in place of 5/6 (51.5 dB, and 60.2 dB and 59.5 dB
   at typical and slow_cold) and Rp halved (59.9 dB).
:Fix: None. The fault stays planted and stands in signoff/pending.
:Run: ``signoff sim signoff/dunlin.toml model --corner fast_hot --samples 0``
   on copies of the tree with each slip applied.
