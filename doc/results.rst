Results
=======

Every figure on this page comes from ``signoff run`` in CI run d1df53f
(``.ci/run`` on a clean clone of commit d1df53f, 51 minutes on eight
cores), from the schematic unless a line says otherwise. The comparator rows
of ``signoff/comparator.toml`` come from its extracted layout. The table of
rows is in ``README.md``, and the items still open stand in
``signoff/pending``.

Doubler core (core bench, no regulation)
----------------------------------------

Pumping every half-cycle at 51 uA from near-settled levels, which the bench
holds through 100 ohm until 100 ns before pumping starts:

========================  =========  =========  =========
Figure                    ss         tt         ff
========================  =========  =========  =========
open-loop V+ (V)          3.360      3.857      4.275
VMID (V)                  1.974      2.218      2.444
least refill overdrive    0.189 V    0.391 V    0.588 V
reverse charge per event  2.13 %     5.42 %     8.79 %
stress ratio              1.51       1.57       1.58
worst forward bias (V)    0.151      0.143      0.145
efficiency (%)            62.7       59.6       52.5
========================  =========  =========  =========

Start-up of the core from the supply ramp, the lsdrv block driving, pumping
every half-cycle from 12.06 us at 51 uA (row core_startup):

========================  =========  =========  =========
Figure                    ss         tt         ff
========================  =========  =========  =========
V+ after 32 us (V)        2.910      3.533      4.013
VMID after 32 us (V)      1.890      2.158      2.395
stress ratio              1.31       1.43       1.47
worst forward bias (V)    0.380      0.372      0.340
========================  =========  =========  =========

Comparator
----------

Schematic with its wire estimates (comparator bench):

========================  =========  =========  =========
Figure                    ss         tt         ff
========================  =========  =========  =========
offset at code 100000     0.81 mV    0.96 mV    1.03 mV
trip at code 000000       -18.3 mV   -22.0 mV   -28.0 mV
trip at code 111111       18.8 mV    23.5 mV    29.5 mV
LSB                       0.589 mV   0.721 mV   0.913 mV
decision time             20.7 ns    15.4 ns    16.3 ns
supply current            0.76 uA    0.95 uA    1.46 uA
========================  =========  =========  =========

Drawn and extracted (``signoff/comparator.toml``, SIGNOFF PASS): DRC clean
in the kit's deck, LVS match, 11,963 um2, trim LSB 0.461, 0.569 and
0.704 mV at ss, tt and ff. The planted layout fault (the half-LSB finger's
switch gated by CAL) is caught by LVS. On the extracted netlist the decision
takes 58 to 73 ns and the range at slow is -15.0 / +14.0 mV
(``doc/layout.rst``, ``doc/failures/comparator.rst``), so the models
configuration still simulates the schematic. The kit-rule script measured
0 LU.b and 0 wide-metal spacing violations on the drawn cell, with every N+
part within 2.85 um of a substrate tie (``make kit_rules`` in ``make test``).

Input-referred noise at slow, estimated from ``.noise`` (comparator_noise):
386 uV rms. The shift of TAP where the comparator samples it, against the
unloaded divider at code 100000 with CAL low (tap_charge), is +0.059, +0.060
and +0.065 mV at tt, ss and ff with the comparator skipping, and at most
+0.067 mV pumping, with a net charge of -0.0001 to -0.005 fC a period. Both
enter the offset budget of ``doc/offset_budget.rst``.

Offset and calibration (offset bench, 40 mismatch samples at ss)
-----------------------------------------------------------------

The comparator, clock generator and divider as transistors, the logic as RTL
in co-simulation, each trip point found by bisection. Every sample ran to the
end and calibrated: offset after calibration -1.31 to +0.71 mV (40 of 40
within 3 mV, and within the 1.5 mV stretch), before calibration a sigma of
2.59 mV (-3.93 to +5.07 mV), and no invalid search step in any sample. The
rows name the extracted comparator, so they stand open in
``signoff/pending`` although met here.

Whole circuit
-------------

Every analog block as transistors, the calibration logic as its gate netlist
in co-simulation behind kit cells (``README.md``). Every run finished, with
trim code 31 and no invalid search step unless a line says otherwise.

Start-up (20 uA load, supply ramp 10 us, EN at 12.06 us):

=============  ==========================================================
Corner         Result
=============  ==========================================================
tt             V+ 3.018 V, start-up 30.25 us, stress ratio 1.880, worst
               forward bias 0.355 V
ss_1v08_0c     V+ 3.012 V, start-up 37.75 us, stress ratio 1.920, worst
               forward bias 0.375 V
ff_1v32_70c    V+ 3.016 V, start-up 26.0 us, stress ratio 1.843, worst
               forward bias 0.344 V
=============  ==========================================================

Regulation (supply up from t = 0, VMID and V+ held until CAL_DONE at
4.75 us, load on with CAL_DONE). Mean and ripple over the settled record,
efficiency and supply current over the matched window:

=============  ========  ===========================================================
Corner         Load      Result
=============  ========  ===========================================================
tt             0         V+ 3.012 V, ripple 29.0 mV, supply 6.53 uA, stress
                         1.881, forward bias 0.275 V
tt             25 uA     V+ 3.004 V, ripple 31.0 mV, efficiency 53.46 %, stress
                         1.889, forward bias 0.278 V
tt             50 uA     V+ 2.998 V, ripple 36.7 mV, efficiency 54.94 %, stress
                         1.876, forward bias 0.271 V
ss_1v08_0c     0         V+ 3.009 V, ripple 21.5 mV, supply 4.64 uA, stress
                         1.929, forward bias 0.242 V
ss_1v08_0c     25 uA     V+ 3.000 V, ripple 24.9 mV, efficiency 58.46 %, stress
                         1.928, forward bias 0.230 V
ss_1v08_0c     50 uA     V+ 2.992 V, ripple 28.5 mV, efficiency 59.92 %, stress
                         1.912, forward bias 0.224 V
ff_1v32_70c    0         V+ 3.013 V, ripple 34.2 mV, supply 15.78 uA, stress
                         1.809, forward bias 0.255 V
ff_1v32_70c    25 uA     V+ 3.008 V, ripple 39.2 mV, efficiency 45.99 %, stress
                         1.839, forward bias 0.259 V
ff_1v32_70c    50 uA     V+ 3.003 V, ripple 41.9 mV, efficiency 48.97 %, stress
                         1.841, forward bias 0.260 V
=============  ========  ===========================================================

Load step (0 to 50 uA at 7.06 us, back at 12.06 us): the lowest cycle average
under load and the highest after release were 2.983 and 3.024 V at tt, 2.982
and 3.012 V at ss, and 2.987 and 3.017 V at ff.

Hold (regulation at 50 uA, slow, 8 mismatch samples): V+ 2.980 to 2.996 V,
ripple 23.0 to 29.9 mV, trim codes 20 to 35.

Calibration with the logic as its 74 kit cells: CAL_DONE 17.77 CLK periods
after EN at every corner, code 31, no invalid search step.

Regulator model
---------------

The ``model`` bench fitted the model to the block runs at typical and
compared it with its own whole-circuit run at 50 uA: mean V+ 2.9995 V in the
model against 2.9977 V on the transistors, ``error_mv = 1.778`` (row
model_error, at most 20 mV). The model's ripple at 50 uA is 50.1 mV against
36.7 mV and its efficiency 55.34 % against 54.94 % (``doc/model.rst``).

The model records at typical come from ``make model_records`` with
``model/typical.params`` (model), which hold the parameters of this run.

Calibration logic
-----------------

The self-checking testbench in the model (row logic_bench) made 2,771
checks with no failure, and the reset test in Icarus 46 checks with no
unknown output. The stock OpenROAD flow routed the logic with no violation,
and OpenSTA on its routed netlist with 5 % derate gave a worst setup slack of
79.2 ns and a worst hold slack of 0.126 ns over the slow and fast Liberty
(``doc/calsar_flow.rst``).

Planted faults
--------------

Each fault is a patch that ``signoff run`` applies to a copy. All four were
caught in this run.

=========================  ===================================  ==========================
Fault                      Slip                                 Caught by
=========================  ===================================  ==========================
fixed_switch_on_cal        half-LSB finger's switch on CAL      LVS of the drawn comparator
msb_group_half             MSB trim group from the 16-finger    comparator_range_high
                           array
divider_unit_short         divider units 8.64 um long, not      model_efficiency (model)
                           864 um
calsar_first_bit           search starts one bit below the MSB  logic_bench
=========================  ===================================  ==========================
