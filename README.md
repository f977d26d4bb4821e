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

Figures from CI run 5a3b98e (`.ci/run` on a clean clone of commit 5a3b98e
with an empty HOME, eight cores), which simulated the comparator as its
extracted layout in every bench. That run was stopped after 73 minutes, in
the middle of the 40 offset samples, because its projected length passed the
two hours that CI allows, so the models configuration now simulates the
comparator schematic with its wire estimates again (`signoff/pending`,
comparator_layout). Rows marked d1df53f come from CI run d1df53f (51 minutes,
every row run), on the comparator schematic of before the redraw; the core
bench and the logic benches hold no comparator. Rows marked hand run come from
`signoff sim` runs of the present configuration on 26 December 2026. No full
CI run of the present configuration has been made yet. A row marked open
stands in `signoff/pending` with its reason. Corners: tt is 1.2 V, 27 C; ss is
1.08 V, 0 C, slow MOS, MIM 0.9x; ff is 1.32 V, 70 C, fast MOS, MIM 1.1x.
Where a row holds at several corners, the figure nearest its limit is given
with its corner. The datasheet is `doc/datasheet.md`.

| Row | Limit | Measured | Corner | Source | State |
|---|---|---|---|---|---|
| function_tt: V+ after start-up, 20 uA | 2.88 to 3.12 V | 3.011 V | tt | schematic, comparator extracted | met |
| function: the same at every corner | 2.88 to 3.12 V | 3.011 V (ss), 3.011 V (tt), 3.019 V (ff) | all | schematic, comparator extracted | met |
| startup_us | at most 100 us | 40.25 us | ss | schematic, comparator extracted | met |
| stress_ratio_startup | at most 2.0 | 1.921 | ss | schematic, comparator extracted | met |
| vplus_mean, 0 to 50 uA | 2.88 to 3.12 V | 2.990 V (ss, 50 uA) to 3.015 V (ff, 0 uA) | all | schematic, comparator extracted | met |
| ripple_pp, 0 to 50 uA | at most 100 mV | 42.2 mV | ff, 50 uA | schematic, comparator extracted | met |
| stress_ratio, 0 to 50 uA | at most 2.0 | 2.039 | ff, 25 uA | schematic, comparator extracted | missed, open |
| efficiency, 50 uA | at least 45 % | 54.34 % | tt | schematic, comparator extracted | met |
| efficiency_stretch | at least 55 % | 54.34 % | tt | schematic, comparator extracted | stretch, missed |
| iq_noload | at most 12 uA | 8.86 uA | tt | schematic, comparator extracted | met |
| offset_cal, 40 samples | at least 39 of 40 within 3 mV | extracted: 5 of the 29 finished samples beyond 3 mV (-7.22 to +1.68 mV, 5a3b98e); schematic of the segmented DAC: 6 of 6 hand-run samples within 3 mV (-2.20 to +0.68 mV) | ss | comparator extracted or schematic, logic as RTL | open on the extracted cell |
| offset_cal_stretch | 39 of 40 within 1.5 mV | missed on the extracted cell (5a3b98e); 4 of 6 on the schematic (hand run) | ss | comparator extracted; schematic | stretch, missed |
| offset_precal (printed) | | sigma 3.43 mV, -4.14 to +9.29 mV over 29 samples | ss | comparator extracted (5a3b98e) | printed |
| vplus_mismatch, 8 samples | 2.88 to 3.12 V | 2.980 to 2.996 V (d1df53f); segmented schematic: 2.964 to 3.026 V in 6 samples, 2 stopped (hand run) | ss | schematic | open |
| step, 0 to 50 uA and back | 2.88 to 3.12 V | 2.982 V (ss) to 3.024 V (tt) | all | schematic (d1df53f) | met |
| model_error | at most 20 mV | 1.78 mV (model 2.9995 V, transistors 2.9977 V) | tt | model and schematic (d1df53f) | met |
| logic_bench | 0 failures | 0 in 2,771 checks | tt | model with the RTL, Verilator (d1df53f) | met |
| logic_reset | 0 unknown outputs | 0 in 46 checks | RTL | Icarus | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0, 79.2 ns, 0.126 ns | slow, fast, 5 % derate | stock OpenROAD flow, routed (d1df53f) | met |
| calibration_periods, calibration_search (own) | at most 40, 0 invalid steps | 17.77, 0 at every corner (d1df53f); 17.77, 0 at ss with the comparator extracted (hand run) | all | schematic, logic as kit cells | met |
| startup_search, regulation_search (own) | 0 invalid steps | 0 in each of the 12 runs, codes 28 and 29 (5a3b98e); step and hold 0 (d1df53f) | all | schematic, logic in co-simulation, comparator extracted | met |
| offset_search (own) | 0 invalid steps | 0 in the 29 finished samples (5a3b98e) | ss | RTL in co-simulation, comparator extracted | met |
| startup_forward_bias (own) | at most 0.4 V | 0.375 V | ss | schematic, comparator extracted | met |
| regulation_forward_bias (own) | at most 0.4 V | 0.300 V | ff, 25 uA | schematic, comparator extracted | met |
| model_efficiency, model_vplus (own) | at least 45 %, 2.88 to 3.12 V | 55.34 %, 2.9995 V | tt | model (d1df53f) | met |
| core_headroom, core_overdrive, core_reverse_charge, core_startup (own) | 3.3 V, 0.1 V, 15 %, 2.88 V | 3.360 V, 0.189 V, 8.79 % (ff), 2.910 V | ss, ff | schematic (d1df53f) | met |
| comparator_lsb (own) | at most 1.0 mV | 0.711 mV (ss), schematic with estimates, hand run; 0.758 mV (ss) extracted | all | schematic; extracted | met |
| comparator_range_low, comparator_range_high (own) | at most -16 mV, at least 16 mV | -23.0 mV, 21.8 mV (hand run); -23.9 mV, 23.8 mV extracted | ss | schematic; extracted | met |
| comparator_decision (own) | at most 40 ns | 8.0 ns (ss, hand run); 13.7 ns (ss) extracted | all | schematic; extracted | met |
| comparator trip point at code 100000 | -1 to 1 mV on the drawn cell | 4.49 mV (ff), 2.80 mV (tt), 1.10 mV (ss) | all | extracted (5a3b98e) | missed, open (comparator_layout) |
| trim_monotonic (own), 8 samples | every code step at least 0.01 LSB | 0.523 LSB (hand run); 0.643 LSB extracted (hand run) | ss | schematic; extracted | met |
| comparator_noise, tap_shift (own, printed) | | 386 uV rms; +0.06 mV at TAP | ss, all | schematic before the redraw (d1df53f) | printed |
| comparator lsb (signoff/comparator.toml) | at most 1.0 mV | 0.698, 0.758, 0.746 mV | tt, ss, ff | extracted | met |
| comparator DRC and LVS | clean | clean, 6,545 um2 | | drawn | met |
| LU.b and wide-metal spacing (make kit_rules) | 0 violations | 0 and 0, farthest N+ 14.83 um from a tie | | drawn | met |
| planted faults | each caught | 1 of 1 in `signoff/comparator.toml` (layout: LVS, 5a3b98e); in `signoff/kawa_boost.toml` the segment lines swapped (range rows), divider units 100 times short (model rows) and logic bit index off by one (logic_bench): not run in 5a3b98e, which was stopped first; the divider and logic faults were caught in d1df53f | | | met where run; the segment fault not yet run in CI |

On the drawn and extracted comparator the LSB, the trim range and the
decision time meet the comparator's rows, but its trip point at code 100000
(2.80 mV at typical, 4.49 mV at fast) and the offset after calibration
(5 of 29 samples beyond 3 mV) miss, and the sign-off with the extracted cell
in every bench runs past the CI limit. These stand open in `signoff/pending`
(`doc/layout.rst`, `doc/failures/comparator.rst`). The block benches also ran
at the crossings of the ranges, outside CI, on the earlier schematic
(`doc/crossings.rst`).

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
