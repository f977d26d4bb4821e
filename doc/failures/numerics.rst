Whole-circuit simulation: design failures
=========================================

Every figure below comes from the schematic, in ngspice 45 with one thread.

Whole-circuit runs stop with "timestep too small"
-------------------------------------------------

The whole-circuit decks (startup, regulation, step, hold) stop with
``Timestep too small`` a nanosecond or so after a CLK edge. ngspice names a
diode of an isolbox on VDD (``xwell1``: ``douter`` or ``dinner``) as the
trouble, or records no cause. That diode is reverse biased or at zero bias, so
the name only says that Newton's iterations swung the VDD node; the element
that starts the swing is not found yet.

What was run, on the startup deck at typical with calsar as kit cells, each to
45 us:

- default tolerances, trap; reltol 5e-3 with vntol 5e-5, abstol 1e-11 and
  rshunt 1e11, trap and gear; reltol 2e-3 and 1e-3, gear: every one stopped
  between 4.9 and 12.9 us;
- the same deck with any one block replaced by resistors stopped nowhere in
  8 us, but a single short run of a chaotic failure proves nothing, so no
  block is blamed;
- gear, reltol 1e-4, chgtol 1e-15, rshunt 1e12 (the setting in
  ``benches/fixture.inc``) ran the regulation deck at typical and 50 uA for
  60 us, but stopped the startup deck at 35.9 us, after calibration had ended
  at 16.5 us.

Earlier trials that did not help: gmin, abstol, itl4 = 100, a shunt capacitor
on every node, KLU against Sparse, a 10 nF board capacitor on VDD, and no
series resistance in the MIM capacitors.

Cause: not found yet. Fix: none yet. The rows that rest on these decks stand
in ``signoff/pending``. The next trials are estimated wire loads on every
inner node of the comparator, the level shifters and the clock generator
(which the schematics owe in any case), then the default tolerances again.

Whole-circuit runs too slow for CI
----------------------------------

With the tolerances above the circuit takes about 1,750 time points per
simulated microsecond, and each point evaluates every PSP device two or three
times. The startup deck with calsar as its 74 kit cells (about 860 MOS) took
62 s per simulated microsecond at typical, against 10 core-minutes for the
whole run in the plan. The regulation deck with calsar as RTL in co-simulation
took 21 s per simulated microsecond. The benches were cut: regulation 25 us
with a load and 35 us without, step 30 us, hold 25 us, startup 50 us with a
15-minute limit. ``doc/bench_times.rst`` has the figures.

Logic clock gated by EN
-----------------------

An EN gate on CKL, beside the done latch, was tried in the clock generator.
With it the co-simulated logic did not leave reset on the offset bench as the
bench expected, and the gate was taken out: CKL is gated by the done latch
alone, and the logic's own two-flip-flop synchroniser releases its reset.

No pump event without load
--------------------------

In CI run 4fbe635 (schematic, regulation bench, no load) the pump made no
event between 12 and 60 us at typical and at slow, so iq_noload has no window
of whole skip periods. At fast the same run gave events and 17.4 uA. Cause:
not found yet (V+ staying above the trip point that long is more than the
kick of one event explains). Fix: none yet. Row iq_noload stands in
``signoff/pending``.

Figures printed after an aborted run
------------------------------------

When the transient stops with "timestep too small", the control blocks of the
regulation, step and startup decks still run on the partial waveforms and
print figures (the slow step run printed 0 V). signoff reports the abort and
takes no figure from such a run, but the decks themselves should give none.
Fix, not made yet: quit before any measure when the last time point is short
of the stop time.
