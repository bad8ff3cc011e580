Free ring's operating point is a latched state
   An operating point of one half at 0.9 V, meant to give the stages' trip
   point for the noise analysis, put o_k and ob_k together at 0.09 V on the
   even stages and 0.57 V on the odd ones. Those latched states are DC
   solutions of the ring, and the symmetric trip point is only one more,
   which the Newton iteration did not find. The noise deck now holds vt and
   the ring's supply at the running vt of the transient, ties the sixteen
   ring nodes to one swept source and takes the trip point where that
   source carries no current (0.37 V at typical). Shown by a scratch
   operating point of the half at typical.

Resistor noise check against the wrong floor
   The first noise run failed its own check that the tuning network's
   resistors make noise, because they carried 0.8% of the current noise at
   vt at 1 MHz against a floor of 5%. The resistors were not silent. They
   gave 0.64 pA per root hertz, which is 4kT times the network's conductance,
   while the bias cell's mirrors (xmp3 and xmp7, through mirror ratios of
   7.2 and 5.5) gave most of the 8.0 pA per root hertz. The check now
   compares the resistors' thermal noise with 4kT times the input path's
   conductance to vt, and the first runs gave ratios of 3.0 to 3.5. Shown by
   scratch noise runs at typical with 0.9 V in and code 0.

Model bench over its budget with mismatched halves
   A mismatch sample simulates both halves in one deck, and with nine levels
   and windows sized for a 3 MHz f(0) it took 394 to 421 CPU seconds against
   6 minutes. The windows now follow half the code's own f(0) from the
   search, and seven cosine levels feed the fourth-order fit, whose worst
   residual stays under 0.07% of the span. A sample then took 220 to
   266 s, and a corner, with one half, 116 to 130 s. Shown by
   ``signoff sim signoff/dunlin.toml model --corner typical`` with its five
   samples, run with both versions.

Decimator setup failure with the kit's adders
   The first routed decimator missed setup by 0.94 ns at the slow corner on
   the path from qp through the mark count to count.d. Synthesis had mapped
   the adders onto the kit's full-adder cells, which take about 1 ns a stage
   at ss, -40 C, 1.60 V. With ADDER_MAP_FILE left empty, abc builds the
   adders from gates and the routed slack is 0.88 ns. Shown by the flow
   bench.

HD2 with mismatched halves
   Under mismatch the halves' f(0) spreads from 6.5 to 13.8 MHz at typical
   and from 6.3 to 14.5 MHz at fast_hot, so each half works on another part
   of the ring's curve and the second-order terms no longer cancel in the
   difference. HD2 reached -54.2 dBc in one of five samples at typical,
   against the -55 dBc stretch row, and in five samples at fast_hot, run
   outside sign-off, -45.8 to -55.6 dBc with SNDR from 45.3 to 53.8 dB.
   With vt held at 1.03 V and 0 V in, the tuning network sank 24.8 uA in
   every typical sample, within 0.2%, while the bias cell's current spread
   from 27.5 to 32.1 uA, a standard deviation of 4.1% over ten draws. The
   ring's standing current at 0 V is their difference, about 4.6 uA, so one
   standard deviation of the bias current moves f(0) by about a quarter. No
   fix was made. The levers are the bias cell's matching (device area) and
   a smaller share of the network's current at vt, and either changes the
   drift and trim window. The stretch row stays printed as missed, and the
   datasheet gives the samples. Shown by
   ``signoff sim signoff/dunlin.toml model`` at typical and at fast_hot,
   five samples each, and by scratch operating points of two tuning networks
   and bias cells at a held vt with the typical samples' headers.

Model V-to-f with the clock held moves HD3
   To save CPU time in the mismatch samples, the model bench's V-to-f sweep
   was run with the clock held high, as the trim search runs. At typical
   that cut the nominal run from 194 s to 144 s, but the worse half's HD3
   moved from -65.1 dBc to -70.8 dBc and SNDR from 62.6 dB to 64.6 dB,
   because the clocked latches' kickback bends the curve that the model
   takes. The model's V-to-f keeps the running clock. Shown by the model
   bench at typical with two samples, on a copy of the tree with the clock
   held, against the same bench unchanged.

Planted ring wire slip gives no figure
   In the whole CI run of commit a8b2fb4 the faults check failed on
   fault_circuit_model, which types the wire load on o3 as 2.4 pF in place
   of 2.4 fF. Stage 3 then slows the ring so far that the trim search's
   window at 1.8 V holds no whole period, the model bench stops with an
   error at every corner, and sign-off counts a run with no value as no
   catch. The slip is found, but by no moved figure of the model. The case
   stays in and stands in signoff/pending. A second slip, the lost line of
   the shared reference's supply-slope resistor xrp, keeps the ring running
   and moves the model's figures: on a copy of the tree the model bench gave
   SNDR 47.8 dB and HD3 -48.0 dBc at fast_hot against the 50 dB row, and
   61.9 dB and 59.0 dB at typical and slow_cold. It is planted as
   fault_circuit_reference. Shown by that CI run and by
   ``signoff sim signoff/dunlin.toml model --samples 0`` at the three corners
   on the copy.

Whole CI run over the plan's time and CPU
   The whole CI run of commit 8ef5c26 took 40.6 minutes of wall time and
   265 CPU minutes on eight cores, against the plan's 30 minutes and 150 CPU
   minutes; the run of commit 21aa04a, before the mismatch rows, took 2704 s.
   Cause: the fifteen model samples of sndr_mismatch, which simulate both
   halves, took 7252 CPU seconds, and conv at three corners 3146; with the
   model's nominal corners these alone are 184 CPU minutes, and the plan's
   own budgets for them add up to 153. Fix: none found. The model fault now
   runs the model bench (391 s of faults against 1174 s), and the cuts tried
   before, each in the entries above and in section 4 (conv step and
   tolerances, the model's clock, the reduced deck's settling and level
   count), saved under the gap or moved figures. The run time stands in
   signoff/pending. Shown by that CI run, timed by GNU time (Run times).
   With every drawn cell extracted, the run of commit 89a4678 took 54.2
   minutes and 344 CPU minutes, of which conv and the model 215.

Model marks read as unknown after the pins were restored
   The logic bench's new pin cases reported the model's marks still unknown
   after range_l, the trim code and the supply were set back, although the
   marks printed as known hex values (81 and 1f). Cause: Icarus returned 1
   from ``$isunknown`` on the concatenation ``{model_p, model_n}`` inside
   the automatic task. Fix: the test reduces the marks with ``^`` and
   compares the result with 1'bx, in the logic bench and in the model
   testbench. Shown by ``signoff sim signoff/dunlin.toml logic`` before and
   after the change (4 failures, then 0).
