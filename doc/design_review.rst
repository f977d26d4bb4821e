Design review
=============

The plan was reviewed before the design started, by reviewers who had only
the requirements and the plan. A second review of the plan, after the first
cut, added two cases (R2-1 and R2-2). Each finding below gives the failing
case, its severity, the fix, and the test or run that covers it. The figures
in the table come from the block benches as they were run while each block
was designed (schematic). The figures of the sign-off run are in
``doc/results.rst`` and may differ in the last digit; the state of each row
in that run is listed below the table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and its result now
   * - DR-1
     - Slow corner, 50 uA. With the stage-1 NMOS body at VSS its threshold
       rises to about 1.0 V against a refill gate drive of 0.93 to 1.08 V,
       so V+ open-loop falls below 3.0 V.
     - serious
     - Stage-1 NMOS in an isolated p-well with p-well and isolation at VDD.
     - Core bench at ss_1v08_0c, 51 uA, pumping every half-cycle: V+ open
       loop 3.357 V (budget 3.3 V), refill overdrive 0.189 V (budget
       0.1 V), each top plate refilled to 1.0795 V. With the p-well at VSS
       the same run gives 0.01 V of overdrive. Rows vplus_mean and
       vplus_mismatch at slow.
   * - DR-2
     - Fast corner, no load, regulating. A stage-2 branch that has just
       delivered holds only V+ - VMID, so with sharp edges its top plate
       falls far below the p-well and up to 3 x VMID - V+ appears across a
       switch.
     - serious
     - Stage-2 isolation at VMID. Slew-limited B2 edges (about 25 ns) with
       the pair crossing within 0.6 ns. Schottky clamps from VMID to both
       stage-2 top plates and from both to VPLUS, because the slew limit
       alone left 0.58 V of forward bias in skip mode.
     - Rows stress_ratio and stress_ratio_startup at every corner; the
       whole-circuit benches print forward_bias_max. Core bench, skip one
       in three at ff_1v32_70c: top plates 0.23 V below VMID and 0.25 V
       above V+, stress ratio 1.12.
   * - DR-3
     - Typical, 50 uA. A gap between the two bottom plates of a pair lets
       charge flow back from the stage output on every event.
     - serious
     - The non-overlap lives inside each driver (break-before-make last
       stages). The two plates of a pair cross together.
     - lsdrv bench: crossing gap 0.063 ns (stage 1) and 0.028 ns (stage 2)
       at typical, 0.57 ns worst at fast. Core bench: reverse charge 2.8%
       (stage 1) and 5.2% (stage 2) at typical. Row efficiency at typical.
   * - DR-4
     - Start-up. Stage 1 lifts VMID while VPLUS lags, so well junctions
       carry the start-up current, and an ideal load pulls VPLUS below
       ground.
     - serious
     - Schottky precharge diodes VDD to VMID, VDD to VPLUS and VMID to
       VPLUS. Isolation at VMID. The bench load draws its full current only
       above 0.2 V.
     - Startup bench: row stress_ratio_startup and the printed
       forward_bias_max over the whole start-up. Core bench start-up:
       0.375 V at slow and 0.343 V at fast, each difference of the rails
       at or below 0.34 V.
   * - DR-5
     - EN rises exactly on a CLK edge. Reset release in the recovery window
       can skip bits or lose the state, and sampling on the comparator edge
       takes each decision one code late.
     - serious
     - calsar is clocked 125 ns after each decision (the CLK falling edge,
       through clkgen's logic clock). Reset asserts at once and releases
       through two flip-flops. Every state leads to done.
     - Startup bench (EN mid-cycle at 12.06 us). Icarus reset test
       (``benches/calsar_reset.sv``): no unknown output, reset asserted and
       released mid-cycle, done within 40 cycles. Row logic_bench, the
       self-checking testbench in the regulator model
       (``model/calsar_bench.sv``): EN rising at 16 phases of CLK, two of
       them exactly on its edges, EN dropped and restored during the search,
       and 321 offsets across the trim range, 0 failures. The planted fault
       ``calsar_first_bit`` makes it fail.
   * - DR-6
     - The longest runs exceed the CI time.
     - serious
     - Regulation split into one run per load from near-regulated states,
       a separate step bench, a hold bench, a single-transient offset bench
       with the logic in co-simulation.
     - The run time printed by ``.ci/run``, and the table of seconds per
       simulated microsecond in ``doc/bench_times.rst``.
   * - DR-7
     - A keep-or-clear search ends 0 to 1 LSB from the trip point.
     - minor
     - One fixed unit on one side, off while CAL is high, shifts the result
       by half an LSB. Majority of three decisions on the last two bits.
     - Offset bench, 40 samples at slow: row offset_cal.
   * - DR-8
     - The LSB moves with gm/I over corners and temperature.
     - minor
     - The trim units are fingers on the input pair's own gates and tail,
       at the pair's length, so their current follows the pair's through
       every phase and corner. There is no separate bias.
     - Comparator bench at every corner (``doc/failures/comparator.rst``
       and ``doc/results.rst``).
   * - DR-9
     - The efficiency budget took VMID as 2 x VDD.
     - minor
     - Budget restated with the per-event charge of both stages.
     - Row efficiency at typical.
   * - R2-1
     - Slow corner, EN rises with VMID near 0.78 V. A stage-1 top plate
       must stay inside a window about 0.5 V wide while its bottom plate
       swings by VDD, so neither switch turns on and the wells carry the
       charge. Stage 2 behaves the same while VPLUS lags.
     - serious
     - Schottky clamps from each stage input to both of its top plates and
       from both top plates to its output, 200 fingers in stage 1 and 100 in
       stage 2. A 200 ohm rppd in series with each stage-1 bottom plate so
       that the first edges pass through the clamps.
     - Core bench start-up at slow and fast (see DR-4). The startup bench
       prints forward_bias_max from the supply ramp on.
   * - R2-2
     - Reverse charge from the slow B2 edges was missing from the headroom
       and efficiency budgets.
     - serious
     - Stage-2 switches halved (20 um NMOS, 40 um PMOS), because wide
       switches hold the old level longer while the plates move. The
       reverse charge is counted in the headroom figure, which comes from
       simulation.
     - Core bench: reverse charge 0.7/2.1% at slow, 2.8/5.2% at typical,
       5.9/8.6% at fast (stage 1/stage 2), within the 15% bound. V+ open
       loop at slow (DR-1) includes it.

Review of the first cut
-----------------------

The first cut's netlists and benches were read again, and its whole-circuit
runs repeated and varied. Nine findings followed, all serious.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - RV-1
     - Every whole-circuit transient stops with "timestep too small" at some
       corner, with every option set tried.
     - Superseded by LD-1 below: the logic in co-simulation, wire estimates
       on every inner net of the comparator and clock generator, a
       breakpoint grid after each CLK edge and held starting levels. The
       logic clock stays held while EN is low, and buffered.
     - Every whole-circuit run in CI; the table of variants in
       ``doc/failures/numerics.rst``.
   * - RV-2
     - Regulation, step and hold ran calsar in Icarus, whose shim cannot
       step back in time, through ideal bridges.
     - The long runs co-simulate the mapped gate netlist again (LD-1), but
       kit input and output cells now stand at its boundary, so no bridge
       drives an analog block. The logic as its kit cells is simulated in its
       own calibration bench at every corner.
     - Rows calibration_periods and calibration_search; rows
       startup_search, regulation_search, step_search, hold_search and
       offset_search.
   * - RV-3
     - The load ran from t = 0 while the pump waited for CAL_DONE, and the
       window opened on the recovery.
     - The regulation and hold load switches on with CAL_DONE. The record
       starts 8 us after CAL_DONE (LD-3), and a record whose halves (split
       at a pump event) differ by more than 5 mV in mean V+ gives no figure.
     - Rows vplus_mean, ripple_pp, vplus_mismatch; ``meas/regulation.py``
       and its tests.
   * - RV-4
     - No-load runs ended before a whole skip period, and the supply started
       at 0 V under ``.ic`` running levels.
     - Supply up from t = 0, VMID and V+ held at their running levels until
       CAL_DONE, and the run continues to the third event of the settled
       record (LD-4).
     - Rows iq_noload, vplus_mean and ripple_pp at no load.
   * - RV-5
     - The start-up deck could not report a start-up that ended after 40 us.
     - The run goes on in 5 us steps until the cycle average has held within
       2% for 10 us, up to 110 us, and the start-up time is the end of the
       last clock period outside 2% of the final level.
     - Rows function, function_tt, startup_us, stress_ratio_startup.
   * - RV-6
     - The fine staircase covered -2.9 to +3.5 mV effective.
     - Each trip point is found by bisection, over +-16 mV before
       calibration and +-8 mV after, seven steps each (0.125 mV bracket
       after calibration). Each step is set on a CLK falling edge and its
       decision read just before the next. The trip is the mean of TAP -
       VREF at the two bracketing samples, and a trip outside the range
       counts as not calibrated. The run is half as long as the staircases
       it replaced.
     - Rows offset_cal and offset_precal.
   * - RV-7
     - The comparator deck drove TAP from ideal resistors through an ideal
       precharge switch.
     - The divider cell from a V+ source through 10 ohm and 1 nF. The code
       000000 and 111111 blocks track in 1 mV steps, because TAP drifts
       about 0.3 mV a cycle after their large steps at fast and hot. The deck
       uses the whole-circuit options.
     - Rows comparator_lsb, comparator_range_low and _high,
       comparator_decision.
   * - RV-8
     - The efficiency window ignored the energy that VMID and V+ give up.
     - Window between pump events where V+ and VMID are back within 1 mV,
       else where V+ is, with the change of stored energy in both rails
       added to the efficiency and the no-load current.
     - Rows efficiency and iq_noload; ``meas/regulation.py`` and its tests.
       The energy balance at 50 uA and typical (``doc/energy.rst``) accounts
       for the measured input to within 0.55 % of it.
   * - RV-9
     - Loose steps flipped the logic's latches with no word in the log.
     - Every whole-circuit deck writes the trim code at each comparator
       clock, and ``meas/code_trace.py`` counts every step that the search
       cannot take: a code other than keep or clear and set the next bit, a
       hold other than two decisions (bits 5 to 2) or four (bits 1 and 0), a
       change after CAL_DONE. CKL is buffered for its 17 flip-flops.
     - Own rows on the count, 0 at every corner.

Review of the landed design
---------------------------

The landed design was read again, as cells, benches, sign-off configuration,
model, drawn comparator and documents, and its whole-circuit decks were rerun
with the logic in co-simulation. Eight findings followed, all serious.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by, and its result now
   * - LD-1
     - The whole-circuit rows stood open as 'tool:', with a reason that
       said ngspice accepts a NaN as converged, which it does not. One
       failed Newton solve is fatal with the kit's OSDI models, and the
       runs stopped at ss and tt.
     - The logic runs as its gate netlist in Icarus behind kit input and
       output cells. Every inner net of the comparator and the clock
       generator has an estimated wire load. A grid of breakpoints 0.5 ns
       apart covers 30 ns after each CLK rising edge and 8 ns after each
       falling edge, and one 1 ns apart covers 35 to 75 ns after each
       falling edge, with gear, reltol 1e-3 and chgtol 1e-15. The pump is
       held at its running levels until CAL_DONE in place of ``.ic``. The
       pending reasons say only what a run showed.
     - Every whole-circuit run in CI run 8516eb2 finished: 3 start-ups, 9
       regulation runs, 3 load steps, 8 hold samples, 3 calibrations with
       the logic as kit cells, and the model bench's own run. The table of
       variants in ``doc/failures/numerics.rst``.
   * - LD-2
     - The RTL in co-simulation never reset when EN was low from time zero
       with the logic clock held, so every output stayed unknown.
     - A wrapper (``benches/calsar_cosim.sv``) passes EN to the logic's
       reset through 1 ps. The product's reset is unchanged.
     - The Icarus reset test holds the wrapper in reset from time zero with
       the clock stopped: row logic_reset, 0 unknown outputs in 46 checks. Every whole-circuit
       run prints its code trace: 0 invalid search steps and code 31 at
       every corner.
   * - LD-3
     - Ripple and mean V+ came from the window whose ends matched within
       1 mV, 4 of 10 events at typical and 50 uA.
     - Mean V+ over the settled record from its first to its last pump
       event, and ripple from the first event to the end. The record starts
       8 us after CAL_DONE, once the divider has settled from the change of
       mode, and holds at least 20 pump events with load. The
       matched window serves only efficiency and supply current.
     - Rows vplus_mean and ripple_pp at every corner and load: mean 2.990
       to 3.015 V, ripple at most 41.9 mV (ff, 50 uA), met (CI run
       8516eb2). Hold sample 3 at slow still gave no figure, because its
       halves differed by 5.3 mV (``signoff/pending``).
   * - LD-4
     - The no-load runs ended after two events, so the fast corner gave no
       figure.
     - Without load the first event from the held state lifts VMID by about
       0.13 V at slow, so the record starts after the second event and runs
       to the third event after it, two whole skip periods. A record with
       fewer events gives no figure.
     - Rows vplus_mean and ripple_pp at 0 uA and iq_noload at typical:
       3.009 to 3.015 V, 21.7 to 34.1 mV, and 7.68 uA at typical, met (CI
       run 8516eb2).
   * - LD-5
     - offset_cal was reported met, but judged on the comparator schematic,
       while the row is on the extracted comparator.
     - CI run 5a3b98e gave the comparator its layout key in
       ``signoff/kawa_boost.toml`` and would have passed the CI limit, and
       on the drawn cell the CAL path and the operating path differed by up
       to 3 mV. The gates had not settled when tracking ended, so the input
       switches are now 2 um wide. An offset sample of the extracted cell
       still takes four to five times as long as of the schematic, so the
       models configuration keeps the schematic.
     - Row offset_cal on the schematic: 40 of 40 within 0.51 mV (CI run
       8516eb2), met. On the extracted cell 6 hand-run samples calibrated
       to -0.08 to +0.28 mV, and the 40-sample judgement stands in
       ``signoff/pending`` (offset_cal_extracted).
   * - LD-6
     - The trim fingers and their drain switches were too small for the
       matching that the search needs, the model's trim coverage took an
       ideal DAC, the documents claimed a replica bias, and the sweep mode
       of the comparator bench did not measure what it named.
     - The three MSBs are seven thermometer segments of eight units and the
       three LSBs binary groups, so no code step swaps more than 30
       fingers. Each unit is a 1.2/1.3 um finger per side (about 10 %
       spread) with its own drain switch, and the finger drains of a
       segment are joined, so a segment is one device of eight. A DC sweep
       of all 64 codes over eight samples at slow gives the smallest step.
       The model draws every unit's weight with a spread, and the documents
       state the DAC as built (fingers on the pair's own gates and tail).
     - Row trim_monotonic: smallest code step 0.327 LSB over eight samples
       at slow (CI run 8516eb2), met. Model: every step positive in
       99.96 % of 10,000 draws at 10 % spread (``doc/model.rst``).
   * - LD-7
     - The drawn comparator was wire-bound: extracted, its decision took 58
       to 73 ns and its trim range at slow shrank to -15.0 / +14.0 mV.
     - ``layout/comparator.tcl`` draws an array of eight-unit rows, plus and
       minus fingers interleaved, the pair in the middle rows, segment lines
       local to their rows, drain channels holding only the drain pair, and
       the StrongARM next to the array (6,602 um2 against 11,963 um2).
     - Comparator rows on the extracted cell: decision 9.0 to 14.0 ns, LSB
       0.698 to 0.729 mV, range -19.1 / +26.7 mV at slow, met; trip point at
       code 100000 4.78 mV (tt), 4.16 mV (ss) and 6.45 mV (ff), missed and
       open (CI run 8516eb2, ``doc/layout.rst``, ``signoff/pending``
       comparator_layout).
   * - LD-8
     - The model's divider ratio was read 14 us after a 1 us ramp, and no
       run showed that TAP takes no net charge from the clocked comparator.
     - The ratio comes from a DC operating point. The bench tap_charge
       measures the charge that TAP gives the comparator per clock period,
       and ``doc/offset_budget.rst`` budgets the shift, which calibration
       does not see.
     - Rows model_error and tap_shift (printed): 6.73 mV (model 3.0023 V,
       transistors 2.9956 V, CI run 8516eb2); TAP shift +0.23 to +0.26 mV
       at TAP.

State in CI run 8516eb2
-----------------------

Figures from the schematic of every block, the comparator with its wire
estimates, unless a line says otherwise. Every whole-circuit run finished.

- DR-1: core_headroom 3.360 V and core_overdrive 0.189 V at slow (core
  bench), met. vplus_mean at slow 2.990 to 3.009 V, met.
- DR-2: stress_ratio 1.809 to 1.929 over every corner and load, met;
  forward bias 0.223 to 0.274 V, met. The start-up gave 1.845 to 1.922 and
  0.344 to 0.375 V, met.
- DR-3 and DR-9: efficiency 54.66 % at typical and 50 uA, met (stretch 55 %
  missed). No-load supply 7.68 uA at typical, met.
- DR-4 and R2-1: startup_forward_bias 0.344 to 0.375 V, met.
- DR-5: every whole-circuit run calibrated to code 31 with no invalid search
  step; hold sample 3 gave no figure (``signoff/pending``).
- DR-6: the CI run took 72 min 37 s and 474 core-minutes of user time, against the
  60 minutes and 200 core-minutes aimed at (``signoff/pending``,
  ci_core_minutes).
- DR-7: offset_cal 40 of 40 on the schematic, met; open on the extracted
  comparator (LD-5).
- DR-8: comparator LSB 0.729, 0.727 and 0.698 mV at typical, slow and fast,
  range -19.1 / +26.7 mV at slow, decision at most 14.0 ns, extracted, met.
- R2-2: core_reverse_charge 2.13, 5.42 and 8.79 % at slow, typical and fast
  (core bench), met.
