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

RESULTS_TABLE

## Building and testing

The sign-off tool `signoff` is required. It is installed on the project's
machines and is not part of this repository. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Synthesises the calibration logic into kit cells (`build/calsar.spice`), compiles its RTL for co-simulation, and writes the stress probes of the pump (`build/stress/`). |
| `make run` | Simulates the whole regulator at typical: start-up, then regulation at 50 uA. |
| `make test` | The test command. Runs `signoff run` on every configuration in `signoff/`, then the unit tests with pytest. |
| `.ci/run` | Installs what it uses, builds from source, runs `make test`, prints `signoff/pending` and the run time. |

The tools on PATH must include ngspice, Yosys (with read_slang), Icarus
Verilog and Python 3 with pytest. The kit is found through `PDK_ROOT`.

## Repository layout

| Folder | Contents |
|---|---|
| `cells/` | One hand-written subcircuit a file, and the top. |
| `rtl/` | The calibration logic. |
| `benches/` | ngspice testbenches and their shared fixture. |
| `flow/` | Synthesis script and the gate-netlist writer. |
| `meas/` | Measurement scripts used by the benches. |
| `tests/` | pytest unit tests, with their cases in `tests/cases/`. |
| `signoff/` | The sign-off configuration, the locked limits and the open items. |
| `doc/` | Results, design review, design failure notes and bench times. |
