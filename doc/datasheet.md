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

Every figure below comes from CI run d1df53f (`.ci/run` on a clean clone of
commit d1df53f, 26 December 2026, 51 minutes on eight cores), from
the schematic with estimated wire loads unless the source says model or
extracted. The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, slow MOS,
MIM 0.9x) and ff (1.32 V, 70 C, fast MOS, MIM 1.1x). Min and max are over the
three corners, and every run finished. Mean V+ and ripple are taken over the
settled record of each run: 20 pump events or more with load, and two whole
skip periods without.

| Parameter | Conditions | Min | Typ | Max | Limit | Source | State |
|---|---|---|---|---|---|---|---|
| V+ after start-up (function) | 20 uA | 3.012 V (ss) | 3.018 V | 3.018 V (tt) | 2.88 to 3.12 V | schematic | met |
| Start-up time to 2 % of final | 20 uA, from the supply ramp | 26.0 us (ff) | 30.25 us | 37.75 us (ss) | at most 100 us | schematic | met |
| Calibration time | from EN to CAL_DONE | 17.77 periods | 17.77 periods | 17.77 periods | at most 40 periods | schematic, logic as kit cells | met |
| Mean V+ | 50 uA | 2.992 V (ss) | 2.998 V | 3.003 V (ff) | 2.88 to 3.12 V | schematic | met |
| Mean V+ | 25 uA | 3.000 V (ss) | 3.004 V | 3.008 V (ff) | 2.88 to 3.12 V | schematic | met |
| Mean V+ | 0 uA | 3.009 V (ss) | 3.012 V | 3.013 V (ff) | 2.88 to 3.12 V | schematic | met |
| Ripple, peak to peak | 50 uA | 28.5 mV (ss) | 36.7 mV | 41.9 mV (ff) | at most 100 mV | schematic | met |
| Ripple, peak to peak | 25 uA | 24.9 mV (ss) | 31.0 mV | 39.2 mV (ff) | at most 100 mV | schematic | met |
| Ripple, peak to peak | 0 uA | 21.5 mV (ss) | 29.0 mV | 34.2 mV (ff) | at most 100 mV | schematic | met |
| Efficiency | 1.2 V, 50 uA | | 54.94 % | | at least 45 % | schematic | met |
| Efficiency | 50 uA, every corner | 48.97 % (ff) | 54.94 % | 59.92 % (ss) | printed | schematic | |
| Efficiency | 25 uA, every corner | 45.99 % (ff) | 53.46 % | 58.46 % (ss) | printed | schematic | |
| No-load supply current | tt | | 6.53 uA | | at most 12 uA | schematic | met |
| No-load supply current | ss and ff, printed | 4.64 uA (ss) | | 15.78 uA (ff) | printed | schematic | |
| Offset after calibration | ss, 40 mismatch samples | -1.31 mV | | 0.71 mV | 3 mV in 39 of 40 | schematic (comparator), logic as RTL | met on the schematic, open until judged on the extracted comparator |
| Offset before calibration | ss, 40 samples | -3.93 mV | sigma 2.59 mV | 5.07 mV | printed | schematic | |
| V+ through mismatch | ss, 50 uA, 8 samples | 2.980 V | | 2.996 V | 2.88 to 3.12 V | schematic | met |
| V+ after a load step | 0 to 50 uA and back | 2.982 V (ss) | | 3.024 V (tt) | 2.88 to 3.12 V | schematic | met |
| Stress ratio, regulation | 0 to 50 uA | 1.809 (ff, 0 uA) | | 1.929 (ss, 0 uA) | at most 2.0 | schematic | met |
| Worst junction forward bias, regulation | 0 to 50 uA | 0.224 V (ss) | | 0.278 V (tt) | at most 0.4 V | schematic | met |
| Stress ratio, start-up | 20 uA | 1.843 (ff) | 1.880 | 1.920 (ss) | at most 2.0 | schematic | met |
| Worst junction forward bias, start-up | 20 uA | 0.344 V (ff) | 0.355 V | 0.375 V (ss) | at most 0.4 V | schematic | met |
| Model against transistors, mean V+ | tt, 50 uA | | 1.78 mV | | at most 20 mV | model and schematic | met |
| Logic testbench failures | 2,771 checks | | 0 | | 0 | model with the RTL | met |
| Unknown outputs after reset | 46 checks | | 0 | | 0 | RTL in Icarus | met |
| Logic through the stock flow | routed, slow and fast, 5 % derate | | 0 violations, setup slack 79.2 ns, hold slack 0.126 ns | | 0, at least 0 ns | routed layout | met |

Stretch goals, printed and never gating:

| Parameter | Conditions | Value | Goal | Source |
|---|---|---|---|---|
| Efficiency | 1.2 V, 50 uA, tt | 54.94 % | at least 55 % | schematic, missed |
| Offset after calibration | ss, 40 samples | 40 of 40 within 1.5 mV | 39 of 40 | schematic, met, open until judged on the extracted comparator |

The offset rows of the specification name the extracted comparator. The
comparator with its trim DAC is drawn (`layout/comparator.tcl`). It is
11,963 um2, passes the kit's DRC and LVS, and its trim LSB after extraction
is 0.461, 0.569 and 0.704 mV at ss, tt and ff (`signoff/comparator.toml`,
SIGNOFF PASS in the same CI run). Its decision time (58 to 73 ns) and its trim
range at slow (-15.0 / +14.0 mV) after extraction miss the comparator's own
budgets, so every figure above uses the comparator schematic, and the offset
after calibration stands open in `signoff/pending` until it is judged on the
drawn cell (`doc/layout.rst`).

The load-step bench prints a stress ratio of 2.05 at ss and 2.01 at tt. It
comes from the first pump event after the bench's held starting levels, which
coincides with the load step there, and no row judges it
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
