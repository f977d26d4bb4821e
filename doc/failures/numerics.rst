Whole-circuit simulation: design failures
=========================================

Every figure below comes from the schematic, in ngspice 45 with one thread a
run and the kit as installed (PSP 103.6 compiled for OSDI). Runs marked
*diagnosis* used a copy of a model or of a kit cell to find a cause; they
give no figure of the design, and the project never uses such a copy. Unless
a line names a CI run, the runs were made with ``signoff sim`` on 25 December
2026, in copies of the project that differ only in the setting named, with
seven to nine runs sharing eight cores, so each time in seconds per simulated
microsecond is the time of one core.

Whole-circuit runs stopped with "timestep too small"
----------------------------------------------------

Cause
~~~~~

One failed Newton solve is fatal with the kit's MOS models. After a time step
fails to converge, ngspice cuts the step by eight and tries again, but it does
not restore ``CKTrhsOld``, which still holds the last failed iterate. The
built-in devices take their first iterate at the new point from their
predicted states, whereas OSDI devices such as the kit's PSP evaluate at
``CKTrhsOld`` in every mode, so every retry starts from the failed iterate
and fails again until the step is below its minimum. This was read in the
ngspice-45 sources (``src/maths/ni/niiter.c``,
``src/spicelib/analysis/dctran.c``, ``src/osdi/osdiload.c``). ngspice's
convergence test rejects a NaN solution, so a NaN is never accepted as
converged. PSP 103.6 has no voltage limiting (no ``$limit`` in its Verilog-A),
which makes a failed Newton solve likely where a large step crosses a fast
edge.

The element that ngspice names (``douter`` of a stage-1 isolation box, or
node ``vdd``) is only the first element in its lists that fails its test. It
carries no information about the cause. The time of the stop does: the first
failed solve sat at one of three places in the clock period.

- 0.8 to 1 ns after a CLK edge, where the clock buffers and the logic's kit
  flip-flops switch.
- 8 to 17 ns after a CLK rising edge, in the comparator's regeneration.
- 43 to 51 ns after a falling edge in a pumped half-cycle at
  slow, about when the assist pair of the stage-2 drivers turns on. This was
  seen in variants J and H2 below.

Evidence from the logic as kit cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each line below is 30 runs: the three corners, ten phases of the clock, VDD
ramped in 1 us, EN at 2.06 us, 8 us simulated. The proxies are 1 or 17 kit
flip-flops (``sg13g2_dfrbpq_1``, each with an inverter from Q to D), the
comparator alone with its inputs 0.05 to 3 mV apart, and a chain of 60 kit
inverters. A run counts as failed when it stops before 8 us.

.. list-table::
   :header-rows: 1

   * - Options or change
     - 1 flip-flop
     - 17 flip-flops
     - Other proxy
   * - trap, reltol 1e-3 (ngspice defaults)
     - 20
     - 11
     - comparator 2, chain 13
   * - gear, reltol 1e-4, chgtol 1e-15, rshunt 1e12
     - 0
     - 0
     - comparator 0, chain 17
   * - gear, reltol 1e-4, chgtol 1e-15
     - \-
     - 0
     -
   * - gear, reltol 1e-4, chgtol 1e-14
     - \-
     - 30
     -
   * - gear, reltol 3e-4, chgtol 1e-15
     - \-
     - 12
     -
   * - gear, reltol 1e-3, chgtol 1e-15
     - \-
     - 21
     -
   * - gear, reltol 1e-3, chgtol 1e-15, trtol 1 (0.3)
     - \-
     - 7 (0)
     -
   * - trap, reltol 1e-4, chgtol 1e-15
     - \-
     - 4
     -
   * - gear, reltol 1e-3 (1e-4)
     - 12 (11)
     - \-
     -
   * - rshunt 1e12, 1e10, 1e9
     - 10, \-, 0
     - \-, 14, 11
     -
   * - abstol 1e-11, 1e-10, 1e-9
     - \-
     - 12, 10, 11
     -
   * - vntol 1e-5, 1e-4, 1e-3
     - \-
     - 11, 10, 6
     -
   * - itl4 100, gmin 1e-9 (results identical to the defaults)
     - 20, 20
     - \-
     -
   * - KLU
     - 19
     - 11
     -
   * - gear, truncation control off, fixed 1 ns (0.25 ns) step
     - \-
     - 1 (9)
     -
   * - other kit flip-flops: dfrbp_1, dfrbpq_2, sdfrbpq_1
     - \-
     - 11, 20, 20
     -
   * - *diagnosis*: gate current off (swigate 0)
     - 0
     - 0
     - chain 9
   * - *diagnosis*: gate-channel current off (iginv 0), overlap current off
     - \-
     - 1, 11
     -
   * - *diagnosis*: induced gate noise off (identical to the defaults)
     - 20
     - \-
     -
   * - *diagnosis*: the flip-flop's floating stack nodes held by 1 Gohm
     - 0
     - 11
     -

With the logic as its kit cells the tight set (gear, reltol 1e-4, chgtol
1e-15) had the best record on the clocked proxies, but the whole-circuit runs
still stopped at every corner, and each run took 80 to 120 s a simulated
microsecond (CI runs 0f41013 and 6248478).

Fix
~~~

Five changes together make every whole-circuit run finish:

1. The calibration logic runs as its gate netlist in Icarus through
   ``d_cosim`` (``build/calsar_cosim.spice``), behind kit input and output
   cells, in every long run. Its transistors are proven in a short deck of
   their own (``benches/calibration.sp``).
2. Every inner net of the comparator and the clock generator has an estimated
   wire load, which the schematics owed anyway. Without them a 1 ns grid
   (variant H below) stopped three runs of twelve in the comparator's
   regeneration, and with them (variant W) the same three runs finished.
3. A grid of breakpoints, 0.5 ns apart, covers 0 to 30 ns after each CLK
   rising edge and 0 to 8 ns after each falling edge, and a grid 1 ns apart
   covers 35 to 75 ns after each falling edge, where the assist pair of the
   stage-2 drivers turns on in a pumped half-cycle (``benches/time_grid.inc``,
   written by ``benches/time_grid.py``). After each breakpoint ngspice
   restarts with a step of a tenth of the spacing, so no step inside the
   windows exceeds about 0.2 ns, or about 0.5 ns in the assist window.
4. The options are gear with reltol 1e-3 and chgtol 1e-15. The tight charge
   tolerance stays: without it (variants E, I and J) runs stopped even on the
   grid. The calibration deck keeps reltol 1e-4 for its kit flip-flops.
5. The regulation, step, hold and calibration decks no longer start the pump
   from ``.ic``. The bench pulls VMID and V+ to their running levels through
   100 ohm until CAL_DONE rises (``benches/hold_start.inc``), so every node
   starts from an operating point of its own. With ``.ic`` the operating point
   failed at fast and in five of eight hold samples.

Variants
~~~~~~~~

The earlier measurements, made on commit 6337424 with the logic in Icarus and
the fixture's tight set: the start-ups at tt and ff finished with a 10 ns
maximum step (3.018 V in 30.25 us, 3.016 V in 26.0 us) at about 13 s a
simulated microsecond, three runs sharing the cores; at ss the start-up
stopped at 19.50 us (10 ns) and 20.50 us (1 ns), and finished with 0.25 ns
(3.011 V in 37.75 us, about 30 s a microsecond). The table below continues
from there. Grid windows are given as the span after the rising edge and the
span after the falling edge.

.. list-table::
   :header-rows: 1
   :widths: 8 34 22 22 14

   * - Variant
     - Setting
     - Deck, corner
     - Result
     - s per us
   * - base
     - tight set, 10 ns maximum step, no grid
     - startup tt
     - stopped 35.89 us
     -
   * - A
     - tight set, 0.25 ns maximum step
     - startup ss; regulation ss 50 uA
     - both finished (3.0112 V in 37.75 us; 2.9927 V)
     - 36; 41
   * - B
     - tight set, grid 0.5 ns over 25 and 8 ns
     - startup ss; regulation ss 50 uA, ff 0 uA
     - all finished (3.0117 V in 37.75 us; 2.9922 V)
     - 24; 29, 19
   * - C
     - tight set, grid 1 ns over 25 and 8 ns
     - startup ss; regulation ss 50 uA
     - both finished, the same figures as B
     - 22; 27
   * - D
     - gear, reltol 1e-3, chgtol 1e-15, grid 0.5 ns over 5 and 5 ns
     - regulation ss 50 uA
     - stopped 3.889 us, 14.5 ns after a rising edge
     -
   * - E
     - gear, reltol 1e-3, grid 0.5 ns over 5 and 5 ns
     - regulation ss 50 uA
     - stopped 6.386 us, 10.9 ns after a rising edge
     -
   * - F
     - trap, reltol 1e-3, grid 0.5 ns over 5 and 5 ns
     - regulation ss 50 uA
     - stopped 2.383 us, 8.5 ns after a rising edge
     -
   * - G
     - tight set, grid 0.5 ns over 5 and 5 ns
     - regulation ss 50 uA
     - stopped 10.392 us, 17 ns after a rising edge
     -
   * - H
     - gear, reltol 1e-3, chgtol 1e-15, grid 1 ns over 30 and 8 ns
     - the whole set (stopped at its third failure); regulation ss 50 uA and
       ff 0 uA alone
     - regulation tt 25 and 50 uA and startup ff stopped (15.5, 15.5 and
       16.6 ns after a rising edge); ss 50 uA and ff 0 uA finished
     - 13; 9.5
   * - I
     - gear, reltol 1e-3, grid 1 ns over 30 and 8 ns
     - regulation ss 50 uA, ff 0 uA; startup ss
     - ss 50 uA finished; ff 0 uA stopped 4.891 us (16 ns after a rising
       edge); startup stopped 23.13 us (1 ns after a rising edge)
     - 10
   * - J
     - gear, reltol 1e-3, grid 0.5 ns over 30 and 8 ns
     - regulation ss 50 uA
     - stopped 15.04 us, 43 ns after a falling edge
     -
   * - H2
     - as H, grid 0.5 ns
     - the whole set, 26 runs
     - 25 finished; startup ss stopped 26.80 us, 51 ns after a falling edge
     - 12 to 17
   * - W
     - as H, with the wire loads of the comparator and clock generator
     - regulation tt 25 and 50 uA, startup ff (H's three stops), then the
       whole set
     - the three finished; in the whole set regulation ff 0 uA stopped at
       6.392 us, 17.4 ns after a rising edge
     - 9 to 12
   * - final
     - as H2, with the wire loads
     - the whole set, 26 runs, twice, and in CI run d1df53f
     - all finished, with 0 invalid search steps; without load the record
       now starts after the second event (``doc/failures/lsdrv.rst``)
     - 11 to 17
   * - calibration
     - kit-cell logic, tight set, 0.25 ns maximum step
     - calibration tt, ss, ff
     - all finished, CAL_DONE after 17.77 periods, code 31, 0 invalid steps
     - about 130
   * - calibration
     - kit-cell logic, tight set, grid 0.5 ns over 30 and 8 ns
     - calibration tt, ss, ff
     - all finished, the same figures
     - about 70

Variant B and C keep the tight relative tolerance, under which the
truncation control already takes small steps through every edge, and finished
every run they were given, at twice the cost of the final setting. The final
setting keeps the looser relative tolerance and makes the steps small only
where a stop was seen.

Core start-up over 64 us
~~~~~~~~~~~~~~~~~~~~~~~~

The core bench alone (no logic, no comparator) stops the same way once its
start-up runs long enough: pumping 256 half-cycles from the supply ramp at
ss_1v08_0c, it stopped at 64.3 us, on an isolation diode of stage 1
(``signoff sim`` on 25 December 2026, schematic). With 128 half-cycles it
finishes at every corner, so row core_startup judges V+ after 32 us of
pumping.

Logic clock gated by EN
-----------------------

An EN gate on CKL by a plain NAND started the logic clock on the same edge
that released the logic's reset. Every flip-flop then saw reset release and
a clock edge together, and the runs stopped at EN. The gate is now the
latch that already held CAL_DONE: EN and CAL_DONE pass it only while CLK is
high, when the logic clock is low, so the clock can neither start nor stop
with a cut pulse. The logic's own two-stage synchronizer takes the reset
release.

Figures printed after an aborted run
------------------------------------

When the transient stopped, the first cut's control blocks still ran on the
partial waveforms and printed figures. Every whole-circuit deck now checks
the last time point against its stop time, or each checkpoint, and quits
with a message and no figure when the run fell short.

A run that stops at its initial point leaves no time vector. In CI run
0f41013 one hold sample did so, and the regulation deck's checkpoint loop
then resumed on no data until the bench's 60-minute limit, while the step
deck at ff printed the stress script's empty worst case. Each deck now sets
the last time to zero before it reads it, so such a run quits at once with no
figure (the same sample then ends after 38 s).

Deck variable named after a net
-------------------------------

The offset deck's trip search used ``let t0 = ...``, and ngspice keeps node
voltages as vectors of the same name, so the vector of net ``t0`` (trim bit
0) was overwritten before the code trace was written. The check of the
search then counted four invalid steps in a search that was correct. The
loop variable is now ``t_start``.

Stops at the assist edge with the segmented comparator
-------------------------------------------------------

With the segmented trim DAC, before its segments were merged, the submission
CI run of commit a8c6314 stopped the regulation run at typical and 25 uA at
13.80 us, and hold samples 1 and 7 at slow at 13.07 and 15.04 us, with
"timestep too small" on the deep-N-well diode of the core's isolated well.
The three stops lay 45.5, 68.3 and 40.0 ns after a CLK falling edge, in the
span where the assist pair of the stage-2 drivers turns on (variants J and H2
above stopped there too), outside the grid windows of the time. The
comparator of before the redraw had finished every run (CI run d1df53f),
which shows only that these stops depend on the whole netlist.

Fix: the grid gains breakpoints every 1 ns from 35 to 75 ns after each
falling edge. Copies of the three stopped decks (*diagnosis*: only the grid
line changed) ran past their stop times, the hold samples to the end of
their runs and the regulation deck to 16 us, where it was ended by hand.
With the merged segments the whole set of start-up, regulation, step, hold
and calibration runs then finished at every corner (hand run of ``signoff
sim``, 26 December 2026).
