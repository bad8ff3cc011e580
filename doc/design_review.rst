.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and where each is covered
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Findings of the plan's reviews
=================================

The plan was reviewed twice before the blocks were designed, by reading and
hand calculation against the kit's models. No simulation was run in either
review. Each finding below changed the plan, and none eased a limit of the
specification. The table gives the failing case, its severity, the fix and
the bench or run that covers it. A finding whose test is not built yet names
its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Range L at slow_cold with 0.9 V in. A transmission gate from vin to
       Ry is below threshold on both sides, so Ry floats and the ratio falls
       to 1.64 to 1.87.
     - Serious
     - Ry is grounded at its midpoint in range H and Rz is switched in at vt
       in range L, so every range switch is an NMOS at ground.
     - ranges bench, rows range_ratio and range_ratio_mismatch, every corner
   * - DR-2
     - A code trimmed to 40 MHz at 27 C reaches 50 MHz to 53 MHz at
       fast_hot with 1.98 V, where a stage toggles twice in a clock and the
       count folds.
     - Serious
     - Mostly current-mode tuning, a bias current whose supply sensitivity
       is bounded, a search window taken from the measured drift, and levels
       at 1.9 V and 1.98 V.
     - vtof bench (ring_fmax, f_overrange_mhz), ``make drift``
   * - DR-3
     - At slow_cold the ring's crossing sits near 0.6 V, where a pfet_01v8
       input pair is at threshold and resolves 10 mV in about 3.5 ns.
     - Serious
     - pfet_01v8_lvt input pair, bench over common modes 0.3 V to 0.7 V.
     - latch bench, row latch_resolve at slow_cold
   * - DR-4
     - With o_k = ob_k every main inverter and the crossing agree, and a
       weak cross pair holds that state, which a noiseless start from 0 V
       never leaves.
     - Serious
     - Cross pair bounded from both sides, and start-up shown from rest,
       from .op and from .ic in both latched patterns, at 0 V and 1.8 V.
     - startup bench, row startup, every corner, and
       ``make startup-mismatch`` (Start-up under mismatch)
   * - DR-5
     - At slow_cold the code meant for ff leaves f(0) near 0.15 MHz and a
       start-up of several microseconds.
     - Serious
     - Start-up runs at the corner's own searched code, and the frequency
       plan keeps f(0) at 2 MHz or more at slow_cold.
     - startup bench at slow_cold
   * - DR-6
     - A ring that starts 300 ns late moves level 1's mean by 0.3 to 0.9
       counts, and a late N ring can make min_step negative.
     - Serious
     - conv starts both rings running by .ic, pre-rolls 300 ns, and fails
       if any stage did not toggle in a level's first 10 clocks.
     - conv bench, rows conversion_typical, conversion and model_agreement
   * - DR-7
     - The rings and every shunt at vt draw from vdd, and dfxtp_1 takes
       4 uW at 100 MHz, so the plan's parts summed to 620 uW to 680 uW.
     - Serious
     - Power counted at the supply and at the input pins, the FDC line from
       Liberty energy.
     - conv bench, row power, printed with its parts
   * - DR-8
     - A trim search on a whole half takes 8 to 24 CPU minutes before any
       figure, and conv can pass the 30-minute run limit.
     - Serious
     - Reduced V-to-f deck, five levels per code, a run-time table, and
       trim_code printed by every bench.
     - CPU times in the run-time record (Run times, section 1)
   * - DR-9
     - HD3 and HD2 at -60 dBc with the other terms give 56.8 dB, not 58 dB.
     - Moderate
     - HD3 and HD2 targets of -62 dBc.
     - model bench, rows sndr and sndr_typical (stretch) at every corner,
       hd2_mismatch (stretch, five samples), with hd2_dbc and hd3_dbc
       printed
   * - DR-10
     - Eight narrow units per resistor give 2.7% at 3 sigma on the range
       ratio alone.
     - Moderate
     - Units at least 1 um wide, eight or fewer per resistor, switches small
       against a/2.
     - ranges bench, row range_ratio_mismatch with 10 samples
   * - DR-11
     - FDC marks give frequency to 5 kHz only after 600 to 900 clocks a
       level, so they cannot read HD3 at -52 dBc.
     - Moderate
     - Frequency from interpolated zero crossings of o0 - ob0 over whole
       periods.
     - vtof bench, and the tests of the HD3 measurement (known curve, both
       orders, missing level)
   * - DR-12
     - Up to 1 fC of kickback on a 6 fC ring transition pulls a slow ring
       toward rational ratios of f_clk.
     - Moderate
     - Kickback budgeted as a charge, under 2% of the node's transition
       charge.
     - latch bench prints kickback_fc, ``make kickback`` compares the ring
       clocked and unclocked at slow_cold (Clock kickback), and
       ``make finesweep`` steps the input finely around 16 f = 1.5 and
       2 f_clk against the model (Fine input sweep). A scratch 60 us hold
       showed a lock at 2 f_clk of about 1 kHz, under 5e-5 of full scale
       (Failures, section 3).
   * - DR-13
     - The slow_cold search picks its code at 1.62 V, and a crossing at
       1.98 V may search again and pick another, so no run shows one code
       held across supply.
     - Serious
     - Every search runs at 27 C and 1.80 V with the corner's process,
       resistor and capacitor models, and every bench prints trim_code.
     - trim_code of vtof, ranges, startup and conv at every corner, equal
       within a process (Dunlin telemetry ADC, section 1)
   * - DR-14
     - A layout that fails LVS, or whose wiring lowers the slow_cold span
       from 22 MHz to 18 MHz, leaves the hd3, ring_fmax and ring_span rows
       passing on the schematic.
     - Serious
     - The drawn cells get their layout keys in the sign-off configuration
       and a configuration of kind analog each, with one locked row.
     - Layout keys of dunlin_tune and dunlin_ring in the sign-off
       configuration, the configurations dunlin_tune and dunlin_ring with
       rows hd3 and ring_span, and the planted layout faults
   * - DR-15
     - In range H the input moves the current into vt by only 1.8 V/a,
       12 uA at 150 kohm, while the ring was billed at 15 uA at mid-scale.
       A ring of 0.1 uA per MHz needs only 2.6 uA for its span.
     - Serious
     - One budget, 1.8 V/a = k span + G dvt, with the node capacitance and
       a chosen together.
     - vtof prints k_ua_per_mhz and the ring's current and vt at each
       level, conv prints power with its parts
   * - DR-16
     - At a fixed current the ring falls to 0.73 of its 27 C frequency at
       slow_cold, and the shunts at vt take about 20% more, so a 28 MHz
       span at 27 C gives 16 MHz at slow_cold.
     - Serious
     - Supply-independent bias current whose temperature slope opposes the
       ring's, with the follower of vt cancelling most of the shunt.
     - vtof at slow_cold and fast_hot, ``make drift``, and the crossings
       after DR-24 (Crossings)
   * - DR-17
     - A shunt at vt moves f(0) and barely the span, while the span spreads
       2.9 times between slow_cold and fast_hot against the 2.25 that the
       rows allow.
     - Serious
     - The trim shunts the signal current at taps of Rx and Ry, and Rz
       carries the dual series segments, so the code sets the span while
       the range ratio and the conductance at vt stay exact.
     - vtof at slow_cold and fast_hot, ranges at every code
   * - DR-18
     - The flip-flops' Q transitions add about 1.1 uW each to the clock
       pin energy, so sixteen cells take about 318 uW.
     - Moderate
     - FDC line of 320 uW, k at 0.6 uA per MHz or less.
     - conv bench, row power, printed with its parts
   * - DR-19
     - A node's transition charge is 21 fC at fast_hot for k = 0.5, so
       1 fC of kickback is 4.8% of it.
     - Moderate
     - Kickback budget of 0.4 fC at fast_hot, with a static preamplifier
       that keeps the regenerating nodes off the ring.
     - latch bench, kickback_fc at every corner
   * - DR-20
     - At about 18 MHz per volt, 1.98 V gives about 46 MHz at fast_hot,
       which passed the overrange bound and failed the fmax row as the
       tuning section read it.
     - Moderate
     - fmax_mhz covers 0 V to 1.8 V, and f_overrange_mhz at 1.9 V and
       1.98 V is bounded under 48 MHz on its own.
     - vtof at fast_hot prints both
   * - DR-21
     - The old run budgets summed to about 236 CPU minutes against 240, and
       startup on a whole half needed 7 to 9 minutes a corner.
     - Moderate
     - Budgets from device count and simulated time, startup on the reduced
       deck, ranges with no search.
     - CPU times in the run-time record, CI's wall time

2. Cases of a later reading
===========================

A later reading of the plan against the specification, again with no
simulation, raised three cases. Each held for the plan, and each was
already one of the findings above when the blocks were designed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40

   * - Case
     - Failing case
     - Finding
     - Outcome
   * - 1
     - The search keeps the bench's own supply, so a slow_cold run and a
       1.98 V crossing of one process may pick different codes.
     - DR-13
     - Fixed. The search deck sets 27 C and 1.80 V after the corner's
       header, and every bench prints trim_code.
   * - 2
     - The rows bound after extraction are judged on the schematic alone.
     - DR-14
     - Fixed. The drawn cells have their layout keys and a configuration
       of kind analog each (DR-14).
   * - 3
     - The input cannot supply the current that the planned span needs at
       a of 150 kohm.
     - DR-15
     - Fixed. a and the ring's node load were chosen together, and vtof
       prints k and the ring current at each level.

3. Findings of the first circuit's review
=========================================

The first circuit as landed was read from its netlists and from a whole CI
run in a fresh clone on an eight-core machine of the development kind. The
table gives each finding in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-22
     - CI failed. conv gave no value at any corner within its 40 minutes,
       and every ngspice bench ran 2.6 to 3.0 times its recorded CPU time,
       the trim search alone near 12 CPU minutes.
     - Serious
     - The search measures f(1.8 V) of every code in one transient that
       steps the code, then f(0) only for the codes under the fmax bound,
       lowest first, and takes the lowest code inside the window. Its runs
       and those of ranges and startup hold the clock high, which moved the
       ring frequency by under 0.01%. Every bench's time limit is at least
       three times its measured time. A whole CI run took 19.4 minutes and
       the search 0.5 CPU minutes.
     - Run times, sections 1 and 2, and the whole CI run named there
   * - DR-23
     - The bias cell mirrors a follower of vt back into vt, a negative
       conductance close to the network's own. Where it wins, vt has two
       states or hysteresis, and neither loop's stability was shown.
     - Serious
     - A bench of the net conductance at vt over vt from 0.5 V to 1.4 V at
       every code and range, an up-and-down staircase of vin with the ring
       running, and both loops broken in .ac. The reference loop rang, and
       a 0.5 pF MIM capacitor on y now gives it 75 to 79 degrees. The
       follower loop's return ratio stays at 0.79 to 0.88. Under mismatch
       at fast_hot the net conductance kept 0.082 of the network's own in
       20 scratch draws, above zero but under the 0.1 held at typical.
     - bias bench, rows bias_conductance, bias_conductance_mismatch (5
       samples at typical), bias_hysteresis, bias_hysteresis_vt,
       bias_reference_margin and bias_follower_gain, every corner, and the
       planted fault fault_circuit
   * - DR-24
     - HD3 of -50.1 dBc at ff, 1.62 V, 125 C and -50.4 dBc at -40 C with
       the searched code.
     - Serious
     - The bias current falls with the supply and the ring's standing
       current at 0 V is the small difference of the bias and the network,
       so the ring ran near threshold at the low end. Wider reference output
       devices add about 1.2 uA of standing current. Three widths were
       tried (Failures, section 1).
     - Crossings, ``make crossings``, and Drift of the V-to-f curve
   * - DR-25
     - The crossings were run on tune and ring alone by the drift sweep,
       not with each block's shortest bench.
     - Moderate
     - ``make crossings`` runs vtof, ranges and startup at ss 1.98 V 125 C,
       ff 1.62 V at -40 C and 125 C, and tt with passives high and low,
       each with its own search at 27 C and 1.80 V.
     - Crossings
   * - DR-26
     - The start leak loads o0 alone, so stage 0 differs from the other
       seven in duty and delay.
     - Moderate
     - The leak is a cell of its own (dunlin_start), metered by vtof and
       held under 5% of the ring current, which took eight long devices in
       series in place of six. vtof prints the spread of the eight stages'
       duty cycles at 0 V and 1.8 V. In the whole CI run of commit 4d6f9d6
       the leak drew 0.9% to 2.7% of the ring current and the duty cycles
       spread by 3.0 to 5.6 points, largest at 0 V on stages 1 and 2 next
       to the leak. The spread is printed and bounded by no row.
     - vtof bench, row start_leak and figure duty_spread_pct, every corner

4. Findings of the model
========================

The model bench gave the converter its first dynamic figures, and two of
them differ from what the plan's budgets assumed. Neither misses a locked
row. The table gives each in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M-1
     - The plan budgets ring jitter and resistor noise under -80 dB. At
       typical the current noise into vt is 8.0 pA per root hertz, mostly
       from the bias cell's mirrors, against 0.64 from the network's
       resistors, which gives 20.8 ps of jitter a transition and limits
       SNDR near 60 dB.
     - Moderate
     - None needed for the rows. SNDR is 59.0 dB to 59.8 dB at the three
       corners against 50 dB, and 58 dB at typical still holds. The noise
       estimate and its parts are printed, and the datasheet says that the
       bias cell dominates.
     - model bench, rows sndr and sndr_typical, figures jitter_ps_rms,
       jitter_network_ps and network_pa_rthz
   * - M-2
     - With mismatched halves the halves' f(0) spreads over about 7 MHz and
       their second-order terms no longer cancel. HD2 reaches -54.2 dBc in
       one of five typical samples, and in five samples at fast_hot, run
       outside sign-off, -45.8 dBc with SNDR down to 45.3 dB.
     - Serious
     - Closed by DR-27 (section 5). The ring's standing current at 0 V is
       the difference of the bias cell's 29 uA and the network's 25 uA at
       vt, so one standard deviation of the bias current (4.1%) moved f(0)
       by about a quarter. In the whole CI run of commit 8ef5c26 the five
       samples at each corner gave SNDR from 57.6 dB to 61.9 dB, HD2 of
       -65.0 dBc at most (typical sample 5; -66.8 dBc at most at fast_hot)
       and an untrimmed offset of 1.9% of full scale at most, against
       -54.2 dBc at typical, -45.8 dBc at fast_hot and about 12% before.
     - model bench, rows sndr_mismatch and hd2_mismatch

5. Findings of the fourth review
================================

The whole specification as built was read from its netlists with the kit's
matching constants, and from a clean-clone CI run beside ten held-out
mismatch draws of the model bench at fast_hot and eight at slow_cold. The
revised plan was then read once more against its budgets. The table gives
each finding in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-27
     - At 0 V the ring's standing current (about 4.6 uA) is the bias
       current (29 uA) less the network's (25 uA), so a bias error reaches
       f(0) about six times larger. The follower mirror (4 x 1 um into five
       devices of 4.4 x 1 um) carried most of the bias current's 4.1% sigma.
       Held-out draws at fast_hot gave SNDR 49.5 dB to 58.2 dB.
     - Serious
     - One reference, dunlin_bias_ref, serves both halves, so its error is
       common and cancels in the difference. Each half's dunlin_bias has
       long output devices (216 um2 in all) and a follower mirror near
       unity (192 into 160 um2, Rf halved), sized for about 0.55% of the
       bias current per half at 1 sigma. The long devices lost the rise
       with supply that the old short ones had, so a 1.3 Mohm
       res_high_po from p to ground restores it (Failures, section 1);
       the reference is therefore not independent of supply, as the
       plan's section 3 asks, and its slope is a design choice that
       holds fast_hot's standing current. Forty scratch operating points
       of two halves on one reference gave 0.46% a half at 1 sigma at
       typical, 0.38% at fast_hot and 0.59% at slow_cold, and ten
       samples of the bias bench at fast_hot 0.31% a half against 2.24%
       before (figure mismatch_pct). The current noise at vt fell from
       8.0 to 3.6 pA per root hertz at typical, and power at typical
       rose from 446 uW to 518 uW against 600 uW. The follower's peak
       return ratio is 0.812 to 0.833 at the three corners (row
       bias_follower_gain, at most 0.9), against 0.884 at fast_hot
       before, and the reference loop's phase margin 77.3 to 77.8
       degrees with every gate on p. The noise, power, return ratio and
       margin are from the whole CI run of commit 8ef5c26.
     - bias bench, figure mismatch_pct; model bench, rows sndr_mismatch and
       hd2_mismatch at every corner
   * - DR-28
     - The trim search simulated one instance, so under mismatch the code
       was chosen for one half and the other half's fmax, span and HD3
       were judged by nothing.
     - Serious
     - In a mismatch sample the search simulates both halves on the
       shared reference in each of its decks and keeps a code only if
       the worse half meets the window, the higher f(1.8 V) and the
       smaller span. Nominal runs, whose halves are equal, simulate one.
       In five typical samples the search's f(1.8 V) of each half at the
       chosen code agreed with the model bench's own 1.8 V level within
       0.09%, so both decks draw the same devices.
     - model bench, rows fmax_mismatch, span_mismatch and hd3_mismatch
   * - DR-29
     - Only the range ratio and the bias conductance were judged over
       mismatch.
     - Serious
     - Rows of the design's own: sndr_mismatch (at least 50 dB, five samples
       at each corner), and the worse half's fmax (fast_hot), span
       (slow_cold) and HD3 (slow_cold and fast_hot), five samples each, from
       the model bench's V-to-f levels of both halves (nine cosine-spaced
       levels, 1.9 V and 1.98 V). All met in the whole CI run of commit
       8ef5c26, worst samples:
       sndr_mismatch 57.57 dB (fast_hot sample 2), fmax_mismatch
       42.01 MHz (fast_hot sample 1), span_mismatch 23.44 MHz (slow_cold
       sample 2), hd3_mismatch -55.34 dBc (fast_hot sample 5) and the
       stretch row hd2_mismatch -64.98 dBc (typical sample 5).
     - model bench, rows sndr_mismatch, fmax_mismatch, span_mismatch,
       hd3_mismatch and hd2_mismatch
   * - DR-30
     - The half was typed in four places and the stimulus in six, conv
       rewrote dunlin_half and dunlin_adc by parsing them, and the reduced
       deck clocked its latches from clkbuf_4 while the tree is clkinv_2 and
       clkinv_4.
     - Moderate
     - cells/dunlin_core.spice holds the half's analog core (tune, the
       half's bias, ring, start leak and wire loads), used by dunlin_half,
       the reduced deck and the noise deck. benches/stimulus.spice holds the
       supply, the 50 ohm clock drive, the 200 ohm sources, the static pins
       and their constants, and every deck includes it; dunlin/stimulus.py
       reads the constants from it. dunlin_adc has one supply pin a group,
       so conv meters power without rewriting a netlist, and the bias bench
       breaks its loops at ports. The reduced deck's latches are clocked
       through dunlin_clktree with the flip-flops' clock pins as
       capacitors.
     - every deck includes the two files; conv, vtof, ranges, startup,
       latch, bias and model at typical on the new files (figures in
       Failures and below)
   * - DR-31
     - fault_circuit_model reran conv, the longest bench, at every corner,
       and the whole run cost about 165 CPU minutes.
     - Moderate
     - The model fault aims at the model bench's sndr, a few minutes a
       corner. Its first slip, a ring wire load typed in pF in
       dunlin_core, stopped the ring in the trim search, so the bench gave
       no figure and sign-off counted no catch (Failures, section 5); it
       stays in as fault_circuit_model and stands in signoff/pending. A
       second slip, the lost line of the shared reference's supply-slope
       resistor, is fault_circuit_reference and took sndr at fast_hot to
       47.8 dB. The faults took 391 s of wall time in the whole CI run of
       commit 8ef5c26 against 1174 s before. That run still took 40.6
       minutes and 265 CPU minutes against 30 and 150: conv at three
       corners and the model at three corners with the fifteen samples of
       sndr_mismatch alone took 184 CPU minutes, and the plan's own budgets
       for them add up to 153.
       Open, in signoff/pending as ci_run_time, with the cuts tried in Run
       times, section 1.
     - Run times, section 1
   * - DR-32
     - The vt capacitor returns through about 5 kohm of local interconnect,
       stages 4 to 7 are drawn mirrored, the loop-end crossing loads o0 most,
       and the halves' resistor units are not interleaved.
     - Minor
     - The vt filter returns to vss on a met1 strap down the tie. Every
       ring stage is drawn alike, the crossing sits in a gap of its own
       between stage 7 and stage 0, and each node's run is padded to the
       heaviest: the extracted o0 to ob7 lie within +1.3% and -1.6% of their
       mean, against +14.8% and -6.5% before. The interleaved row of both
       halves stays open, because only one half is drawn.
     - ring_node_spread in signoff/dunlin_ring.toml (2% at most), and the
       tuning network's DRC, LVS and hd3 in signoff/dunlin_tune.toml
   * - DR-33
     - Range L doubles the input's weight, so the ring reaches 50 MHz, where
       the count folds back into range, well below 1.98 V in.
     - Serious for a monitor
     - ``make overrange`` sweeps both ranges from 0 V to 1.98 V at the three
       corners with the searched code and records the fold (Overrange).
       At commit a8b2fb4 range H
       stayed under 50 MHz up to 1.98 V at every corner (44.4 MHz at most,
       at fast_hot), and range L folded at 1.197 V at fast_hot, 1.298 V at
       typical and 1.694 V at slow_cold. The datasheet gives these as range
       L's overrange limits. The flag itself is later work.
     - Overrange, section 1; datasheet, section 3
   * - DR-34
     - Ten more model runs and two-half vtof runs with a both-halves search
       everywhere would take CI to about 42 minutes.
     - Moderate
     - The worse-half rows come from the model bench's own two-half levels,
       the search reads both halves only in mismatch samples, and the
       model fault replaces the conv fault. In the whole CI run of
       commit 8ef5c26 the fifteen samples
       took 7252 CPU seconds and the run 40.6 minutes (DR-31).
     - Run times, section 1
   * - DR-35
     - A 1% bias budget gives about -58 dBc of HD2 at fast_hot, and a
       unity follower mirror of 4 x 2 um units about 1.2%.
     - Moderate
     - The budget is 0.6% a half. Long devices (L = 4 um) with about three
       times that gate area reach it (DR-27).
     - bias bench, figure mismatch_pct; model rows at every corner
   * - DR-36
     - Every deck held one dunlin_bias per half, so a shared reference
       would have been simulated as two, and its loop's margin and start-up
       shown with half its gate load.
     - Moderate
     - The reference is a cell of its own with p a port of the half. Decks
       of two halves share one; decks of one half load p with the other
       half's output devices (vtof_other, drains held at 1.0 V). The bias
       bench breaks the reference loop at the follower's gate port with
       every gate on p, and times the reference's start-up with both
       halves. From rest the reference now settles in 477 ns to 658 ns
       with both halves' gates on p (reference_start_ns), and the
       startup row's worst case is 652 ns at slow_cold, against 1000 ns,
       in the whole CI run of commit 8ef5c26.
     - bias bench, rows bias_reference_margin and figure
       reference_start_ns; startup bench, row startup

6. Findings of the documents
============================

The table gives the finding in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D-1
     - Power omits the kit cells' junction and wiring capacitance, HD3 is
       worst off the sign-off corners, and the latch row stated no condition.
     - Minor
     - Stated in the datasheet, README and pending list.
     - Datasheet, sections 3, 4 and 10
