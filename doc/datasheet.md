# kawa-boost datasheet

kawa-boost is a self-calibrating 3.0 V charge-pump rail for IHP SG13G2. It
makes a regulated 3.0 V rail at up to 50 uA from a 1.08 to 1.32 V core
supply, between 0 and 70 C. Two cascaded cross-coupled voltage doublers give
a gain of four. A StrongARM comparator compares a fifth of V+ with the 0.6 V
reference once per clock period and skips a pump half-cycle whenever V+ is
high. At every enable its offset is cancelled by a successive-approximation
search over a 6-bit trim current.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | Core supply. Every block draws from it. |
| VSS | supply | 0 V | Ground and substrate. |
| CLK | input | VDD | 4 MHz clock, 50 % duty cycle. |
| VREF | input | 0.6 V | Reference. It is decoupled inside, so a source impedance of 10 kohm is allowed. |
| EN | input | VDD | Enable. Low holds the calibration logic in reset and stops the pump. |
| VPLUS | output | 3.0 V | Regulated rail, 0 to 50 uA. The 500 pF load capacitor is inside. |
| CAL_DONE | output | VDD | High once the trim code is held. |

## Using the rail

Raise EN only after VDD is within its range and CLK and VREF are running.
While EN is low the Schottky precharge diodes hold VMID and VPLUS about a
diode drop below VDD, and nothing switches. After EN rises, the logic waits
two CLK periods for its reset release, then calibrates for at most 40 CLK
periods (10 us) with the comparator inputs shorted to VREF and the pump
still. CAL_DONE then rises, the pump runs every half-cycle until V+ first
passes 3.0 V, and the skip regulation takes over.

Draw the load only after CAL_DONE is high, or allow for the start-up time of
the table below. A load that pulls VPLUS below ground while VDD ramps must be
avoided; the benches use a load that draws its full current only above
0.2 V. To calibrate again, take EN low for at least one CLK period and raise
it again.

## Electrical characteristics

Every figure below comes from CI run 8516eb2 (`.ci/run` on a clean clone of
commit 8516eb2, 26 December 2026, eight cores), in which every block was its
schematic, the comparator with its wire estimates, unless the source says
extracted or model. The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, slow
MOS, MIM 0.9x) and ff (1.32 V, 70 C, fast MOS, MIM 1.1x). Min and max are
over the three corners, and every run finished. Mean V+ and ripple are taken
over the settled record of each run: 20 pump events or more with load, from
8 us after CAL_DONE, and two whole skip periods without.

| Parameter | Conditions | Min | Typ | Max | Limit | Source | State |
|---|---|---|---|---|---|---|---|
| V+ after start-up (function) | 20 uA | 3.011 V (tt) | 3.011 V | 3.020 V (ff) | 2.88 to 3.12 V | schematic | met |
| Start-up time to 2 % of final | 20 uA, from the supply ramp | 26.25 us (ff) | 32.00 us | 37.75 us (ss) | at most 100 us | schematic | met |
| Calibration time | from EN to CAL_DONE | 17.77 periods | 17.77 periods | 17.77 periods | at most 40 periods | schematic, logic as kit cells | met |
| Mean V+ | 50 uA | 2.990 V (ss) | 2.996 V | 3.003 V (ff) | 2.88 to 3.12 V | schematic | met |
| Mean V+ | 25 uA | 2.998 V (ss) | 3.004 V | 3.009 V (ff) | 2.88 to 3.12 V | schematic | met |
| Mean V+ | 0 uA | 3.009 V (ss) | 3.012 V | 3.015 V (ff) | 2.88 to 3.12 V | schematic | met |
| Ripple, peak to peak | 50 uA | 31.1 mV (ss) | 36.4 mV | 41.9 mV (ff) | at most 100 mV | schematic | met |
| Ripple, peak to peak | 25 uA | 26.1 mV (ss) | 33.8 mV | 37.6 mV (ff) | at most 100 mV | schematic | met |
| Ripple, peak to peak | 0 uA | 21.7 mV (ss) | 28.8 mV | 34.1 mV (ff) | at most 100 mV | schematic | met |
| Efficiency | 1.2 V, 50 uA | | 54.66 % | | at least 45 % | schematic | met |
| Efficiency | 50 uA, every corner | 48.67 % (ff) | 54.66 % | 59.57 % (ss) | printed | schematic | |
| Efficiency | 25 uA, every corner | 45.48 % (ff) | 52.98 % | 57.92 % (ss) | printed | schematic | |
| No-load supply current | tt | | 7.68 uA | | at most 12 uA | schematic | met |
| No-load supply current | ss and ff, printed | 5.64 uA (ss) | | 17.00 uA (ff) | printed | schematic | |
| Offset after calibration | ss, 40 mismatch samples | -0.51 mV | | 0.51 mV | 3 mV in 39 of 40 | comparator schematic, logic as RTL | met: 40 of 40; open on the extracted cell |
| Offset after calibration, extracted cell | ss, 6 mismatch samples | -0.08 mV | | 0.28 mV | 3 mV | comparator extracted, hand run | open: 6 of 40 samples run |
| Offset before calibration | ss, 40 samples | -2.58 mV | sigma 1.70 mV | 4.62 mV | printed | comparator schematic | |
| V+ through mismatch | ss, 50 uA, 8 samples | 2.985 V | | 2.995 V | 2.88 to 3.12 V | schematic, 7 samples; sample 3 gave no figure | open |
| V+ after a load step | 0 to 50 uA and back | 2.975 V (tt) | | 3.022 V (tt) | 2.88 to 3.12 V | schematic | met |
| Stress ratio, regulation | 0 to 50 uA | 1.809 (ff, 0 uA) | | 1.929 (ss, 0 uA) | at most 2.0 | schematic | met |
| Worst junction forward bias, regulation | 0 to 50 uA | 0.223 V (ss) | | 0.274 V (tt) | at most 0.4 V | schematic | met |
| Stress ratio, start-up | 20 uA | 1.845 (ff) | 1.881 | 1.922 (ss) | at most 2.0 | schematic | met |
| Worst junction forward bias, start-up | 20 uA | 0.344 V (ff) | 0.355 V | 0.375 V (ss) | at most 0.4 V | schematic | met |
| Model against transistors, mean V+ | tt, 50 uA | | 6.73 mV | | at most 20 mV | model and schematic | met |
| Logic testbench failures | 2,771 checks | | 0 | | 0 | model with the RTL | met |
| Unknown outputs after reset | 46 checks | | 0 | | 0 | RTL in Icarus | met |
| Logic through the stock flow | routed, slow and fast, 5 % derate | | 0 violations, setup slack 79.2 ns, hold slack 0.126 ns | | 0, at least 0 ns | routed layout | met |

Stretch goals, printed and never gating:

| Parameter | Conditions | Value | Goal | Source |
|---|---|---|---|---|
| Efficiency | 1.2 V, 50 uA, tt | 54.66 % | at least 55 % | schematic, missed |
| Offset after calibration | ss, 40 samples | 40 of 40 within 1.5 mV | 39 of 40 within 1.5 mV | comparator schematic, met |

After CAL_DONE, V+ sags by about 15 to 20 mV with 50 uA and takes 10 to
20 us to reach its settled level, because the change of the comparator's
input switches at CAL_DONE leaves TAP about 4 mV high for several divider
time constants (`doc/failures/comparator.rst`).

## Comparator

The comparator with its trim DAC is drawn in `layout/comparator.tcl`
(`doc/layout.rst`): 60.3 x 109.5 um, 6,602 um2, clean in the kit's DRC and
LVS. Its figures after extraction (CI run 8516eb2, `signoff/comparator.toml`)
and on the schematic with its wire estimates (the comparator bench of
`signoff/kawa_boost.toml`):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Trim LSB, extracted | 0.729 mV | 0.727 mV | 0.698 mV | at most 1.0 mV |
| Trim LSB, schematic | 0.571 mV | 0.602 mV | 0.508 mV | at most 1.0 mV |
| Trip point, code 000000, extracted | -18.1 mV | -19.1 mV | -15.2 mV | at most -16 mV at ss |
| Trip point, code 111111, extracted | 27.8 mV | 26.7 mV | 28.8 mV | at least 16 mV at ss |
| Trip point, code 100000, extracted | 4.78 mV | 4.16 mV | 6.45 mV | -1 to 1 mV, missed |
| Trip point, code 100000, schematic | 1.23 mV | 0.93 mV | 1.80 mV | |
| Decision time, 0.35 mV, extracted | 10.4 ns | 14.0 ns | 9.0 ns | at most 40 ns |
| Supply current, clocked, extracted | 3.48 uA | 3.01 uA | 4.22 uA | |
| Smallest DAC step, 8 samples, schematic | | 0.327 LSB | | above zero |

The trip point at code 100000 of the drawn cell sits 4 to 6.5 mV off and
shifts the whole trim range, which stands open in `signoff/pending`
(comparator_layout). Calibration removes it: six hand-run samples of the
extracted cell calibrated to within 0.3 mV. The models configuration
simulates the comparator schematic with its wire estimates, because 40
offset samples of the extracted cell would not fit the sign-off's time.

The load-step bench prints a stress ratio that no row judges, 2.052 at ss
and 2.005 at tt: it comes from the first pump event after the bench's held
starting levels, which coincides with the load step there
(`doc/failures/lsdrv.rst`).

## Curves

Start-up on transistors with 20 uA at each corner. The supply ramps in
10 us, EN rises at 12.06 us, calibration ends 17.8 CLK periods later, and the
pump then runs every half-cycle until V+ first passes 3.0 V, after which it
skips.

![Start-up at ss](startup_ss_1v08_0c.png)

![Start-up at tt](startup_tt.png)

![Start-up at ff](startup_ff_1v32_70c.png)

Skip regulation at tt with 50 uA over the settled record. Each rising edge
of V+ is one pump event, and the pump skips while V+ is above the trip point.

![Skip regulation at tt](skip_regulation.png)

Mean V+ and ripple against load at each corner.

![V+ and ripple against load](vplus_load.png)

Efficiency against load.

![Efficiency against load](efficiency_load.png)

Offset before and after calibration over the 40 mismatch samples at ss.

![Offset before and after calibration](offset_samples.png)

The drawn comparator with its trim DAC.

![Comparator layout](comparator_layout.png)

The plots and `doc/datasheet_figures.json` are written by `make datasheet`
(`meas/datasheet.py`) from the folder that `signoff run
signoff/kawa_boost.toml` leaves. The model records come from `make
model_records` with `model/typical.params` (`doc/model.rst`).
