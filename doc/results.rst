Results
=======

Every figure on this page comes from ``signoff run`` in CI run 6248478
(``.ci/run`` on a clean clone of commit 6248478, 62 minutes on eight cores),
from the schematic unless a line says otherwise. Every figure that the
earlier CI run 0f41013 also made came out the same. The comparator rows of
``signoff/comparator.toml`` come from its extracted layout. The table of rows
is in ``README.md``, and the rows still open stand in ``signoff/pending``.

Doubler core (core bench, no regulation)
----------------------------------------

Pumping every half-cycle at 51 uA from near-settled states:

========================  =========  =========  =========
Figure                    ss         tt         ff
========================  =========  =========  =========
open-loop V+ (V)          3.355      3.854      4.273
VMID (V)                  1.973      2.217      2.443
least refill overdrive    0.188 V    0.390 V    0.587 V
reverse charge per event  2.1 %      5.3 %      8.7 %
stress ratio              1.51       1.57       1.58
worst forward bias (V)    0.151      0.144      0.146
efficiency (%)            62.3       59.4       52.4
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
offset at code 100000     0.83 mV    0.96 mV    1.02 mV
trip at code 000000       -17.9 mV   -21.2 mV   -27.3 mV
trip at code 111111       18.4 mV    22.5 mV    28.9 mV
LSB                       0.576 mV   0.695 mV   0.891 mV
decision time            19.9 ns    14.8 ns    15.8 ns
supply current            0.72 uA    0.90 uA    1.42 uA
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
387 uV rms, of which 377 uV is the noise that the input switches leave on the
gates and 90 uV the integration noise over 12.3 ns. Three times this is 39%
of the 3 mV calibrated offset budget, and the transient offset figures below
do not contain it (``doc/comparator_noise.rst``).

Offset and calibration (offset bench, 40 mismatch samples at ss)
-----------------------------------------------------------------

The comparator, clock generator and divider as transistors, the logic as RTL
in co-simulation, each trip point found by bisection. Every sample ran to the
end and calibrated: offset after calibration -1.34 to +0.81 mV (40 of 40
within 3 mV, and within the 1.5 mV stretch), before calibration a sigma of
2.58 mV (-3.95 to +5.05 mV). Trim codes 21 to 39, and no invalid search step
in any sample.

Whole circuit
-------------

Every analog block and calsar as transistors (calsar as its kit cells). A run
that stops with "timestep too small" gives no figure
(``doc/failures/numerics.rst``).

Start-up (20 uA load, supply ramp 10 us, EN at 12.06 us):

=============  ==========================================================
Corner         Result
=============  ==========================================================
tt             stopped at 13.38 us, during calibration
ss_1v08_0c     stopped at 12.50 us, during calibration
ff_1v32_70c    settled: V+ 3.016 V, start-up 26.0 us, stress ratio 1.84,
               worst forward bias 0.343 V, trim code 31, no invalid step
=============  ==========================================================

Regulation (supply up from t = 0, load on with CAL_DONE):

=============  ========  ===========================================================
Corner         Load      Result
=============  ========  ===========================================================
tt             0         stopped at 13.64 us, before its third pump event
tt             25 uA     stopped at 6.89 us
tt             50 uA     V+ 2.997 V, ripple 32.2 mV, efficiency 54.8 % (window of
                         four events in 2.25 us, stored energy 0.48 % of the
                         input), stress ratio 1.87, forward bias 0.268 V, code 31
ss_1v08_0c     0         stopped at 6.89 us
ss_1v08_0c     25 uA     stopped at 1.75 us
ss_1v08_0c     50 uA     stopped at 2.75 us
ff_1v32_70c    0         finished, but its only skip period ended 1 mV or more
                         away from where it began, so no window (stress ratio
                         1.83, forward bias 0.255 V)
ff_1v32_70c    25 uA     V+ 3.008 V, ripple 37.6 mV, efficiency 45.8 %, stress
                         1.84, forward bias 0.257 V
ff_1v32_70c    50 uA     V+ 2.999 V, ripple 30.9 mV, efficiency 48.3 %, stress
                         1.84, forward bias 0.258 V
=============  ========  ===========================================================

Calibration ended at 4.75 us in every regulation run that reached it, with
code 31 and no invalid search step.

Load step (0 to 50 uA at 7.06 us, back at 12.06 us): at tt the cycle-averaged
V+ stayed between 2.985 and 3.015 V (stress ratio 1.88, forward bias
0.269 V). The ss run stopped at 4.50 us, and the ff run stopped at its
initial point (the operating point with the pump at its running levels).

Hold (regulation at 50 uA, slow, 8 mismatch samples): sample 1 held V+ at
2.989 V with 22.5 mV of ripple and code 35. Samples 2, 3, 4, 5, 7 and 8
stopped between 0.50 and 3.50 us. Sample 6 stopped at its initial point and
quit at once with no figure.

Regulator model
---------------

The ``model`` bench fitted the model to the block runs at typical and
compared it with its own whole-circuit run at 50 uA: mean V+ 2.9994 V in the
model against 2.9967 V on the transistors, ``error_mv = 2.638`` (row
model_error, at most 20 mV). The model's ripple at 50 uA is 47.6 mV against
32.2 mV and its efficiency 54.56 % against 54.76 % (``doc/model.rst``). The
``model_fit`` bench, the same fit without the whole circuit, gave the same
model figures (rows model_efficiency and model_vplus).

The model records at typical come from ``make model_records`` with
``model/typical.params`` (model): load step 0 to 50 uA and back, lowest and
highest cycle average 2.982 and 3.028 V; no load over 2 ms, mean V+ 3.013 V,
ripple 33.4 mV, supply current 5.80 uA; every offset from -24.8 to +24.8 mV
calibrates to within 3 mV, and 10,000 offset draws with a sigma of 2.58 mV
all do, the worst residual being 1.56 mV.

Calibration logic
-----------------

The self-checking testbench in the model (row logic_bench) made 2,771
checks with no failure. The stock OpenROAD flow routed the logic with no
violation, and OpenSTA on its routed netlist with 5 % derate gave a worst
setup slack of 79.2 ns and a worst hold slack of 0.126 ns over the slow and
fast Liberty (``doc/calsar_flow.rst``).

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

