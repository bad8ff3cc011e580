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
