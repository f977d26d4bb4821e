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

Every figure below comes from CI run 5a3b98e (`.ci/run` on a clean clone of
commit 5a3b98e, 26 December 2026, eight cores), in which every block was its
schematic except the comparator, which was its extracted layout in every
run. That run was stopped after 73 minutes, during the offset samples, since
it would have passed the CI limit, so the figures of the benches that had not
run yet come from CI run d1df53f on the comparator schematic of before the
redraw, and the source says so. The source says model where a figure comes
from the model. The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, slow MOS,
MIM 0.9x) and ff (1.32 V, 70 C, fast MOS, MIM 1.1x). Min and max are over the
three corners, and every run finished. Mean V+ and ripple are taken over the
settled record of each run: 20 pump events or more with load, and two whole
skip periods without.

| Parameter | Conditions | Min | Typ | Max | Limit | Source | State |
|---|---|---|---|---|---|---|---|
| V+ after start-up (function) | 20 uA | 3.011 V (ss) | 3.011 V | 3.019 V (ff) | 2.88 to 3.12 V | schematic, comparator extracted | met |
| Start-up time to 2 % of final | 20 uA, from the supply ramp | 27.25 us (ff) | 33.25 us | 40.25 us (ss) | at most 100 us | schematic, comparator extracted | met |
| Calibration time | from EN to CAL_DONE | 17.77 periods | 17.77 periods | 17.77 periods | at most 40 periods | schematic, logic as kit cells (d1df53f); 17.77 at ss with the comparator extracted (hand run) | met |
| Mean V+ | 50 uA | 2.990 V (ss) | 2.995 V | 3.001 V (ff) | 2.88 to 3.12 V | schematic, comparator extracted | met |
| Mean V+ | 25 uA | 2.996 V (ss) | 3.003 V | 3.007 V (ff) | 2.88 to 3.12 V | schematic, comparator extracted | met |
| Mean V+ | 0 uA | 3.007 V (ss) | 3.012 V | 3.015 V (ff) | 2.88 to 3.12 V | schematic, comparator extracted | met |
| Ripple, peak to peak | 50 uA | 28.6 mV (ss) | 37.8 mV | 42.2 mV (ff) | at most 100 mV | schematic, comparator extracted | met |
| Ripple, peak to peak | 25 uA | 23.7 mV (ss) | 32.7 mV | 40.5 mV (ff) | at most 100 mV | schematic, comparator extracted | met |
| Ripple, peak to peak | 0 uA | 21.6 mV (ss) | 28.9 mV | 36.9 mV (ff) | at most 100 mV | schematic, comparator extracted | met |
| Efficiency | 1.2 V, 50 uA | | 54.34 % | | at least 45 % | schematic, comparator extracted | met |
| Efficiency | 50 uA, every corner | 48.42 % (ff) | 54.34 % | 59.34 % (ss) | printed | schematic, comparator extracted | |
| Efficiency | 25 uA, every corner | 45.07 % (ff) | 52.46 % | 57.39 % (ss) | printed | schematic, comparator extracted | |
| No-load supply current | tt | | 8.86 uA | | at most 12 uA | schematic, comparator extracted | met |
| No-load supply current | ss and ff, printed | 6.73 uA (ss) | | 17.40 uA (ff) | printed | schematic, comparator extracted | |
| Offset after calibration | ss, 40 mismatch samples | -7.22 mV | | 1.68 mV | 3 mV in 39 of 40 | comparator extracted, logic as RTL, 29 of 40 samples | missed: 5 beyond 3 mV, open |
| Offset before calibration | ss, 40 samples | -4.14 mV | sigma 3.43 mV | 9.29 mV | printed | comparator extracted, 29 samples | |
| V+ through mismatch | ss, 50 uA, 8 samples | 2.980 V | | 2.996 V | 2.88 to 3.12 V | schematic (d1df53f); 2 of 8 samples stop on the segmented schematic | open |
| V+ after a load step | 0 to 50 uA and back | 2.982 V (ss) | | 3.024 V (tt) | 2.88 to 3.12 V | schematic (d1df53f) | met |
| Stress ratio, regulation | 0 to 50 uA | 1.825 (ff, 0 uA) | | 2.039 (ff, 25 uA) | at most 2.0 | schematic, comparator extracted | missed, open |
| Worst junction forward bias, regulation | 0 to 50 uA | 0.224 V (ss) | | 0.300 V (ff) | at most 0.4 V | schematic, comparator extracted | met |
| Stress ratio, start-up | 20 uA | 1.844 (ff) | 1.883 | 1.921 (ss) | at most 2.0 | schematic, comparator extracted | met |
| Worst junction forward bias, start-up | 20 uA | 0.344 V (ff) | 0.355 V | 0.375 V (ss) | at most 0.4 V | schematic, comparator extracted | met |
| Model against transistors, mean V+ | tt, 50 uA | | 1.78 mV | | at most 20 mV | model and schematic (d1df53f) | met |
| Logic testbench failures | 2,771 checks | | 0 | | 0 | model with the RTL | met |
| Unknown outputs after reset | 46 checks | | 0 | | 0 | RTL in Icarus | met |
| Logic through the stock flow | routed, slow and fast, 5 % derate | | 0 violations, setup slack 79.2 ns, hold slack 0.126 ns | | 0, at least 0 ns | routed layout (d1df53f) | met |

Stretch goals, printed and never gating:

| Parameter | Conditions | Value | Goal | Source |
|---|---|---|---|---|
| Efficiency | 1.2 V, 50 uA, tt | 54.34 % | at least 55 % | schematic, comparator extracted, missed |
| Offset after calibration | ss, 40 samples | missed, 29 samples | 39 of 40 within 1.5 mV | comparator extracted |

## Comparator

The comparator with its trim DAC is drawn in `layout/comparator.tcl`
(`doc/layout.rst`): 60.2 x 108.6 um, 6,545 um2, clean in the kit's DRC and
LVS. Its figures after extraction (CI run 5a3b98e, `signoff/comparator.toml`
and the comparator bench of `signoff/kawa_boost.toml`):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Trim LSB | 0.698 mV | 0.758 mV | 0.746 mV | at most 1.0 mV |
| Trip point, code 000000 | -19.1 mV | -23.9 mV | -19.1 mV | at most -16 mV at ss |
| Trip point, code 111111 | 24.8 mV | 23.8 mV | 27.9 mV | at least 16 mV at ss |
| Trip point, code 100000 | 2.80 mV | 1.10 mV | 4.49 mV | -1 to 1 mV, missed |
| Decision time, 0.35 mV | 9.9 ns | 13.7 ns | 8.5 ns | at most 40 ns |
| Supply current, clocked | 3.30 uA | 2.82 uA | 4.00 uA | |
| Smallest DAC step, 8 samples | | 0.64 LSB (hand run) | | above zero |

The trip point at code 100000 is above its row at typical and at fast and
shifts the whole trim range, and the offset after calibration misses its row
on the drawn cell, while the comparator schematic of before the redraw met it
(40 of 40 within 3 mV in CI run d1df53f). Both stand open in
`signoff/pending` (`doc/failures/comparator.rst`). The models configuration
simulates the comparator schematic with its wire estimates until the drawn
cell meets them.

The load-step bench prints a stress ratio that no row judges: it comes from
the first pump event after the bench's held starting levels, which coincides
with the load step there (`doc/failures/lsdrv.rst`).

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
