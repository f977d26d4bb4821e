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

Every figure below comes from CI run 6248478 (`.ci/run` on a clean clone of
commit 6248478, 25 December 2026, 62 minutes on eight cores), from the
schematic with estimated wire loads unless the source says model or
extracted. The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, slow MOS,
MIM 0.9x) and ff (1.32 V, 70 C, fast MOS, MIM 1.1x). Min and max are over
the corners at which the run finished, and "stopped" marks runs that ngspice
ended with "timestep too small" before they gave a figure. That is a known
problem of the kit's PSP 103.6 model in ngspice (`doc/failures/numerics.rst`),
and every row that it leaves without a value at some corner stands open in
`signoff/pending`.

| Parameter | Conditions | Min | Typ | Max | Limit | Source | State |
|---|---|---|---|---|---|---|---|
| V+ after start-up (function) | 20 uA | 3.016 (ff) | stopped | 3.016 (ff) | 2.88 to 3.12 V | schematic | open, tt and ss stopped at 13.4 and 12.5 us |
| Start-up time to 2 % of final | 20 uA, from the supply ramp | 26.0 us (ff) | stopped | 26.0 us (ff) | at most 100 us | schematic | open, tt and ss stopped |
| Mean V+ | 50 uA | 2.997 V (tt) | 2.997 V | 2.999 V (ff) | 2.88 to 3.12 V | schematic | open, ss stopped |
| Mean V+ | 25 uA | 3.008 V (ff) | stopped | 3.008 V (ff) | 2.88 to 3.12 V | schematic | open, tt and ss stopped |
| Mean V+ | 0 uA | | | | 2.88 to 3.12 V | schematic | open, tt and ss stopped, ff gave one skip period only |
| Ripple, peak to peak | 50 uA | 30.9 mV (ff) | 32.2 mV | 32.2 mV (tt) | at most 100 mV | schematic | open, ss stopped |
| Ripple, peak to peak | 25 uA | 37.6 mV (ff) | stopped | 37.6 mV (ff) | at most 100 mV | schematic | open |
| Efficiency | 1.2 V, 50 uA | | 54.76 % | | at least 45 % | schematic | met |
| Efficiency | ff, 25 and 50 uA | 45.8 % (25 uA) | | 48.3 % (50 uA) | printed | schematic | |
| No-load supply current | tt | | stopped | | at most 12 uA | schematic | open, the run stopped before its third pump event |
| No-load supply current | tt, 2 ms record | | 5.80 uA | | at most 12 uA | model | printed, `make model_records` |
| Offset after calibration | ss, 40 mismatch samples | -1.34 mV | | 0.81 mV | 3 mV in 39 of 40 | schematic (comparator), logic as RTL | met, 40 of 40 |
| Offset before calibration | ss, 40 samples | -3.95 mV | sigma 2.58 mV | 5.05 mV | printed | schematic | |
| V+ through mismatch | ss, 50 uA, 8 samples | 2.989 V (sample 1) | | | 2.88 to 3.12 V | schematic | open, seven samples stopped |
| V+ after a load step | tt, 0 to 50 uA and back | 2.985 V | | 3.015 V | 2.88 to 3.12 V | schematic | open, ss and ff stopped |
| V+ after a load step | tt, 0 to 50 uA and back | 2.982 V | | 3.028 V | 2.88 to 3.12 V | model | printed, `make model_records` |
| Stress ratio, regulation | 0 to 50 uA | 1.83 (ff) | 1.87 | 1.87 (tt) | at most 2.0 | schematic | open, where runs stopped |
| Worst junction forward bias, regulation | 0 to 50 uA | 0.255 V (ff) | 0.268 V | 0.268 V (tt) | at most 0.4 V | schematic | open, where runs stopped |
| Stress ratio, start-up | 20 uA | 1.84 (ff) | stopped | 1.84 (ff) | at most 2.0 | schematic | open |
| Worst junction forward bias, start-up | 20 uA | 0.343 V (ff) | stopped | 0.343 V (ff) | at most 0.4 V | schematic | open |
| Model against transistors, mean V+ | tt, 50 uA | | 2.6 mV | | at most 20 mV | model and schematic | met |
| Logic testbench failures | 2,771 checks | | 0 | | 0 | model with the RTL | met |
| Unknown outputs after reset | | | 0 | | 0 | RTL in Icarus | met |
| Logic through the stock flow | routed, slow and fast, 5 % derate | | 0 violations, setup slack 79.2 ns, hold slack 0.126 ns | | 0, at least 0 ns | routed layout | met |

Stretch goals, printed and never gating:

| Parameter | Conditions | Value | Goal | Source |
|---|---|---|---|---|
| Efficiency | 1.2 V, 50 uA, tt | 54.76 % | at least 55 % | schematic, missed |
| Offset after calibration | ss, 40 samples | 40 of 40 within 1.5 mV | 39 of 40 | schematic, met |

The comparator with its trim DAC is drawn (`layout/comparator.tcl`). It is
11,963 um2, passes the kit's DRC and LVS, and its trim LSB after extraction
is 0.461, 0.569 and 0.704 mV at ss, tt and ff (`signoff/comparator.toml`,
SIGNOFF PASS in the same CI run). Its decision time and trim range at slow
after extraction miss the comparator's own budgets, so the regulator figures
above use the comparator schematic (`doc/layout.rst`).

## Curves

Start-up on transistors at ff (1.32 V, 70 C) with 20 uA. The supply ramps in
10 us, EN rises at 12.06 us, calibration ends at 16.6 us and the pump then
runs every half-cycle until V+ first passes 3.0 V, after which it skips. The
start-up runs at tt and ss stopped during calibration and gave no curve.

![Start-up at ff](startup_ff_1v32_70c.png)

Skip regulation at tt with 50 uA. Each rising edge of V+ is one pump event,
and the pump skips while V+ is above the trip point.

![Skip regulation at tt](skip_regulation.png)

Mean V+ and ripple against load, every run that finished.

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
