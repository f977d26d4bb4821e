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
| comparator | `cells/comparator.spice` | Input and calibration switches, StrongARM with SR latch, 6-bit trim current DAC of 63 unit fingers on the pair's gates and tail (three MSBs as seven thermometer segments of eight fingers with joined drains, three LSBs binary), each finger with its own drain switch; drawn in `layout/comparator.tcl` |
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

Figures from CI run 8516eb2 (`.ci/run` on a clean clone of commit 8516eb2
with an empty HOME, eight cores, 26 December 2026). Every block is its
schematic there, the comparator with its wire estimates, and the comparator's
own configuration judges its extracted layout. Rows marked hand run come
from `signoff sim` runs of the same sources, the extracted offset samples in
a copy of the configuration with the comparator's layout key. A row marked open stands in
`signoff/pending` with its reason. Corners: tt is 1.2 V, 27 C; ss is 1.08 V,
0 C, slow MOS, MIM 0.9x; ff is 1.32 V, 70 C, fast MOS, MIM 1.1x. Where a row
holds at several corners, the figure nearest its limit is given with its
corner. Every whole-circuit run finished. The datasheet is
`doc/datasheet.md`.

| Row | Limit | Measured | Corner | Source | State |
|---|---|---|---|---|---|
| function_tt: V+ after start-up, 20 uA | 2.88 to 3.12 V | 3.011 V | tt | schematic | met |
| function: the same at every corner | 2.88 to 3.12 V | 3.014 V (ss), 3.011 V (tt), 3.020 V (ff) | all | schematic | met |
| startup_us | at most 100 us | 37.75 us | ss | schematic | met |
| stress_ratio_startup | at most 2.0 | 1.922 | ss | schematic | met |
| vplus_mean, 0 to 50 uA | 2.88 to 3.12 V | 2.990 V (ss, 50 uA) to 3.015 V (ff, 0 uA) | all | schematic | met |
| ripple_pp, 0 to 50 uA | at most 100 mV | 41.9 mV | ff, 50 uA | schematic | met |
| stress_ratio, 0 to 50 uA | at most 2.0 | 1.929 | ss, 0 uA | schematic | met |
| efficiency, 50 uA | at least 45 % | 54.66 % | tt | schematic | met |
| efficiency_stretch | at least 55 % | 54.66 % | tt | schematic | stretch, missed |
| iq_noload | at most 12 uA | 7.68 uA | tt | schematic | met |
| offset_cal, 40 samples | at least 39 of 40 within 3 mV | 40 of 40, -0.51 to +0.51 mV | ss | comparator schematic, logic as RTL | met on the schematic; open on the extracted cell |
| offset_cal_stretch | 39 of 40 within 1.5 mV | 40 of 40 | ss | comparator schematic | stretch, met |
| offset_precal (printed) | | sigma 1.70 mV, -2.58 to +4.62 mV | ss | comparator schematic | printed |
| offset_cal on the extracted cell | 3 mV | 6 samples within -0.08 to +0.28 mV (hand run) | ss | comparator extracted | open (offset_cal_extracted) |
| vplus_mismatch, 8 samples | 2.88 to 3.12 V | 2.985 to 2.995 V in 7 samples; sample 3 gave no figure (record not settled) | ss | schematic | open |
| step, 0 to 50 uA and back | 2.88 to 3.12 V | 2.975 V to 3.022 V (tt) | all | schematic | met |
| model_error | at most 20 mV | 6.73 mV (model 3.0023 V, transistors 2.9956 V) | tt | model and schematic | met |
| logic_bench | 0 failures | 0 in 2,771 checks | tt | model with the RTL, Verilator | met |
| logic_reset | 0 unknown outputs | 0 in 46 checks | RTL | Icarus | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0, 79.2 ns, 0.126 ns | slow, fast, 5 % derate | stock OpenROAD flow, routed | met |
| calibration_periods, calibration_search (own) | at most 40, 0 invalid steps | 17.77, 0 at every corner | all | schematic, logic as kit cells | met |
| startup_search, regulation_search, step_search (own) | 0 invalid steps | 0 in each of the 15 runs, code 31 | all | schematic, logic in co-simulation | met |
| hold_search (own) | 0 invalid steps | 0 in 7 samples; sample 3 not read | ss | schematic, logic in co-simulation | open |
| offset_search (own) | 0 invalid steps | 0 in 40 samples | ss | RTL in co-simulation | met |
| startup_forward_bias (own) | at most 0.4 V | 0.375 V | ss | schematic | met |
| regulation_forward_bias (own) | at most 0.4 V | 0.274 V | tt, 0 uA | schematic | met |
| model_efficiency, model_vplus (own) | at least 45 %, 2.88 to 3.12 V | 55.04 %, 3.0023 V | tt | model | met |
| core_headroom, core_overdrive, core_reverse_charge, core_startup (own) | 3.3 V, 0.1 V, 15 %, 2.88 V | 3.360 V, 0.189 V, 8.79 % (ff), 2.910 V | ss, ff | schematic | met |
| comparator_lsb (own) | at most 1.0 mV | 0.602 mV | ss | comparator schematic | met |
| comparator_range_low, comparator_range_high (own) | at most -16 mV, at least 16 mV | -18.1 mV, 19.9 mV | ss | comparator schematic | met |
| comparator_decision (own) | at most 40 ns | 8.3 ns | ss | comparator schematic | met |
| trim_monotonic (own), 8 samples | every code step at least 0.01 LSB | 0.327 LSB | ss | comparator schematic | met |
| comparator_noise, tap_shift (own, printed) | | 150 uV rms; +0.23 to +0.26 mV at TAP | ss, all | comparator schematic | printed |
| comparator lsb (signoff/comparator.toml) | at most 1.0 mV | 0.729 mV (tt), 0.727 mV (ss), 0.698 mV (ff) | all | extracted | met |
| comparator range and decision, drawn cell | -16 / +16 mV at ss, 40 ns | -19.1 / +26.7 mV, 14.0 ns (ss) | all | extracted | met |
| comparator trip point at code 100000, drawn cell | -1 to 1 mV | 4.78 mV (tt), 4.16 mV (ss), 6.45 mV (ff) | all | extracted | missed, open (comparator_layout) |
| comparator DRC and LVS | clean | clean, 6,602 um2 | | drawn | met |
| LU.b and wide-metal spacing (make kit_rules) | 0 violations | 0 and 0, farthest N+ 14.83 um from a tie | | drawn | met |
| planted faults | each caught | 3 of 3 in `signoff/kawa_boost.toml` (segment lines swapped: comparator_range_high; divider units 100 times short: model rows; search bit index off by one: logic_bench), 1 of 1 in `signoff/comparator.toml` (layout: LVS) | | | met |

The drawn comparator meets its LSB, range and decision rows after
extraction, and with the 2 um input switches its calibration leaves every
hand-run sample within 0.3 mV, but its trip point at code 100000 sits 4 to
6.5 mV off, and offset_cal with its 40 samples is judged on the comparator
schematic, because on the extracted cell it would not fit the sign-off's
time. Hold sample 3 gives no figure, because V+ still settles after
CAL_DONE. These stand open in `signoff/pending` (`doc/layout.rst`,
`doc/failures/comparator.rst`). The block benches also ran at the crossings
of the ranges, outside CI, on an earlier schematic (`doc/crossings.rst`).

## Whole-circuit simulation

The start-up, regulation, load-step and hold benches simulate every analog
block as transistors. The calibration logic runs there in co-simulation: its
mapped gate netlist (`build/calsar_gates.v`, from Yosys) runs in Icarus
Verilog on the kit's own cell models through ngspice's `d_cosim`. The gate
netlist is used rather than the RTL, because it is what the kit cells
implement, and Icarus runs it as it is. Icarus warns that it cannot model the
cells' `ifnone` timing paths, which carry zero delays in the kit's models.

Kit cells stand at the boundary as transistors: one `sg13g2_buf_1` loads each
of CKL, EN and DEC and drives each trim bit, CAL and CAL_DONE, and each of
these nets carries the rest of the gate netlist's pin and wire load
(`build/calsar_cosim.spice`, written by `flow/cosim_netlist.py`). No bridge
drives an analog block. A wrapper (`benches/calsar_cosim.sv`) passes EN to the
logic's reset through 1 ps, because Icarus sees no edge on a reset that is low
from time zero while the logic clock is held. The product's reset is
unchanged. The calibration logic as its 74 kit cells is simulated in its own
short bench (`benches/calibration.sp`) at every corner, from EN to 1 us after
CAL_DONE. The long runs leave out the logic's leakage, about 12 nA at typical
by the kit's Liberty.

The kit's MOS models make one failed Newton solve fatal in ngspice, so the
benches keep the time step short where the circuit switches: a grid of
breakpoints 0.5 ns apart covers 30 ns after each CLK rising edge and 8 ns
after each falling edge, and one 1 ns apart covers 35 to 75 ns after each
falling edge, where the stage-2 drivers' assist pair turns on
(`benches/time_grid.inc`), with gear integration,
reltol 1e-3 and chgtol 1e-15. The regulation, step and hold benches hold VMID
and V+ at their running levels through 100 ohm until CAL_DONE, in place of
initial conditions. `doc/failures/numerics.rst` has the cause and the
variants that were measured.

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
| calsar | Asynchronous reset while EN is low, released through two flip-flops. | Row logic_reset in Icarus, row logic_bench (EN rising at 16 phases of CLK, two of them on its edges, and dropped during the search), and the trim code trace of every whole-circuit run. |

## Building and testing

The sign-off tool `signoff` is required. It is installed on the project's
machines and is not part of this repository. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Synthesises the calibration logic into kit cells (`build/calsar.spice`), compiles its gate netlist on the kit's cell models for co-simulation (`build/calsar_cosim.vvp`, with its boundary `build/calsar_cosim.spice`) and its RTL for the offset bench, writes the stress probes of the pump (`build/stress/`), draws the comparator (`build/layout/comparator.gds`) and writes the comparator schematic with its wire estimates (`build/comparator_estimated.spice`), which the models configuration simulates. |
| `make run` | Simulates the whole regulator at typical: start-up, then regulation at 50 uA, and prints their figures. It fails only when a run gives none; `make test` judges the rows. |
| `make test` | The test command. Runs `signoff run` on every configuration in `signoff/`, measures the kit rules LU.b and wide-metal spacing on the drawn comparator (`make kit_rules`), then runs the unit tests with pytest. |
| `make model` | Builds the real-number regulator model and the logic's self-checking testbench with Verilator (`doc/model.rst`). |
| `make model_records` | Runs the model's load step, 2 ms no-load record and trim coverage with the parameters in `model/typical.params`. |
| `make calsar_bench` | Runs the logic's self-checking testbench. |
| `make flow` | Takes the calibration logic through the stock OpenROAD flow and times it (`doc/calsar_flow.rst`). |
| `make datasheet` | Writes the datasheet's plots and `doc/datasheet_figures.json` from the last `signoff run signoff/kawa_boost.toml`. |
| `make crossings` | Runs the block benches at the crossings of the ranges (`flow/crossings.toml`, outside CI, about 10 minutes). Results in `doc/crossings.rst`. |
| `make layout-image` | Writes the layout picture `doc/comparator_layout.png`. |
| `.ci/run` | Installs what it uses, builds from source, runs `make test`, prints `signoff/pending` and the run time. |

The tools on PATH must include ngspice, Yosys (with read_slang), Icarus
Verilog, Verilator, Magic, Netgen, KLayout, OpenROAD with OpenSTA (`sta`),
and Python 3 with pytest, NumPy, Matplotlib and the klayout module. The kit
is found through `PDK_ROOT`, and the stock OpenROAD flow through `FLOW_HOME`.

## Repository layout

| Folder | Contents |
|---|---|
| `cells/` | One hand-written subcircuit a file, and the top. |
| `rtl/` | The calibration logic. |
| `benches/` | ngspice testbenches and their shared fixture. |
| `layout/` | The Magic Tcl script that draws the comparator, and the script of its picture. |
| `model/` | The real-number SystemVerilog model of the regulator, its parameters at typical and the logic's testbench. |
| `flow/` | Synthesis script, the gate-netlist writer, the stock-flow configuration of the calibration logic and its script, the kit-rule measurement and the crossings configuration. |
| `meas/` | Measurement scripts: device stress, the trim code trace and the regulation window, which the benches run after ngspice, and the datasheet plots. |
| `tests/` | pytest unit tests, with their cases in `tests/cases/`. |
| `signoff/` | The sign-off configurations (the regulator, and the drawn comparator alone), the locked limits and the open items. |
| `doc/` | Datasheet, results, design review, energy balance, model, logic flow, layout, crossings, comparator noise, kit rules, design failure notes and bench times. |
