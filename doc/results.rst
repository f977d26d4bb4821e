Results
=======

Every figure on this page comes from ``signoff run`` in CI run 8516eb2
(``.ci/run`` on a clean clone of commit 8516eb2, eight cores, 26 December
2026), from the schematic of every block, the comparator with its wire
estimates, unless a line says extracted or model. The drawn comparator is
judged alone in ``signoff/comparator.toml``. The table of rows is in
``README.md``, and the items still open stand in ``signoff/pending``.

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

=========================  ==================  ==================  ==================
Figure                     ss                  tt                  ff
=========================  ==================  ==================  ==================
offset at code 100000      0.93 / 4.16 mV      1.23 / 4.78 mV      1.80 / 6.45 mV
trip at code 000000        -18.1 / -19.1 mV    -17.1 / -18.1 mV    -14.1 / -15.2 mV
trip at code 111111        19.9 / 26.7 mV      18.9 / 27.8 mV      17.9 / 28.8 mV
LSB                        0.602 / 0.727 mV    0.571 / 0.729 mV    0.508 / 0.698 mV
decision time              8.3 / 14.0 ns       6.1 / 10.4 ns       5.4 / 9.0 ns
supply current             1.77 / 3.01 uA      2.09 / 3.48 uA      2.63 / 4.22 uA
=========================  ==================  ==================  ==================

Each cell gives the schematic with its wire estimates (comparator bench of
``signoff/kawa_boost.toml``), then the extracted layout (comparator bench of
``signoff/comparator.toml``). The drawn cell (``doc/layout.rst``) is clean
in the kit's DRC and in LVS, 6,602 um2, and ``signoff/comparator.toml`` gave
SIGNOFF PASS. The planted layout fault (the half-LSB finger's switch gated
by CAL) is caught by LVS. The kit-rule script measured 0 LU.b and 0
wide-metal spacing violations, with every N+ part within 14.83 um of a
substrate tie. The offset at code 100000 of the drawn cell misses its 1 mV
row at every corner (``signoff/pending``, comparator_layout).

The trim sweep over eight mismatch samples at slow gave a smallest code step
of 0.327 LSB (row trim_monotonic). Input-referred noise at slow is 150 uV
rms (comparator_noise), and the sampling holds TAP 0.23 to 0.26 mV above
the unloaded divider where the comparator samples it (tap_charge,
``doc/offset_budget.rst``).

Offset and calibration (offset bench, mismatch samples at ss)
-------------------------------------------------------------

The comparator schematic, the clock generator and divider as transistors,
the logic as RTL in co-simulation, each trip point found by bisection. All
40 samples calibrated to -0.51 to +0.51 mV (rows offset_cal and
offset_cal_stretch met), from -2.58 to +4.62 mV before calibration (sigma
1.70 mV). No sample took an invalid search step. Six samples of the
extracted cell, run by hand in a copy of the configuration with the
comparator's layout key, calibrated to -0.08 to +0.28 mV
(``signoff/pending``, offset_cal_extracted).

Whole circuit
-------------

Every analog block as transistors, the calibration logic as its gate netlist
in co-simulation behind kit cells (``README.md``). Every run finished, with
code 31 at every corner and no invalid search step.

Start-up (20 uA load, supply ramp 10 us, EN at 12.06 us):

=============  ==========================================================
Corner         Result
=============  ==========================================================
tt             V+ 3.011 V, start-up 32.00 us, stress ratio 1.881, worst
               forward bias 0.355 V
ss_1v08_0c     V+ 3.014 V, start-up 37.75 us, stress ratio 1.922, worst
               forward bias 0.375 V
ff_1v32_70c    V+ 3.020 V, start-up 26.25 us, stress ratio 1.845, worst
               forward bias 0.344 V
=============  ==========================================================

Regulation (supply up from t = 0, VMID and V+ held until CAL_DONE at
4.75 us, load on with CAL_DONE, record from 8 us after CAL_DONE). Mean and
ripple over the settled record, efficiency and supply current over the
matched window:

=============  ========  ===========================================================
Corner         Load      Result
=============  ========  ===========================================================
tt             0         V+ 3.012 V, ripple 28.8 mV, supply 7.68 uA, stress
                         1.880, forward bias 0.274 V
tt             25 uA     V+ 3.004 V, ripple 33.8 mV, efficiency 52.98 %, stress
                         1.875, forward bias 0.270 V
tt             50 uA     V+ 2.996 V, ripple 36.4 mV, efficiency 54.66 %, stress
                         1.874, forward bias 0.270 V
ss_1v08_0c     0         V+ 3.009 V, ripple 21.7 mV, supply 5.64 uA, stress
                         1.929, forward bias 0.242 V
ss_1v08_0c     25 uA     V+ 2.998 V, ripple 26.1 mV, efficiency 57.92 %, stress
                         1.914, forward bias 0.223 V
ss_1v08_0c     50 uA     V+ 2.990 V, ripple 31.1 mV, efficiency 59.57 %, stress
                         1.912, forward bias 0.224 V
ff_1v32_70c    0         V+ 3.015 V, ripple 34.1 mV, supply 17.00 uA, stress
                         1.809, forward bias 0.255 V
ff_1v32_70c    25 uA     V+ 3.009 V, ripple 37.6 mV, efficiency 45.48 %, stress
                         1.839, forward bias 0.259 V
ff_1v32_70c    50 uA     V+ 3.003 V, ripple 41.9 mV, efficiency 48.67 %, stress
                         1.840, forward bias 0.260 V
=============  ========  ===========================================================

Load step (0 to 50 uA at 7.06 us, back at 12.06 us): the lowest cycle
average under load and the highest after release were 2.975 and 3.022 V at
tt, 2.976 and 3.013 V at ss, and 2.977 and 3.017 V at ff.

Hold (regulation at 50 uA, slow, 8 mismatch samples): V+ 2.985 to 2.995 V
and ripple 24.7 to 28.7 mV in seven samples, trim codes 26 to 33. Sample 3
gave no figure, because the halves of its record differed by 5.3 mV while V+
still settled after CAL_DONE (``doc/failures/comparator.rst``).

Calibration with the logic as its 74 kit cells: CAL_DONE 17.77 CLK periods
after EN at every corner, code 31, no invalid search step.

Regulator model
---------------

The ``model`` bench fitted the model to the block runs at typical and
compared it with its own whole-circuit run at 50 uA: mean V+ 3.0023 V in the
model against 2.9956 V on the transistors, ``error_mv = 6.728`` (row
model_error, at most 20 mV). The model's ripple at 50 uA is 45.4 mV against
36.4 mV and its efficiency 55.04 % against 54.66 % (``doc/model.rst``).

The model records at typical come from ``make model_records`` with
``model/typical.params`` (model).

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

Each fault is a patch that ``signoff run`` applies to a copy. In CI run 8516eb2 every fault was caught: the three of
``signoff/kawa_boost.toml`` and the layout fault of ``signoff/comparator.toml``.

=========================  ===================================  ==========================
Fault                      Slip                                 Caught by
=========================  ===================================  ==========================
fixed_switch_on_cal        half-LSB finger's switch on CAL      LVS of the drawn comparator
segment_lines_swapped      set and clear lines of six           comparator_range_high
                           segments swapped
divider_unit_short         divider units 8.64 um long, not      model_efficiency (model)
                           864 um
calsar_first_bit           search starts one bit below the MSB  logic_bench
=========================  ===================================  ==========================
