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
:Fix: None yet. The open item is a higher f(0) on the upper codes, which
   would shorten every 0 V window.
:Run: ``signoff sim signoff/dunlin.toml vtof``, ``ranges`` and ``startup``
   at typical, slow_cold and fast_hot.
