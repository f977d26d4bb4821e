Results
=======

Every figure on this page comes from ``signoff run`` in CI run 5a3b98e
(``.ci/run`` on a clean clone of commit 5a3b98e, eight cores), from the
schematic of every block with the comparator as its extracted layout,
unless a line says otherwise. The run was stopped after 73 minutes, during
the offset samples, because it would have passed the CI limit, and sections
of benches that had not run yet keep the figures of CI run d1df53f, on the
comparator schematic of before the redraw. The core bench and the logic benches hold no
comparator, and their figures are those of CI run d1df53f. The table of rows
is in ``README.md``, and the items still open stand in ``signoff/pending``.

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

Extracted layout (comparator bench, ``signoff/comparator.toml`` and
``signoff/kawa_boost.toml``):

========================  =========  =========  =========
Figure                    ss         tt         ff
========================  =========  =========  =========
offset at code 100000     1.10 mV    2.80 mV    4.49 mV
trip at code 000000       -23.9 mV   -19.1 mV   -19.1 mV
trip at code 111111       23.8 mV    24.8 mV    27.9 mV
LSB                       0.758 mV   0.698 mV   0.746 mV
decision time             13.7 ns    9.9 ns     8.5 ns
supply current            2.82 uA    3.30 uA    4.00 uA
========================  =========  =========  =========

The drawn cell (``doc/layout.rst``) is clean in the kit's DRC and in LVS,
6,545 um2, and ``signoff/comparator.toml`` gave SIGNOFF PASS. The planted
layout fault (the half-LSB finger's switch gated by CAL) is caught by LVS.
The kit-rule script measured 0 LU.b and 0 wide-metal spacing violations,
with every N+ part within 14.83 um of a substrate tie. The offset at code
100000 misses its 1 mV row at typical and fast (``signoff/pending``).

Input-referred noise at slow (comparator_noise) and the shift of TAP where
the comparator samples it (tap_charge) had not run when CI run 5a3b98e was
stopped. On the comparator schematic of before the redraw (CI run d1df53f)
they were 386 uV rms and +0.059 to +0.065 mV (``doc/offset_budget.rst``).

Offset and calibration (offset bench, mismatch samples at ss)
-------------------------------------------------------------

The comparator extracted, the clock generator and divider as transistors,
the logic as RTL in co-simulation, each trip point found by bisection. The
29 samples that finished before the run was stopped gave offsets after
calibration from -7.22 to +1.68 mV, five of them beyond 3 mV, so offset_cal
misses on the drawn cell (``doc/failures/comparator.rst``). Before
calibration the sigma was 3.43 mV (-4.14 to +9.29 mV). No sample took an
invalid search step. The comparator schematic of before the redraw gave 40
of 40 within 3 mV (-1.31 to +0.71 mV, CI run d1df53f).

Whole circuit
-------------

Every analog block as transistors with the comparator extracted, the
calibration logic as its gate netlist in co-simulation behind kit cells
(``README.md``). Every run finished, with no invalid search step.

Start-up (20 uA load, supply ramp 10 us, EN at 12.06 us):

=============  ==========================================================
Corner         Result
=============  ==========================================================
tt             V+ 3.011 V, start-up 33.25 us, stress ratio 1.883, worst
               forward bias 0.355 V, code 29
ss_1v08_0c     V+ 3.011 V, start-up 40.25 us, stress ratio 1.921, worst
               forward bias 0.375 V, code 29
ff_1v32_70c    V+ 3.019 V, start-up 27.25 us, stress ratio 1.844, worst
               forward bias 0.344 V, code 28
=============  ==========================================================

Regulation (supply up from t = 0, VMID and V+ held until CAL_DONE at
4.75 us, load on with CAL_DONE). Mean and ripple over the settled record,
efficiency and supply current over the matched window:

=============  ========  ===========================================================
Corner         Load      Result
=============  ========  ===========================================================
tt             0         V+ 3.012 V, ripple 28.9 mV, supply 8.86 uA, stress
                         1.880, forward bias 0.275 V
tt             25 uA     V+ 3.003 V, ripple 32.7 mV, efficiency 52.46 %, stress
                         1.888, forward bias 0.278 V
tt             50 uA     V+ 2.995 V, ripple 37.8 mV, efficiency 54.34 %, stress
                         1.874, forward bias 0.272 V
ss_1v08_0c     0         V+ 3.007 V, ripple 21.6 mV, supply 6.73 uA, stress
                         1.928, forward bias 0.242 V
ss_1v08_0c     25 uA     V+ 2.996 V, ripple 23.7 mV, efficiency 57.39 %, stress
                         1.927, forward bias 0.230 V
ss_1v08_0c     50 uA     V+ 2.990 V, ripple 28.6 mV, efficiency 59.34 %, stress
                         1.911, forward bias 0.224 V
ff_1v32_70c    0         V+ 3.015 V, ripple 36.9 mV, supply 17.40 uA, stress
                         1.825, forward bias 0.264 V
ff_1v32_70c    25 uA     V+ 3.007 V, ripple 40.5 mV, efficiency 45.07 %, stress
                         **2.039**, forward bias 0.300 V
ff_1v32_70c    50 uA     V+ 3.001 V, ripple 42.2 mV, efficiency 48.42 %, stress
                         1.865, forward bias 0.264 V
=============  ========  ===========================================================

The stress ratio at fast and 25 uA misses its row (``doc/failures/lsdrv.rst``).

Load step (0 to 50 uA at 7.06 us, back at 12.06 us, CI run d1df53f): the lowest cycle average
under load and the highest after release were 2.983 and 3.024 V at tt, 2.982
and 3.012 V at ss, and 2.987 and 3.017 V at ff.

Hold (regulation at 50 uA, slow, 8 mismatch samples, CI run d1df53f): V+ 2.980 to 2.996 V,
ripple 23.0 to 29.9 mV, trim codes 20 to 35.

Calibration with the logic as its 74 kit cells (CI run d1df53f): CAL_DONE
17.77 CLK periods after EN at every corner, code 31, no invalid search step.
A hand run at slow with the comparator extracted gave the same 17.77 periods.

Regulator model
---------------

The ``model`` bench (CI run d1df53f) fitted the model to the block runs at
typical and compared it with its own whole-circuit run at 50 uA: mean V+ 2.9995 V in the
model against 2.9977 V on the transistors, ``error_mv = 1.778`` (row
model_error, at most 20 mV). The model's ripple at 50 uA is 50.1 mV against
36.7 mV and its efficiency 55.34 % against 54.94 % (``doc/model.rst``).

The model records at typical come from ``make model_records`` with
``model/typical.params`` (model), which hold the parameters of this run.

Calibration logic
-----------------

In CI run d1df53f the self-checking testbench in the model (row logic_bench) made 2,771
checks with no failure, and the reset test in Icarus 46 checks with no
unknown output. The stock OpenROAD flow routed the logic with no violation,
and OpenSTA on its routed netlist with 5 % derate gave a worst setup slack of
79.2 ns and a worst hold slack of 0.126 ns over the slow and fast Liberty
(``doc/calsar_flow.rst``).

Planted faults
--------------

Each fault is a patch that ``signoff run`` applies to a copy. In CI run
5a3b98e the layout fault of ``signoff/comparator.toml`` was caught. The run
was stopped before the faults of ``signoff/kawa_boost.toml``; the segment
fault replaces the MSB-group fault of the binary DAC, and the other two were
caught in CI run d1df53f.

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
