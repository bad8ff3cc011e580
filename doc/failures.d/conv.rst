Clock tree duty cycle with kit clock buffers
   A first clock tree of one clkbuf_1 at the root and one clkbuf_4 per
   branch gave a duty cycle of 46.4% at the FDC pins at slow_cold (48.8% at
   typical), from a 50.0% source. The clkbuf cells pull up through weak
   pfet_01v8_hvt devices, so every output rise trails its fall and the
   high phase shrinks at each cell. The tree was rebuilt from clkinv_2 at
   the root and clkinv_4 per branch, whose pull-up and pull-down are
   matched, which gives 50.06% to 50.09% at the three corners. Shown by
   scratch runs of the tree at typical, slow_cold and fast_hot, first with
   stand-in loads (two dfxtp_1 and 4 fF for each cell), then with sixteen
   dunlin_fdc cells.

Conversion bench over its CPU budget
   The whole-converter transient (2.8 us of about 1,450 MOS devices) took
   about 40 CPU minutes with a 50 ps largest step, against 15 minutes for
   the search and the transient together. Device evaluation is about 80% of
   the time, near 5 us per device and iteration, with five Newton
   iterations per point, so only the number of time points can move. The
   largest step was raised to 0.2 ns, which moves the ring frequency by at
   most 0.1% against 50 ps (600 ns of the typical deck) and the level means
   by at most 0.075 count, of the order of the quantization of a 40-clock
   mean. The parts run was cut to 35 clocks and the bench's minutes were set
   from the measured time. The bench stays over its budget, mostly in the
   transient, and this remains a design item. Shown by scratch runs of conv
   at typical with both steps and code 3, by the sign-off run of conv at
   typical, and by 150 ns runs of the deck with the step and tolerances
   varied.

Conversion bench time after the step change
   The sign-off run of conv at typical took 18.3 CPU minutes, of which the
   trim search was 3.9, the whole-converter transient 12.7 and the separate
   power-parts run 1.7. Each deck also spends 0.5 to 1 minute expanding the
   kit's model subcircuits before its analysis starts, and the transient
   needs close to six Newton iterations per time point whatever the step.
   The parts run was removed. The conversion deck now feeds each block group
   (tuning and ring, FDC cells, per half, and the clock tree) from a supply of
   its own, so the mid-scale level gives the total and its parts in one run.
   The relative tolerance was raised to 2e-3, which saves about 10% of the
   Newton iterations. Against a 50 ps step on a 200 ns deck, the ring periods
   moved by 0.14% at most with 0.2 ns and reltol 2e-3, by 0.56% with 0.3 ns,
   and by 2% with 1 ns, so the step stays at 0.2 ns. Gear integration and a
   looser abstol and vntol saved under 3% and were not kept. Shown by the
   sign-off runs of conv at typical before and after, and by 200 ns runs of
   the conversion deck with each setting.

Larger conversion time step saves nothing
   A largest time step of 0.5 ns in place of 0.2 ns took the conversion
   transient at typical from 12.4 to 12.1 CPU minutes, because the ring and
   FDC edges set the step, and moved the ring frequencies by up to 0.4%.
   The step stays at 0.2 ns. Shown by conv at typical on a copy of the tree
   with the larger step, against the same bench unchanged.

Clock edge cut by the end of the conversion run
-----------------------------------------------

:Symptom: With every drawn cell extracted, conv at slow_cold converted its
   five levels and fitted its polynomial, then failed with "clock pin edge
   at 2.803e-06 s is not whole".
:Cause: The run stops 1 ns after the last rising edge at the clock pin.
   The extracted latches load the clock tree more, and at slow_cold the
   edge at the FDC pins rose in 712 ps, so the last one had not reached 90%
   when the run stopped.
:Fix: The clock's shape is taken from edges at least half a period before
   the run's end. Read again from the same run, the duty cycle was 50.0%
   and the rise and fall times 712 ps and 536 ps at both branches.
:Run: ``signoff sim signoff/dunlin.toml conv --corner slow_cold`` at commit
   e080994, then its conv.raw read again by the bench's own functions.
