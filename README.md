# kawa-boost

kawa-boost is a self-calibrating 3.0 V charge-pump rail for IHP SG13G2. It
makes a regulated 3.0 V rail at up to 50 uA from the 1.08 to 1.32 V core
supply, between 0 and 70 C, for the electrode switches and drivers of a
wearable biopotential patch. Two cascaded cross-coupled voltage doublers give
a gain of four. A StrongARM comparator compares a fifth of V+ with the 0.6 V
reference once per 4 MHz clock, and a pump half-cycle is skipped whenever V+
is high. At every enable the comparator inputs are shorted to the reference
and a successive-approximation search sets a 6-bit trim current that cancels
the comparator offset.

## Block diagram

```
          4 MHz                                                   VPLUS 3.0 V
 CLK ──► clkgen ──P1,P2──► lsdrv ──B1A,B1B──► doubler_core ──────────┬──► load
  EN ──►   ▲    ──P3,P4──► (shift to VMID) ──B2A,B2B──►  stage 1     │
           │ CKC, CKL                            VDD → VMID → VPLUS  divider
           │                                          stage 2        │ TAP 0.6 V
           │ DEC                                                     │
        comparator ◄──── VREF 0.6 V ◄─── system, via its impedance   │
  (StrongARM, trim DAC, ◄────────────────────────────────────────────┘
   input switches)  ▲ T[5:0], CAL
                    └──── calsar (SAR logic, kit standard cells) ◄── DEC, CKL, EN
```

| Block | File | Contents |
|---|---|---|
| doubler_core | `cells/doubler_core.spice` | Two cross-coupled doublers with sg13_hv switches, NMOS in isolated p-wells, Schottky precharge diodes and top-plate clamps, the flying, reservoir and 500 pF load capacitors |
| clkgen | `cells/clkgen.spice` | Clock input buffer, toggle flip-flop with skip gating, phases P1 to P4, comparator clock CKC and gated logic clock CKL |
| lsdrv | `cells/lsdrv.spice` | Break-before-make drivers on VDD, two cross-coupled level shifters to VMID and slew-limited drivers on VMID |
| divider | `cells/divider.spice` | Five 600 kohm rhigh units with MIM compensation in the inverse ratio |
| comparator | `cells/comparator.spice` | Input and calibration switches, StrongARM with SR latch, 6-bit binary-weighted trim current DAC with replica bias |
| calsar | `rtl/calsar.sv` | Calibration logic, mapped by Yosys to the kit's standard cells in `build/calsar.spice` |
| kawa_boost | `cells/kawa_boost.spice` | The top, which only connects the blocks |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | Core supply, 1.08 to 1.32 V. Every block draws from it. |
| VSS | supply | Ground and substrate. |
| CLK | input | 4 MHz clock from the system. |
| VREF | input | 0.6 V reference from the system, decoupled inside. |
| EN | input | Power-good. Low holds the calibration logic in reset and stops the pump. It must rise after VDD is within range. |
| VPLUS | output | Regulated 3.0 V, 0 to 50 uA. The 500 pF load capacitor is inside. |
| CAL_DONE | output | High once the trim code is held. |

## Results

Figures from CI run 4fbe635 (`.ci/run` on a clean clone, 32 min), all from
the schematic: no block is drawn yet, and the model is not built. A row marked
open stands in `signoff/pending` with its reason. Corners: tt is 1.2 V, 27 C;
ss is 1.08 V, 0 C, slow MOS, MIM 0.9x; ff is 1.32 V, 70 C, fast MOS, MIM 1.1x.

| Row | Limit | Measured | Corner | Source | State |
|---|---|---|---|---|---|
| function_tt: V+ after start-up, 20 uA | 2.88 to 3.12 V | no value: run cut off at 12 min | tt | schematic, calsar as kit cells | open |
| function: the same at every corner | 2.88 to 3.12 V | no value: cut off at tt and ff, timestep too small at 16.9 us at ss | all | schematic | open |
| startup_us | at most 100 us | no value (calibration done at 16.5 us at ss) | all | schematic | open |
| stress_ratio_startup | at most 2.0 | no value | all | schematic | open |
| vplus_mean, 0 to 50 uA | 2.88 to 3.12 V | 3.036 V at 50 uA; ff 3.013, 3.018, 3.020 V at 0, 25, 50 uA; 5 of 9 runs no value | tt, ff | schematic, calsar as RTL | open |
| ripple_pp | at most 100 mV | 72.9 mV at 50 uA; ff 33, 50, 64 mV | tt, ff | schematic | open |
| stress_ratio | at most 2.0 | 1.88 at 50 uA; ff 1.78 to 1.84 | tt, ff | schematic | open |
| efficiency, 50 uA | at least 45% (stretch 55%) | 60.6% | tt | schematic | met |
| iq_noload | at most 12 uA | no value: no pump event in 12 to 60 us (ff gives 17.4 uA, not judged) | tt | schematic | open |
| offset_cal, 40 samples | at least 39 of 40 within 3 mV | 25 ran, all within 2.9 mV; 15 stopped with timestep too small | ss | schematic, calsar as RTL | open |
| vplus_mismatch, 8 samples | 2.88 to 3.12 V | no value | ss | schematic | open |
| step | 2.88 to 3.12 V | 2.995 and 3.029 V; ff 2.990 and 3.023 V; ss no value | tt, ff | schematic | open |
| model_error | at most 20 mV | model not built | tt | model | open |
| logic_bench | 0 failures | not built | tt | model | open |
| logic_reset | 0 unknown outputs | 0 | RTL | Icarus | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | flow not run | | flow | open |
| core_headroom (own) | at least 3.3 V | 3.355 V | ss | schematic | met |
| core_overdrive (own) | at least 0.1 V | 0.188 V | ss | schematic | met |
| core_reverse_charge (own) | at most 15% | 2.1, 5.3, 8.7% | ss, tt, ff | schematic | met |
| startup_forward_bias (own) | at most 0.4 V | no value | all | schematic | open |
| regulation_forward_bias (own) | at most 0.4 V | 0.267 V at 50 uA; ff 0.250 to 0.257 V | tt, ff | schematic | open |
| comparator_lsb (own) | at most 1.0 mV | 0.573, 0.690 mV; ff search failed (reads -7.28) | ss, tt, ff | schematic | open |
| comparator_range_low (own) | at most -16 mV | -17.8 mV | ss | schematic | met |
| comparator_range_high (own) | at least 16 mV | 18.3 mV | ss | schematic | met |
| comparator_decision (own) | at most 40 ns | 17.5 ns | ss | schematic | met |

## Stability and start-up

The design has no linear feedback amplifier. The only loop is the skip
regulation: once per CLK period the comparator decides whether the next
half-cycle pumps, and each event adds a bounded charge to V+. It has no gain
or pole to compensate, and its limit cycle is measured as the mean and ripple
rows of the regulation bench.

Four blocks hold a state that must start:

| Block | How it starts | Shown by |
|---|---|---|
| Doubler core | Each switch is gated from the opposite branch, so it needs its top plates above VDD. The Schottky precharge diodes hold VMID and V+ a diode drop below VDD, and the stage-1 clamps carry the first edges. | Row core_startup: V+ inside the regulation band after 32 us of pumping from the precharged state at 51 uA, every corner, with the lsdrv block driving. |
| Level shifters in lsdrv | Cross-coupled, so any power-up state is overwritten by the first P3 or P4 edge. | Row core_startup, in which the lsdrv block drives the core from the supply ramp on. |
| StrongARM and SR latch | Reset on every CKC low phase. The SR latch takes the first decision. | Comparator bench. |
| calsar | Asynchronous reset while EN is low, released through two flip-flops. | Row logic_reset in Icarus, and the trim code trace of every whole-circuit run. |

## Building and testing

The sign-off tool `signoff` is required. It is installed on the project's
machines and is not part of this repository. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Synthesises the calibration logic into kit cells (`build/calsar.spice`), compiles its RTL for co-simulation, writes the stress probes of the pump (`build/stress/`), draws the comparator (`build/layout/comparator.gds`) and writes the comparator schematic with its wire estimates (`build/comparator_estimated.spice`). |
| `make run` | Simulates the whole regulator at typical: start-up, then regulation at 50 uA. |
| `make test` | The test command. Runs `signoff run` on every configuration in `signoff/`, measures the kit rules LU.b and wide-metal spacing on the drawn comparator (`make kit_rules`), then runs the unit tests with pytest. |
| `make crossings` | Runs the block benches at the crossings of the ranges (`flow/crossings.toml`, outside CI, about 10 minutes). Results in `doc/crossings.rst`. |
| `make layout-image` | Writes the layout picture `doc/comparator_layout.png`. |
| `.ci/run` | Installs what it uses, builds from source, runs `make test`, prints `signoff/pending` and the run time. |

The tools on PATH must include ngspice, Yosys (with read_slang), Icarus
Verilog, Magic, Netgen, KLayout and Python 3 with pytest, NumPy and the
klayout module. The kit is found through `PDK_ROOT`.

## Repository layout

| Folder | Contents |
|---|---|
| `cells/` | One hand-written subcircuit a file, and the top. |
| `rtl/` | The calibration logic. |
| `benches/` | ngspice testbenches and their shared fixture. |
| `layout/` | The Magic Tcl script that draws the comparator, and the script of its picture. |
| `flow/` | Synthesis script, the gate-netlist writer, the kit-rule measurement and the crossings configuration. |
| `meas/` | Measurement scripts that the benches run after ngspice: device stress, the trim code trace, and the regulation window. |
| `tests/` | pytest unit tests, with their cases in `tests/cases/`. |
| `signoff/` | The sign-off configurations (the regulator, and the drawn comparator alone), the locked limits and the open items. |
| `doc/` | Results, design review, layout, crossings, comparator noise, kit rules, design failure notes and bench times. |
