Regulator model
===============

The regulator model is a real-number SystemVerilog description of the whole
of kawa-boost: both doubler stages with their reservoirs and load, the
divider, the comparator with its trim DAC, the clock generator's skip logic
and the calibration logic ``rtl/calsar.sv``, which it runs unchanged.
Verilator builds it into a program that simulates milliseconds of regulation
in well under a second, so you can use it for load steps, long no-load
records and trim statistics that the transistor benches cannot afford.

Every figure in this document and every figure that the model program prints
comes from the model, unless the text names the transistors (schematic)
as its source. The model's parameters are fitted at typical from short block
simulations of the transistors, and the ``model`` bench compares the model
with the whole circuit at 50 uA.

Files
-----

==========================  =====================================================
File                        Contents
==========================  =====================================================
``model/regulator.sv``      The regulator model, with calsar instantiated
``model/model_params.sv``   Parameters, their schematic defaults and the file reader
``model/model_top.sv``      The runs (scenarios) of the model program
``model/calsar_bench.sv``   Self-checking testbench of the calibration logic
``model/typical.params``    Parameters fitted at typical by the ``model`` bench
``benches/model.py``        The ``model`` bench: block runs, fit, model, whole circuit
``mk/model.mk``             Make targets ``model``, ``model_records``, ``calsar_bench``
==========================  =====================================================

Building and running
--------------------

Build the model program and the logic testbench with::

    make model

which writes ``build/model/obj_model/model`` and
``build/model/obj_calsar/calsar_bench``. Verilator compiles with ``--binary
--timing`` and without ``-march=native``. The model program takes plusargs:

===================  ================================================================
Plusarg              Meaning
===================  ================================================================
``+params=FILE``     Parameter file, one ``name value`` a line, ``#`` starts a comment
``+scenario=NAME``   ``regulate`` (default), ``step``, ``open``, ``core`` or ``trim``
``+load_ua=X``       Load current in uA
``+settle_us=X``     Wait after CAL_DONE before the window (``regulate``, 20 us)
``+window_us=X``     Length of the averaging window (``regulate``, 200 us)
``+hold_us=X``       Time at each load level (``step``, 40 us)
``+from_mv=X``       Trim sweep, lowest offset (``trim``, -20 mV)
``+to_mv=X``         Trim sweep, highest offset (``trim``, 20 mV)
``+step_mv=X``       Trim sweep step (``trim``, 0.1 mV)
``+draws=N``         Number of gaussian offset draws (``trim``, 10,000)
``+sigma_mv=X``      Sigma of the offset draws (``trim``, 2.58 mV)
``+unit_sigma_pct=X`` Spread of one trim finger's current, in percent (``trim``, 0, an ideal DAC)
===================  ================================================================

An unknown parameter name, an unreadable line or a missing file stops the
program with a non-zero exit status. Every run starts with EN low, raises it
at 0.31 us (mid-cycle, as the whole-circuit benches do), calibrates with the
pump still, and then pumps.

Equations
---------

Time advances in half periods of CLK (125 ns at 4 MHz). At every CLK edge the
model first lets V+ droop over the half period, then acts on the edge, then
lets every capacitor share charge with its switch partner for the half period
that follows.

Doubler stages
~~~~~~~~~~~~~~

Each stage is the cross-coupled voltage doubler analysed as charge
redistribution in chapter 1 of *Two-phase and multi-phase voltage doublers
with frequency regulation*, cascaded as in the two-stage multi-phase doubler
of its chapter 3. Each of the two flying capacitors
of a stage holds a voltage Vc between its plates. A capacitor that delivers
has its bottom plate at the stage input Vin (VDD for stage 1, VMID for stage
2), so its top plate is at Vc + Vin and it shares charge with the stage
output Vout. A capacitor that refills has its bottom plate on ground and
shares charge with the stage input.

Complete sharing between a capacitor C and a node of capacitance Cn moves the
charge Cs (Va - Vb), with Cs = C Cn / (C + Cn). A switch of effective
resistance R moves only the share

    q = (1 - exp(-T/2 / (R Cs))) Cs (Va - Vb)

in each half period T/2, and the sharing goes on through skipped half-cycles,
because a skipped half-cycle leaves both branches still. R is fitted to the
core runs. It is an effective output resistance of the stage, well above that
of the drawn switches, and holds the stage losses that the model has no other
term for.

The delivering stage-1 capacitor stays on VMID for the whole half-cycle, so
of the charge that stage 2 draws from VMID (its refill and its delivery
through the bottom-plate driver), the share C1 / (C1 + CM), times its
settling factor, comes from that capacitor and the rest from the reservoir.

At a pump event the two branches swap. Three losses are charged there:

* Reverse charge: the capacitor that leaves delivery takes back the fraction
  k of the charge that it delivered, from the stage output.
* Bottom plate: the rising bottom plate draws a C1 VDD (stage 1, from VDD)
  and a C2 VMID (stage 2, from VMID), with one fitted ratio a.
* Drivers and clock: the charge per event of the VDD drivers and the clock
  generator from VDD, and of the VMID drivers from VMID.

The component values are those of ``cells/doubler_core.spice``:

=====================  ============  =========================================
Capacitor              Value         Node
=====================  ============  =========================================
C1, twice              200 pF        stage-1 flying capacitors
C2, twice              25 pF         stage-2 flying capacitors
CM                     200 pF        VMID reservoir
CP                     1,000 pF      500 pF load and 500 pF reservoir on VPLUS
=====================  ============  =========================================

Each is scaled by the corner's MIM factor (1.0 at typical).

Rails, load and divider
~~~~~~~~~~~~~~~~~~~~~~~

Over each half period V+ falls by (Iload + Idiv) T/2 / CP, with
Idiv = V+ / (5 Runit) for the divider of five equal rhigh units. The
compensated divider passes V+ to TAP at once, and the model takes TAP as
exactly V+ / 5. At DC the divider's ratio is 0.2000 at typical, and what TAP
loses against V+ / 5 in regulation is part of the comparator's regulation
offset below.

Comparator
~~~~~~~~~~

On the CLK rising edge, with EN high, the comparator decides

    DEC = 1 (pump)  when  Vin + n < Vtrip

where n is gaussian noise of sigma sn from a seeded generator, so every run
repeats. The trip point rises by one LSB per code, and the model has two
paths to it:

* While CAL is high both inputs sit on VREF, so Vin = 0 and
  Vtrip = Voff + LSB (code - 32), with both taken between the input pins.
* Once CAL is low, Vin = V+ / 5 - VREF, taken from the VREF source, and
  Vtrip = Vtap + LSBtap (code - 32 + 1/2). The half code step is the fixed
  half-LSB unit, which joins once calibration ends.

The second path holds what the search with CAL high never sees: the
divider's ratio error and the DC shifts of TAP (behind 480 kohm) and of VREF
(behind 10 kohm) that the sampling switches leave.

Clock generator and logic
~~~~~~~~~~~~~~~~~~~~~~~~~

On the CLK falling edge, when DEC and CAL_DONE are both high, the toggle
flip-flop changes the phase and a pump event happens. Otherwise nothing
switches. While EN is low the phase is held at its reset state. calsar
runs on CKL, the inverted CLK, with EN as its reset ``rst_n``, and takes DEC
on the same falling edge.

Supply current
~~~~~~~~~~~~~~

The model adds up the charge taken from VDD: the charge that the stage-1
capacitors take in refill, the charge that the stage-1 bottom-plate driver
passes while its capacitor delivers (equal to the charge delivered), the
bottom-plate, driver and clock charge per event, and the fixed currents of
the comparator (with the DAC bias) and of the idle clock generator. What stage
2 draws is paid by VMID, and so by stage 1. The divider current is drawn from
V+.

Parameters
----------

The ``model`` bench takes every parameter from block simulations of the
transistors at the corner that it runs at, and writes them to ``model.params``
in its run folder. ``model/typical.params`` holds the values of an earlier
typical run, listed below. The fit of the present bench lands elsewhere,
because the core runs now start from held levels (see the results below).
The corner itself gives VDD (1.2 V), VREF (0.6 V), the clock (4 MHz) and the
MIM factor (1.0).

=========================  ==========  ==================================================================
Parameter                  Typical     Source (transistor simulation in the ``model`` bench)
=========================  ==========  ==================================================================
stage1_switch_ohm          471 ohm     Fit to the core runs at 51 and 100 uA (VMID, V+, supply current)
stage2_switch_ohm          1,949 ohm   The same fit
bottom_plate_ratio         0.0226      The same fit. It also holds the driver losses under the plate load
stage1_reverse_pct         0.55 %      Core run at 100 uA, reverse charge of stage 1
stage2_reverse_pct         0.13 %      Core run at 100 uA, reverse charge of stage 2
divider_unit_ohm           612 kohm    Divider at V+ = 3.0 V, DC operating point, 3.0 V / (5 I)
comparator_offset_mv       0.608 mV    Comparator bench, trip between the pins at code 100000, less half an LSB
comparator_lsb_mv          0.695 mV    Comparator bench, (trip at 111111 - trip at 000000) / 63, between the pins
tap_offset_mv              -0.200 mV   Comparator bench with V+ / 5 - VREF source as input, at code 100000, less half an LSB
tap_lsb_mv                 0.770 mV    The same run, LSB
comparator_noise_mv        0.353 mV    Comparator noise bench, estimated from ``.noise``
comparator_ua              0.904 uA    Comparator bench, supply current with the DAC
clock_charge_pc            0.132 pC    Clock generator, 16 pumped against 16 skipped half-cycles
clock_idle_ua              0.502 uA    Clock generator, every half-cycle skipped
driver_vdd_pc              1.356 pC    Level shifters and drivers on wire loads, from VDD
driver_vmid_pc             1.974 pC    The same run, from VMID
=========================  ==========  ==================================================================

The core runs are ``benches/core.sp`` with its drivers, pumping every
half-cycle for 48 half-cycles from start levels that the model predicts, and
averaged over the last 8. The fit runs the model through the same case, from
the same start levels and over the same window, so the runs need not settle.
The 100 uA run weighs more than the 51 uA run, because each of its events
moves about the charge of an event in regulation at 50 uA with V+ near
3.1 V. It also gives the reverse charge, which at 51 uA, with V+ at
3.83 V, is 2.8 % (stage 1) and 4.8 % (stage 2) of the forward charge.

The comparator has two paths. While CAL is high both inputs sit on VREF, and
the search sees the trip point between the pins. In regulation TAP comes from
the divider behind 480 kohm and VREF from the system behind 10 kohm. Measured
from V+ / 5 to the VREF source, the trip point at code 100000 lies 0.78 mV
lower than between the pins (0.178 against 0.962 mV, in the run of the
results below), which is 3.9 mV on V+.
The model takes each path from its own run, so it divides V+ by exactly 5.

The divider's ratio and unit resistance come from a DC operating point with
V+ at 3.0 V. The rhigh bodies give the string a mode of about 5 us, and a
transient read 14 us after a 1 us ramp gave 0.19927 in place of the 0.2000
at DC (``doc/failures/model.rst``). The DC ratio and the TAP shift from the
comparator's own sampling (0.059 mV at typical with the 0.5 um input
switches of 25 December 2026, ``doc/offset_budget.rst``)
leave most of the 0.78 mV between the two paths unexplained. The comparator
deck steps V+ through its own divider, and that difference stays in the
model's regulation path.

Model bench
-----------

The command bench ``model`` (``benches/model.py``) runs at typical in CI. In
one run it:

1. builds the model with Verilator in its run folder,
2. starts the whole circuit at 50 uA (``benches/regulation.sp`` with its own
   cells, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and the kit's
   standard cells),
3. runs the block decks one at a time beside it: the two core runs, the
   comparator twice, the comparator noise, the clock generator, the drivers
   and the divider,
4. fits the core parameters, writes ``model.params``, runs the model at
   50 uA and prints the model's own figures,
5. waits for the whole circuit, reads it with ``meas/regulation.py`` and
   prints the schematic figures and ``error_mv``.

Each run has its own folder and its own ``.spiceinit`` (one thread). The
regulation deck co-simulates the calibration logic through
``build/calsar_cosim.spice`` (``make build/calsar_cosim.spice``), whose
``d_cosim`` model names ``$ROOT/build/calsar_cosim.vvp``. signoff replaces
``$ROOT`` only in its own decks, so the bench writes a copy of that file with
the project root in its place into the run folder ``whole`` and includes the
copy. ``meas/regulation.py`` reads the record's start and its count of pump
events from that run's log, ``whole/whole.log``.

A core run that stops is tried again from two other start levels. Any other
failed simulation, a missing figure or a failed model run ends the bench with
a non-zero exit status, and so does a whole-circuit run that stops with
"timestep too small". signoff then judges no figure of the bench. A
whole-circuit run that reaches its end, but from which ``meas/regulation.py``
takes no record (V+ not settled, too few pump events), leaves ``error_mv``
unprinted and the bench exits normally. Row ``model_error`` then fails as
unmeasured, and the model's own rows are still judged. The planted divider
fault is caught this way (``doc/failures/model.rst``).

At typical the bench took 5.8 minutes on two cores (``signoff sim
signoff/kawa_boost.toml model --corner tt``, 25 December 2026 at 22:27 UTC).
The whole circuit took 349 s on one, and the block runs about 6 minutes on
the other.

==================================  ===========  ==================================================
Figure                              Source       Meaning
==================================  ===========  ==================================================
the parameters above                transistors  Block runs, and the fit of the model to them
divider_ratio                       transistors  TAP / V+ at 3.0 V, DC operating point, printed only
core_fit_vmid_mv_51u (and 100u)     model        Model minus core run, VMID, in mV
core_fit_vplus_mv_51u (and 100u)    model        Model minus core run, V+, in mV
core_fit_supply_ua_51u (and 100u)   model        Model minus core run, supply current, in uA
vplus_model_v                       model        Mean V+ at 50 uA over 200 us, after 20 us
ripple_model_mv                     model        Peak-to-peak V+ over the same window
vmid_model_v                        model        Mean VMID over the same window
supply_model_ua                     model        Mean supply current over the same window
efficiency_model_pct                model        Output power over supply power
events_model_per_us                 model        Pump events per microsecond
trim_model_code                     model        Trim code after calibration
vplus_schematic_v                   transistors  Mean V+ of the whole circuit at 50 uA
ripple_pp_schematic                 transistors  Its peak-to-peak ripple
efficiency_pct_schematic            transistors  Its efficiency
error_mv                            both         vplus_model_v - vplus_schematic_v, in mV, signed
==================================  ===========  ==================================================

The row ``model_error`` holds ``error_mv`` to 20 mV at typical. Two rows
hold the model's own figures of the same bench to the specification's
limits: ``model_efficiency`` (``efficiency_model_pct``, at least 45 %) and
``model_vplus`` (``vplus_model_v``, 2.88 to 3.12 V). The planted fault
``divider_unit_short`` (every divider unit 8.64 um long in place of 864 um)
must fail ``model_efficiency``.

Results at typical
~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/kawa_boost.toml model
--corner tt`` on 25 December 2026 at 22:27 UTC, with the calibration logic
in co-simulation in the whole circuit (schematic) and the model fitted in
the same run (model). The whole circuit at 50 uA gave a mean V+ of 2.9977 V,
a ripple of 36.7 mV and an efficiency of 54.94 %, and CAL_DONE rose at
4.75 us. The bench printed ``error_mv = 1.778``, and printed the same
figures in CI run d1df53f, where the planted divider fault took
``model_efficiency`` to 18.7 % and was caught.

================================  ==========  ==========
Figure                            Model       Schematic
================================  ==========  ==========
Mean V+ at 50 uA                  2.9995 V    2.9977 V
Ripple at 50 uA                   50.1 mV     36.7 mV
Efficiency at 50 uA               55.34 %     54.94 %
Trim code after calibration       31
================================  ==========  ==========

The fit gave 416 ohm, 1,574 ohm and a bottom-plate ratio of 0.0174, against
471 ohm, 1,949 ohm and 0.0226 in ``model/typical.params``. The core runs
start from VMID and V+ held until 100 ns before pumping, where they used to
start from ``.ic`` 0.56 us before it, and the model now meets the 100 uA run
within 5.2 mV (VMID), 9.7 mV (V+) and 0.5 uA, and the 51 uA run within
13.6 mV, 51 mV and 4.8 uA. The 51 uA run gave a reverse charge of 2.84 %
(stage 1) and 5.02 % (stage 2).

Earlier runs
~~~~~~~~~~~~

With the logic as kit cells, the whole circuit at 50 uA gave a mean V+ of 2.9967 V, a ripple of 32.2 mV
and an efficiency of 54.76 % (schematic). CAL_DONE rose at 4.75 us.

================================  ==========  ==========
Figure                            Model       Schematic
================================  ==========  ==========
Mean V+ at 50 uA                  2.9994 V    2.9967 V
Ripple at 50 uA                   47.6 mV     32.2 mV
Efficiency at 50 uA               54.56 %     54.76 %
================================  ==========  ==========

The schematic figures come from a run of the bench whose model still took the
comparator's trip point between the pins (``doc/failures/model.rst``), and
which printed ``error_mv = 16.93``. The model figures come from
``model/typical.params``, which the bench writes again unchanged, so the model
is 2.7 mV above the transistors. A later ``signoff sim`` of the whole bench
on 25 December 2026 printed ``error_mv = 2.638``, and so did the ``model``
bench in CI run 6248478. In the whole-circuit run the
comparator pumped at V+ = 2.9957 V and skipped at 2.9970 V, and the model's
regulation path puts the trip point at 2.9971 V. The model's ripple is 48 %
above the transistors', because its stage-2 events each carry about 29 pC
(1.73 events a microsecond) where the transistors carry 24 pC (2.1 a
microsecond), with VMID at 2.082 V against 2.077 V. The cause is not known.
In the core runs every transfer completes within its half-cycle (the top
plates end within 2 mV of VMID and V+), and a stage-2 top-plate capacitance,
tried as a fitted share of the plate swing, came out at 0.4 % and changed
nothing. Ripple figures from the model are therefore pessimistic.

In the core fit of those runs the model met the 100 uA run within 0.5 mV
(VMID), 2.7 mV (V+) and 0.7 uA, and the 51 uA run within 9.4 mV, 52 mV and
1.2 uA. With V+ at 3.83 V the model's stage 2 delivers more than the
transistors do, which may be the same gap.

Records
-------

These records were made with the parameters of ``model/typical.params`` by::

    make model_records

which runs the model program four times and writes each log to
``build/model/records/``. The figures below come from the model of commit
32be1a0 (unchanged since), run again on 25 December 2026 with the same
result. Every figure in this section comes from the model.

==============================================  ==============
Record                                          Model
==============================================  ==============
Load step 0 to 50 uA, lowest cycle average      2.9823 V
Load step 50 to 0 uA, highest cycle average     3.0276 V
No load over 2 ms, mean V+                      3.0132 V
No load over 2 ms, ripple peak-to-peak          33.4 mV
No load over 2 ms, supply current               5.80 uA
No load, pump events                            33.5 per ms
50 uA over 200 us, mean V+                      2.9994 V
50 uA over 200 us, ripple peak-to-peak          47.6 mV
50 uA over 200 us, supply current               229.1 uA
50 uA over 200 us, efficiency                   54.56 %
==============================================  ==============

The load step holds each level for 40 us after 40 us at no load, and the
cycle average is taken over one CLK period. Both extremes lie inside the
2.88 to 3.12 V band.

Trim coverage
~~~~~~~~~~~~~

The trim DAC in the model is built like the transistor one: seven
thermometer segments of eight units for the three MSBs, binary groups of 4,
2 and 1 units for the three LSBs, and the fixed unit. Each finger has its own
weight around 1, and a code's trip point follows the sum of the weights of
the fingers that the code connects on each side. The trim run draws every
weight from a gaussian with the spread given by ``+unit_sigma_pct``, once for
the sweep and again for each yield draw. The records use 10 %, the spread in
weak inversion that the kit's mismatch gives a 1.2/1.3 um finger (3.1 mV of
threshold against an n UT of about 31 mV at slow). The trim sweep bench
estimates the spread from its code steps as well: 4.0 to 11.3 %, 7.9 % on
average, over its eight samples of the extracted cell at ss_1v08_0c (hand
run of ``signoff sim signoff/kawa_boost.toml trim_sweep``, 26 December 2026),
so 10 % is on the safe side.

The sweep sets the pre-calibration offset from -30 to +30 mV in 0.1 mV steps
(601 offsets), calibrates once at each with the comparator noise on, and
counts an offset as covered when the residual offset after calibration is at
most 3 mV. The yield run draws 10,000 offsets from a gaussian of sigma
2.58 mV, the pre-calibration sigma measured on the transistors at slow, and
calibrates each the same way. It also counts the draws whose DAC has every
code step positive.

================================================  ================
Figure (model, typical LSB 0.695 mV)              Result
================================================  ================
Offsets covered                                   -24.6 to +25.4 mV
Offsets not covered                               100 of 601, all beyond that range
Failures inside the covered range                 0
Worst residual inside the covered range           2.95 mV
Yield over 10,000 draws of sigma 2.58 mV          100.000 %
Worst residual over the draws                     1.56 mV
Draws with every code step positive               99.96 %
Smallest code step over the draws                 -0.06 LSB
================================================  ================

The covered range ends where the trim range ends, plus the 3 mV that the
budget allows. The typical LSB gives a trim range of about +-22 mV, so these
records do not stand in for the trim-range rows at slow. The old DAC of
binary groups and 0.3 um2 fingers (about 23 % spread) had a negative step at
the MSB in about 22 % of draws (``doc/failures/comparator.rst``).

Logic testbench
---------------

The logic testbench ``model/calsar_bench.sv`` runs ``rtl/calsar.sv`` inside
the regulator model and checks it. It is the signoff bench ``calsar``, whose
figure ``failures`` the row ``logic_bench`` holds to 0. Run it with::

    make calsar_bench

It takes about 14 s, most of it the Verilator build. It prints progress
lines, a ``FAIL`` line for each failed check, and ``failures = N``. A failed
build or a crash ends it with a non-zero exit status.

The testbench sets its own comparator: offset 0, LSB 1 mV and noise of
0.1 mV sigma, with the trial offset added to both comparator paths. The
ideal code for an offset Voff is the largest code whose trip point with CAL
high stays below zero input, which the search keeps:

    ideal = ceil(32 - Voff / LSB) - 1, limited to 0 ... 63

A final code passes when it lies within one code of the ideal code. With the
noise at a tenth of an LSB, the search lands on the ideal code itself except
where the offset lies within a few tenths of an LSB of a code boundary.

=========================================  ========================================================
Case                                       Checks
=========================================  ========================================================
EN rising at 16 phases of CLK              Phase 0 is exactly on the CLK rising edge and phase 8
                                           exactly on the falling edge, where calsar clocks
EN dropped during the search               At each of the first 20 cycles, for 20 ns and for three
                                           periods. At once: code 100000, CAL high, CAL_DONE low.
                                           After EN returns, the code stays 100000 for two clock
                                           edges, then the search runs to the right code
Offsets from -40 to +40 mV, 0.25 mV steps  321 offsets, the ends beyond the trim range, where the
                                           code must stay at 000000 or 111111
Every search                               CAL_DONE within 40 CLK cycles of EN rising, CAL_DONE
                                           rises exactly once, the code and CAL do not move while
                                           CAL_DONE is high and EN stays high
=========================================  ========================================================

The last run made 2,771 checks with 0 failures. A copy of the logic whose
reset code was 010000 gave 671 failures. The checks cannot see metastability
in the synchronizer, because Verilator has two states, and they do not show
the majority vote at work, because the noise is small. The bench
``calsar_reset`` covers unknown outputs after reset in Icarus.
