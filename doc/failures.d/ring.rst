Tuning network and ring
-----------------------

The runs named below are scratch runs of the reduced deck or of the ring fed
by a current source, made while the blocks were designed.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Symptom
     - Cause
     - Fix
     - Run
   * - Span at slow_cold near 17 MHz while f(1.8 V) at fast_hot passed
       45 MHz, with any trim code.
     - With minimum-length pull-ups vt spans 0.45 V to 1.05 V over the
       corners, and the frequency per uA of ring current differs 2.4 times
       between slow_cold and fast_hot.
     - Pull-ups of L = 0.5 um raise vt to 0.8 V to 1.3 V, and the spread
       falls to about 1.3 times.
     - Ring fed by a current source, 1.5 uA to 18 uA, at ss -40 C and
       ff 125 C.
   * - HD3 of -46 dBc at typical, with c3 negative.
     - The shunt conductance 3/a + R2 on vt takes a share of the input
       current that grows at the low end, where the ring's vt changes
       fastest, so the curve steepens there and flattens at the top.
     - A follower of vt across Rf, mirrored 5.5 times back into vt,
       cancels most of the shunt conductance. HD3 at typical became
       -72 dBc with code 2 in that run.
     - Reduced deck at typical, five levels, code 0, before and after.
   * - Bias output of 80 uA to 180 uA at some corners, with x near 0.1 V.
     - The start-up device pulled the mirror gate p to ground, which left
       the follower xmn2 with no drain voltage, so the loop could rest there.
     - The start-up device feeds x from p instead.
     - Operating point of dunlin_bias at nine process and temperature points.
   * - Bias current 8% higher at 1.98 V than at 1.62 V.
     - The start-up leg stayed on, because its sense device could not pull
       s down against the pull-up leg.
     - Three long pfets in series for the pull-up leg and a wide lvt sense
       device. The rise fell to 2% to 3%.
     - DC sweep of dunlin_bias over vt and vdd.
   * - Frequency still creeping 0.1% 500 ns after each level step.
     - The follower current of 0.9 uA charged about 3.8 pF of mirror gates
       (W = 16 um, L = 4 um), a time constant near 170 ns.
     - Mirror devices of W = 8 um, L = 2 um and twice the follower current.
       Levels now settle within about 100 ns.
     - Reduced deck at typical, period against time over five levels.
   * - f(1.8 V) of 46 MHz at fast_hot with code 0 and a span of 34 MHz.
     - a = 150 kohm gave more input current than the ring needs for a
       26 MHz span once the shunt was cancelled.
     - Units of 252.5 um, a = 165 kohm, which scales every current of the
       network and the bias by 0.9. Once the bias drift was made steeper
       (last entry), units of 240.5 um (a = 157 kohm) moved the margin back
       from fmax at fast_hot to the span at slow_cold.
     - Reduced deck at fast_hot, codes 0 and 2.
   * - Reference follower in triode at ss, -40 C, 1.62 V.
     - The pfet_01v8_lvt mirror at W/L = 1 needed a Vsg of 0.93 V, which
       left the follower 0.1 V of drain voltage.
     - Mirror devices of W/L = 4 and an lvt reference device of W/L = 8.
     - Operating point of dunlin_bias at ss -40 C.
   * - Search stopped with no ring frequency at 0.26 V on the slow process.
     - The window held 2.5 periods of the floor frequency, which can contain
       a single whole period, and two were required.
     - One whole period is required and the window holds 2.2 periods of a
       3 MHz floor, so it always contains one.
     - startup bench in a scratch run at slow_cold, trim search.
   * - From rest, the bias current came up about 1 us after the supply.
     - The start-up leg charged 4 pF of mirror gate through the reference
       resistor, and its sense device stayed on at slow_cold.
     - The start-up device pulls the mirror gate to ground through a long
       channel, the sense device watches y, and the mirrors use L = 2 um and
       L = 1 um. The reference is up 200 ns after the supply.
     - Supply ramp of dunlin_tune, dunlin_bias and dunlin_ring at three
       corners.
   * - From .op at slow_cold, 0 V, the ring held its o_k = ob_k midpoint for
       the whole run, and a 10 aC kick on o0 grew by only e in about 350 ns.
     - vt at slow_cold stays under the sum of the two thresholds, so at the
       midpoint every device is deep in weak inversion and the loop gain
       barely exceeds one. A 10% wider pull-down on one side did not help.
     - A leak of about 0.1 uA from o0 to vss, six long nfets gated by vt,
       pulls o0 off the midpoint. The ring now runs 200 ns after .op.
     - Supply ramp and .op of the three blocks at slow_cold, code 2.
   * - f(0) at slow_cold near 3.5 MHz and f(1.8 V) at fast_hot of 44 MHz,
       with the trim set at 27 C and 1.80 V.
     - The L = 2 um mirrors let the bias current rise about 5% from 1.62 V
       to 1.98 V, on top of a bias drift with temperature that was too weak.
     - A reference device four times wider, deeper in weak inversion, gives
       a steeper negative drift, about 0.5 uA more at slow_cold and 1 uA
       less at fast_hot.
     - vtof in scratch runs at the three corners.


Start leak over its bound at slow_cold
--------------------------------------

:Symptom: Once the leak was metered in a cell of its own, it drew 5.52% of the
   ring current at 0 V at slow_cold, against the 5% bound that keeps stage 0
   close to the other seven.
:Cause: At slow_cold the ring current at 0 V is lowest (2.05 uA) while vt,
   which gates the leak, is highest (1.10 V).
:Fix: Eight long devices in series in place of six. The leak fell to 3.4% at
   slow_cold, and the slow_cold start from rest stays near 0.42 us.
:Run: ``signoff sim signoff/dunlin.toml vtof startup --corner slow_cold,fast_hot``
   before (leak_pct 5.52 and 1.57) and
   ``signoff sim signoff/dunlin.toml vtof startup --corner slow_cold`` after
   (leak_pct 3.39, time_ns 423).

Drawn ring too slow for the trim window
---------------------------------------

:Symptom: With the drawn ring extracted, the search found no code on the slow
   process. Code 0 gave 24.7 MHz of span at ss and 27 C against the window's
   27.5 MHz.
:Cause: The ring's own wiring adds 2.1 fF to 2.6 fF to each node, about 20%
   of its load, and lowers every frequency by about 16%. The estimated loads
   of the schematic stood for the runs to the FDC cells alone, and the
   window had been set from schematic runs with 7% to spare.
:Fix: The layout was tightened first (drains at minimum length, narrower
   runs), which raised the span only to 24.7 MHz from 23.8 MHz. The window's
   span bound was then taken again from the extracted ring. At ss the span
   falls by 5.5% from 27 C and 1.80 V to slow_cold, so 22 MHz at 27 C holds
   the 20 MHz row. The fmax bound stays at 40.5 MHz.
:Run: ``signoff run signoff/dunlin_ring.toml`` (search failure at slow_cold),
   a scratch run with code 0 forced at slow_cold (23.3 MHz extracted against
   28.0 MHz on the schematic), then
   ``signoff sim signoff/dunlin_ring.toml vtof --corner slow_cold``.

Configurations of the drawn cells searched other codes
------------------------------------------------------

:Symptom: In the first whole CI run, the vtof bench of signoff/dunlin_tune.toml
   chose codes 2, 1 and 3 at typical, slow_cold and fast_hot, where every bench
   of signoff/dunlin.toml chose 0, 0 and 1.
:Cause: That configuration took the ring from its schematic, about 19% faster
   than the drawn ring, so code 0 passed the search's fmax bound.
:Fix: ``make layout`` also writes the extracted netlists of both drawn cells,
   and each drawn cell's configuration includes the other's extracted netlist
   in its bench. The tuning network's configuration then chose codes 0 and 1
   at typical and fast_hot, as sign-off does.
:Run: ``bash .ci/run`` in a fresh clone at commit 4d6f9d6, then
   ``signoff sim signoff/dunlin_tune.toml vtof --corner typical,fast_hot``.

Drawn ring's node capacitances spread by 15%
--------------------------------------------

:Symptom: With the last four stages drawn mirrored and the loop-end crossing
   beside stage 0, the extracted wiring was 2.63 fF on o0 and 2.14 fF on o4
   against a mean of 2.29 fF (+14.8% and -6.5%). A first redraw with every
   stage alike put o5 and ob5 15% to 17% above the mean.
:Cause: The crossing loaded o0 and ob0, and the mirrored stages wired their
   runs differently. In the redraw, the long leftward run lay between two
   parallel tracks and coupled 0.4 fF more to each.
:Fix: Every stage is drawn alike, the crossing sits in a gap of its own
   between stage 7 and stage 0, rightward runs take the middle of three
   tracks and leftward runs the outer two, and each node's reach is padded
   to the heaviest. The spread is +1.3% and -1.6% (ring_node_spread), at the
   cost of 0.71 fF more wiring a node: the span at slow_cold fell from
   23.63 MHz to 22.51 MHz against the 20 MHz row.
:Run: ``signoff extract signoff/dunlin_ring.toml`` of each draft, then
   ``signoff run signoff/dunlin_ring.toml``.
