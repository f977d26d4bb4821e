Comparator offset budget
========================

The comparator decides on TAP against VREF once per CLK period. Before
calibration its offset is set by mismatch. The calibration logic then
searches the trim code with CAL high, so that both inputs sit on VREF, and
leaves the trip point within half an LSB of zero input. The
specification allows at most 3 mV of offset after calibration at 1.08 V,
slow, 0 C (row ``offset_cal``). What is left after calibration is the
residual of the search, the comparator noise, and every error that
calibration cannot see.

One such error is the shift of TAP under the comparator's own sampling
charge. While CAL is high, the input switches take INP from VREF, so the
search never connects TAP. Once CAL is low, the switches sample TAP every
period, and TAP sits behind 480 kohm. A net charge per period would move TAP
by its mean current times 480 kohm, and the ripple of the sampling can leave
TAP at a different level in the instant that it is sampled.

Budget at slow
--------------

Every figure below comes from ``signoff run`` in CI run 8516eb2, on the
schematic with the comparator's wire estimates as the models configuration
simulates it, at ss_1v08_0c: the comparator and comparator_noise benches
(A), the tap_charge bench (B) and the offset bench with 40 mismatch samples
(C).

.. list-table::
   :header-rows: 1

   * - Term
     - Value
     - Run
     - Seen by calibration
   * - Offset before calibration, one sigma
     - 1.70 mV
     - C
     - yes, removed within the trim range
   * - Trim range at slow (codes 000000 and 111111)
     - -18.08 to +19.85 mV
     - A
     - \-
   * - Trim LSB
     - 0.602 mV
     - A
     - \-
   * - Residual of the search, at most half an LSB
     - 0.301 mV
     - A
     - no
   * - Input-referred noise, one sigma (estimate)
     - 0.150 mV
     - A
     - no
   * - Input-referred noise, three sigma
     - 0.451 mV
     - A
     - no
   * - TAP shift where it is sampled, comparator pumping
     - +0.293 mV (1.467 mV at V+)
     - B
     - no
   * - TAP shift where it is sampled, comparator skipping
     - +0.262 mV (1.309 mV at V+)
     - B
     - no

The trim range covers the offsets before calibration with room to spare. It
reaches 10.6 sigma on the low side and 11.7 sigma on the high side.

After calibration the three terms that calibration does not remove add up,
taken linearly and with noise at three sigma, to 0.301 + 0.451 + 0.293 =
1.05 mV, a third of the 3 mV that the specification allows. The offset bench
(run C) found calibrated offsets of -0.51 to +0.51 mV in its 40 samples.
With its worst sample in place of the search residual, the sum is 0.51 +
0.451 + 0.293 = 1.25 mV. That bench is noiseless and reads the trip point at
the pins, so neither the noise nor the TAP shift is in its figures.

TAP charge
----------

The bench ``tap_charge`` (``benches/tap_charge.sp``) measures the charge that
the clocked comparator takes from TAP. It places two copies of the divider
cell and the comparator at code 100000 with CAL low, clocked at 4 MHz. Each
V+ comes from a source through 10 ohm with 1 nF, as in the comparator bench.
One V+ sits 50 mV above 3.0 V, so its comparator skips in every period, and
the other 50 mV below, so its comparator pumps in every period. Two more
divider cells on equal sources carry no load and give the reference level.
TAP is held at the unloaded level for the first twelve periods, and the
figures come from the last two windows of eight periods, the last of which
ends 8 us after the clock starts. Run it at the slow corner with::

    signoff sim signoff/kawa_boost.toml tap_charge --corner ss_1v08_0c

It takes about 80 s a corner on one core. The row ``tap_shift`` prints
``skip_sampled_shift_mv`` and gates nothing.

==========================  ====  ============================================================
Figure (each with skip\_    Unit  Meaning
or pump\_ in front)
==========================  ====  ============================================================
charge_fc                   fC    Mean net charge per CLK period into INP
current_na                  nA    The same as a mean current
mean_shift_mv               mV    Mean of TAP over whole periods, against the unloaded divider
mean_vplus_mv               mV    The same, referred to V+
mean_settle_uv              uV    Change of the mean shift from the window before
sampled_shift_mv            mV    TAP 20 ns before each CKC rising edge, against the unloaded
                                  divider, averaged over the window
sampled_vplus_mv            mV    The same, referred to V+
sampled_settle_uv           uV    Change of the sampled shift from the window before
dec_high                          Share of the window with DEC high
==========================  ====  ============================================================

A positive shift means that TAP is higher than the unloaded divider, so the
regulated V+ settles lower by the shift referred to V+.

All figures below come from the schematic, from the tap_charge bench in CI
run 8516eb2, with the 2 um input switches.

=====================  ==============  ==============  ==============
Figure                 tt              ss_1v08_0c      ff_1v32_70c
=====================  ==============  ==============  ==============
skip_charge_fc         -0.0049 fC      -0.0135 fC      -0.0118 fC
pump_charge_fc         -0.0046 fC      -0.0125 fC      -0.0143 fC
skip_current_na        -0.0195 nA      -0.0540 nA      -0.0471 nA
pump_current_na        -0.0185 nA      -0.0501 nA      -0.0572 nA
skip_mean_shift_mv     +0.0003 mV      +0.0142 mV      +0.0068 mV
pump_mean_shift_mv     -0.0001 mV      +0.0122 mV      +0.0091 mV
skip_sampled_shift_mv  +0.230 mV       +0.262 mV       +0.237 mV
pump_sampled_shift_mv  +0.228 mV       +0.293 mV       +0.237 mV
skip_sampled_vplus_mv  +1.149 mV       +1.309 mV       +1.186 mV
pump_sampled_vplus_mv  +1.141 mV       +1.467 mV       +1.184 mV
sampled_settle_uv      4.5 to 4.6      7.7             6.4 to 7.0
skip_dec_high          0.000           0.000           0.000
pump_dec_high          1.000           1.000           1.000
=====================  ==============  ==============  ==============

The net charge per period is at most 14 aC, so the mean of TAP moves by at
most 14 uV. Late in the tracking half, where the switches open, TAP stands
0.23 to 0.29 mV above its mean at every corner, whichever way the comparator
decides. That is the level that the comparator compares with VREF, so the
sampled shift is the term of the budget. With the 0.5 um switches of before
it was 59 to 68 uV (schematic, 25 December 2026). The settle figures show that the bench's last window was
still moving by 5 to 8 uV, which is small beside the shift.

Note that the net charge is counted by a 10 fF capacitor that a copy of the
INP current charges during the transient. In an earlier version of the deck
(25 December 2026, typical), the integral of the saved current waveform gave
0.2 fC a period, about 1% of the charge that flows each way, while TAP showed
no matching shift, so that integral is not used.

In runs of the deck by hand at typical (25 December 2026), the first decision
after the operating point took about 10 fC from INP once. In the regulator
that charge comes from VREF, since CAL is high while the comparator starts,
so the bench holds TAP through 100 ohm for the first four periods. It then
holds TAP through 100 kohm for eight more, which lets the sampling ripple
form while its mean stays at the unloaded level, and lets go. With the
100 ohm hold alone, the sampled shift was still 1.1 uV short of its end
value 18 us after the clock started.
