#!/usr/bin/env python3
"""Regulator model against the transistors"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["doubler_core", "clkgen", "lsdrv", "divider", "comparator"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")
MODEL_SOURCES = ["model/model_params.sv", "model/regulator.sv", "model/model_top.sv", "rtl/calsar.sv"]

# Core runs pump every half-cycle. At 100 uA each event moves about the
# charge of an event in regulation at 50 uA, with V+ near 3.1 V, so that run
# weighs most in the fit and gives the reverse charge.
CORE_LOADS = [51e-6, 100e-6]
CORE_WEIGHTS = {51e-6: 0.3, 100e-6: 1.0}
CORE_HALVES = 48
CORE_WINDOW = 8
COMPARE_LOAD = 50e-6


class BenchError(Exception):
    pass


def log(text):
    print(f"progress: {text}", flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through signoff)")
    return {name: os.environ[name] for name in names}


# ---- decks ------------------------------------------------------------------

def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set xtrtol=7"]
    for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]:
        if not (osdi / name).exists():
            raise BenchError(f"kit model {osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def from_template(template, env, settings=None, drop=(), replace=None, folder=None, libraries=()):
    """A project deck with the corner header and the signoff netlist in place of its cells.

    Each setting replaces the value of its name on the first .param line
    that sets it, and each replacement swaps the line that starts with its
    key. A setting or replacement that finds no line is an error. An
    included file that names $ROOT is copied into folder with the project's
    root in its place, because signoff substitutes $ROOT only in its own decks.
    Libraries are included after the netlist.
    """
    lines = (ROOT / template).read_text().splitlines()
    title, body = lines[0], lines[1:]
    result = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    result += [f".include {library}" for library in libraries]
    pending = dict(settings or {})
    swaps = dict(replace or {})
    for line in body:
        for start in list(swaps):
            if line.startswith(start):
                line = swaps.pop(start)
        include = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            path = include.group(1)
            if path.startswith("cells/") and Path(path).stem in CELLS:
                continue
            if path in drop:
                continue
            if not os.path.isabs(path):
                if not (ROOT / path).exists():
                    raise BenchError(f"{template}: included file {path} is missing (run make)")
                line = f".include {rooted(ROOT / path, folder, template)}"
        if re.match(r"^\.param\s", line):
            for name in list(pending):
                token = re.compile(rf"(?<![\w{{]){name}\s*=\s*(\{{[^}}]*\}}|\S+)")
                if token.search(line):
                    line = token.sub(f"{name}={pending.pop(name)}", line, count=1)
        result.append(line)
    if pending:
        raise BenchError(f"{template}: no .param line for {', '.join(pending)}")
    if swaps:
        raise BenchError(f"{template}: no line starting {', '.join(swaps)}")
    return "\n".join(result) + "\n"


def kit_cells():
    """The kit's standard cells, which signoff adds only to its own decks."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    path = library / "spice" / "sg13g2_stdcell.spice"
    if not path.exists():
        raise BenchError(f"kit cells {path} are missing")
    return path


def rooted(path, folder, template):
    """The include itself, or its copy in folder with each $ROOT path made a link beside it.

    ngspice lowercases the strings of a model card, such as the Icarus
    program of d_cosim, so an absolute path with capitals is not found. The
    copy names a lowercase link in the run folder instead, relative to it.
    """
    text = path.read_text(errors="replace")
    if "$ROOT" not in text:
        return path
    if folder is None:
        raise BenchError(f"{template}: {path.name} names $ROOT, and the deck has no run folder for its copy")
    folder.mkdir(parents=True, exist_ok=True)

    def link(match):
        target = ROOT / match.group(1)
        if not target.exists():
            raise BenchError(f"{template}: {path.name} names {target}, which is missing (run make)")
        alias = folder / ("root_" + re.sub(r"[^a-z0-9_.]", "_", target.name.lower()))
        if alias.is_symlink() or alias.exists():
            alias.unlink()
        alias.symlink_to(target)
        return f"./{alias.name}"

    copy = folder / path.name
    copy.write_text(re.sub(r"\$ROOT/([^\s\"\]]+)", link, text))
    return copy


def own_deck(title, env, body):
    return "\n".join([title, f".include {env['SIGNOFF_HEADER']}",
                      f".include {env['SIGNOFF_NETLIST']}", body.strip(), ".end"]) + "\n"


CLOCK_DECK = """
.options method=gear reltol=1e-4 chgtol=1e-15
.param thalf={1/fclk} periods=16
.csparam periods={periods}
.csparam thalf_run={thalf}
.csparam tpump={2u + 125n}
.csparam tskip={2u + 125n + periods/fclk}
.csparam tend={2u + 125n + 2*periods/fclk}

* supply, clock from 125 ns, EN and CAL_DONE high before the pattern
vsup vdd_src 0 pwl(0 0 100n {vdd})
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 125n 2n 2n {0.5/fclk-2n} {1/fclk})
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 0.31u 0 0.312u {vdd})
ren en_src en 1k
vdone done_src 0 pwl(0 0 1.06u 0 1.062u {vdd})
rdone done_src cal_done 1k

* pump request for a run of periods, then as many skipped
vpump pump_src 0 pwl(0 0 1.9u 0 1.902u {vdd} {2.06u + periods/fclk} {vdd} {2.062u + periods/fclk} 0)
rpump pump_src pump 1k

xdut vdd 0 clk en pump cal_done p1 p2 p3 p4 ckc ckl clkgen

* next-stage loads, as in the clock generator bench
cp1 p1 0 20f
cp2 p2 0 20f
cp3 p3 0 20f
cp4 p4 0 20f
cckc ckc 0 30f
cckl ckl 0 20f

.control
save v(p1) i(vsup)
tran 0.2n $&tend 0 5n
let t_now = 0
let t_now = time[length(time) - 1]
if t_now lt tend - 1n
  echo "clock: transient stopped at $&t_now s, no figures"
  quit 1
end
meas tran q_pump integ i(vsup) from=$&tpump to=$&tskip
meas tran q_skip integ i(vsup) from=$&tskip to=$&tend
let span = tend - tskip
let clock_idle_ua = -q_skip/span*1e6
let clock_charge_pc = -(q_pump - q_skip)/periods*1e12
echo "clock_idle_ua = $&clock_idle_ua"
echo "clock_charge_pc = $&clock_charge_pc"
.endc
"""

DRIVER_DECK = """
.options method=gear reltol=1e-4 chgtol=1e-15
.param vmid_reg={2.1 + 4/3*(vdd - 1.2)} periods=16
.csparam periods={periods}
.csparam tfrom={1u}
.csparam tto={1u + periods/fclk}
.csparam tend={1u + periods/fclk + 10n}

* supplies, VMID at its regulated level
vsupply vsup 0 pwl(0 0 100n {vdd})
rsupply vsup vdd 1
vmidsrc vmid 0 pwl(0 0 200n {vmid_reg})

* phases toggling every CLK period through 1 kohm, as from the clock generator
vp1 p1_src 0 pulse(0 {vdd} {0.5u} 2n 2n {1/fclk - 2n} {2/fclk})
vp2 p2_src 0 pulse({vdd} 0 {0.5u} 2n 2n {1/fclk - 2n} {2/fclk})
rp1 p1_src p1 1k
rp2 p2_src p2 1k
rp3 p1_src p3 1k
rp4 p2_src p4 1k

* outputs on their wire estimates only, so the plates are left to the core
xdut vdd 0 vmid p1 p2 p3 p4 b1a b1b b2a b2b lsdrv
cw1a b1a 0 0.1p
cw1b b1b 0 0.1p
cw2a b2a 0 0.1p
cw2b b2b 0 0.1p

.control
save i(vsupply) i(vmidsrc)
tran 0.2n $&tend 0 2n
let t_now = 0
let t_now = time[length(time) - 1]
if t_now lt tend - 1n
  echo "driver: transient stopped at $&t_now s, no figures"
  quit 1
end
meas tran q_vdd integ i(vsupply) from=$&tfrom to=$&tto
meas tran q_vmid integ i(vmidsrc) from=$&tfrom to=$&tto
let driver_vdd_pc = -q_vdd/periods*1e12
let driver_vmid_pc = -q_vmid/periods*1e12
echo "driver_vdd_pc = $&driver_vdd_pc"
echo "driver_vmid_pc = $&driver_vmid_pc"
.endc
"""

DIVIDER_DECK = """
* V+ at 3.0 V, ratio and current at the DC operating point
vplus vplus 0 3.0
xdut vplus 0 tap divider

.control
op
let divider_ratio = v(tap)/v(vplus)
let divider_unit_ohm = -v(vplus)/(5*i(vplus))
echo "divider_ratio = $&divider_ratio"
echo "divider_unit_ohm = $&divider_unit_ohm"
.endc
"""


# ---- runs --------------------------------------------------------------------

class Run:
    """One ngspice deck in its own folder, with other decks to try if it stops."""

    def __init__(self, name, deck, folder, post=None, fallbacks=()):
        self.name = name
        self.decks = [deck] + list(fallbacks)
        self.attempt = 0
        self.folder = folder / name
        self.post = post
        self.process = None
        self.started = None
        self.figures = {}

    def start(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit(self.folder)
        (self.folder / f"{self.name}.sp").write_text(self.decks[self.attempt])
        self.log = open(self.folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", f"{self.name}.sp"], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)
        self.started = time.time()
        log(f"{self.name} started" + (f", attempt {self.attempt + 1}" if self.attempt else ""))

    def finish(self):
        """Read the figures, or start the next deck. Returns False while running again."""
        self.log.close()
        seconds = time.time() - self.started
        text = (self.folder / f"{self.name}.log").read_text(errors="replace")
        if self.process.returncode != 0:
            tail = "\n".join(text.splitlines()[-15:])
            if self.attempt + 1 < len(self.decks):
                log(f"{self.name}: ngspice exited with {self.process.returncode} after {seconds:.0f} s, "
                    f"trying its next start")
                (self.folder / f"{self.name}.log").rename(self.folder / f"{self.name}.{self.attempt + 1}.log")
                self.attempt += 1
                self.start()
                return False
            raise BenchError(f"{self.name}: ngspice exited with {self.process.returncode}\n{tail}")
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))
        if self.post:
            self.figures.update(self.post(self))
        log(f"{self.name} done in {seconds:.0f} s")
        return True


def run_all(runs, workers):
    """Run decks, at most workers at a time, in the order given."""
    waiting = list(runs)
    active = []
    while waiting or active:
        while waiting and len(active) < workers:
            run = waiting.pop(0)
            run.start()
            active.append(run)
        time.sleep(1)
        for run in list(active):
            if run.process.poll() is not None:
                try:
                    if run.finish():
                        active.remove(run)
                except BenchError:
                    for other in active:
                        if other.process.poll() is None:
                            other.process.kill()
                            other.process.wait()
                    raise


def need(run, *names):
    missing = [name for name in names if name not in run.figures]
    if missing:
        raise BenchError(f"{run.name}: no figure {', '.join(missing)}")
    values = [run.figures[name] for name in names]
    for name, value in zip(names, values):
        if not np.isfinite(value):
            raise BenchError(f"{run.name}: {name} is {value}")
    return values


# ---- model ---------------------------------------------------------------------

def build_model(folder):
    for source in MODEL_SOURCES:
        if not (ROOT / source).exists():
            raise BenchError(f"model source {source} is missing")
    binary = folder / "obj_model" / "model"
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "model_top", "-Mdir", str(folder / "obj_model"), "-o", "model"]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    log("building the Verilator model")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise BenchError("Verilator build failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return binary


def write_parameters(path, parameters):
    lines = [f"{name} {value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(binary, parameter_file, *arguments):
    command = [str(binary), f"+params={parameter_file}"] + [f"+{item}" for item in arguments]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or "Verilog $finish" not in result.stdout + result.stderr:
        raise BenchError("model run failed: " + " ".join(command) + "\n" + result.stdout[-1500:]
                         + result.stderr[-1500:])
    return figures


def open_loop(binary, folder, parameters, load):
    path = folder / "fit.params"
    write_parameters(path, parameters)
    figures = run_model(binary, path, "scenario=open", f"load_ua={load * 1e6:.6g}")
    return figures["vmid_open_model_v"], figures["vplus_open_model_v"], figures["supply_open_model_ua"]


def core_case(binary, folder, parameters, load, vmid_start, vplus_start):
    """The model through the core bench's run: same start, same pumped half-cycles, same window."""
    path = folder / "fit.params"
    write_parameters(path, parameters)
    figures = run_model(binary, path, "scenario=core", f"load_ua={load * 1e6:.6g}",
                        f"vmid_start={vmid_start:.6f}", f"vplus_start={vplus_start:.6f}",
                        f"halves={CORE_HALVES}", f"window_halves={CORE_WINDOW}")
    return figures["core_vmid_model_v"], figures["core_vplus_model_v"], figures["core_supply_model_ua"]


def fit_core(binary, folder, parameters, measured):
    """Switch resistances and bottom-plate ratio from the core runs.

    The model repeats each core run from its start levels, and
    Levenberg-Marquardt on the logarithms of the three parameters matches
    VMID and V+ in mV and the supply current in uA over the same window. The
    core runs have no clock generator, comparator or divider, so the model
    leaves them out while fitting.
    """
    names = ["stage1_switch_ohm", "stage2_switch_ohm", "bottom_plate_ratio"]
    trial = dict(parameters, clock_charge_pc=0.0, clock_idle_ua=0.0, comparator_ua=0.0,
                 divider_unit_ohm=1e15)
    target = []
    for load in CORE_LOADS:
        vmid, vplus, supply = measured[load][:3]
        target += [1e3 * vmid, 1e3 * vplus, supply]
    target = np.array(target)
    weights = np.repeat([CORE_WEIGHTS[load] for load in CORE_LOADS], 3)

    def residual(logs):
        for name, value in zip(names, np.exp(logs)):
            trial[name] = value
        values = []
        for load in CORE_LOADS:
            vmid, vplus, supply = core_case(binary, folder, trial, load, *measured[load][3:])
            values += [1e3 * vmid, 1e3 * vplus, supply]
        return (np.array(values) - target) * weights

    logs = np.log([parameters[name] for name in names])
    error = residual(logs)
    damping = 1e-2
    for iteration in range(30):
        jacobian = np.empty((len(error), len(logs)))
        for k in range(len(logs)):
            shifted = logs.copy()
            shifted[k] += 0.02
            jacobian[:, k] = (residual(shifted) - error) / 0.02
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            step = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-9), gradient)
            step = np.clip(step, -1.0, 1.0)
            trial_logs = logs + step
            trial_error = residual(trial_logs)
            if np.sum(trial_error ** 2) < np.sum(error ** 2):
                logs, error = trial_logs, trial_error
                damping = max(damping / 3, 1e-6)
                break
            damping *= 4
            if damping > 1e6:
                break
        log(f"fit iteration {iteration + 1}: rms {np.sqrt(np.mean(error ** 2)):.3f}")
        if damping > 1e6 or np.max(np.abs(step)) < 1e-4:
            break
    residual(logs)
    return {name: trial[name] for name in names}, error / weights


# ---- bench -----------------------------------------------------------------------

def regulation_post(run):
    """The whole circuit's figures, or none where meas/regulation.py takes no record from the run."""
    command = [sys.executable, str(ROOT / "meas" / "regulation.py"), str(run.folder / "regulation.raw"),
               "--log", str(run.folder / f"{run.name}.log"),
               "--limits", str(ROOT / "signoff" / "kawa_boost.limits.toml"),
               "--corner", os.environ["SIGNOFF_CORNER"]]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        for line in (result.stdout + result.stderr).splitlines():
            log(f"whole circuit: {line}")
        return {}
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def core_runs(env, folder, starts):
    """Core runs pumping every half-cycle from the given levels.

    The kit's PSP model sometimes stops the run at its initial point for one
    set of start levels and not for a nearby one, so each run has two other
    starts: 10 mV lower, then the core bench's own levels.
    """
    runs = {}
    vdd = float(env["SIGNOFF_VDD"])
    for load, (vmid, vplus) in starts.items():
        name = f"core_{load * 1e6:.0f}u"
        decks = []
        for vmid_start, vplus_start in [(vmid, vplus), (vmid - 0.01, vplus - 0.01),
                                        (2 * vdd - 0.18, 4 * vdd - 0.96)]:
            decks.append(from_template("benches/core.sp", env, {
                "iload": f"{load * 1e6:.6g}u", "vmid0": f"{vmid_start:.5f}", "vplus0": f"{vplus_start:.5f}",
                "nhalf": str(CORE_HALVES)}))
        runs[load] = Run(name, decks[0], folder, fallbacks=decks[1:])
        runs[load].starts = [(vmid, vplus), (vmid - 0.01, vplus - 0.01), (2 * vdd - 0.18, 4 * vdd - 0.96)]
    return runs


def core_levels(cores, vdd):
    """VMID, V+ and supply current of each core run, with its start levels, and
    the reverse charge of the run nearest regulation."""
    measured = {}
    for load, run in cores.items():
        vplus, vmid, efficiency, drift = need(run, "vplus_open", "vmid", "efficiency_pct", "vplus_drift_mv")
        pct1, pct2 = need(run, "reverse_charge_pct1", "reverse_charge_pct2")
        supply = 1e6 * load * vplus / (vdd * efficiency / 100.0)
        measured[load] = (vmid, vplus, supply) + run.starts[run.attempt]
        log(f"{run.name}: VMID {vmid:.4f} V, V+ {vplus:.4f} V, supply {supply:.2f} uA, "
            f"V+ drift {drift:.2f} mV, reverse charge {pct1:.2f} % and {pct2:.2f} %")
    pct1, pct2 = need(cores[max(CORE_LOADS)], "reverse_charge_pct1", "reverse_charge_pct2")
    return measured, pct1, pct2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args()

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    for tool in ["ngspice", "verilator"]:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    # start the whole circuit first, it takes longest
    whole = Run("whole", from_template("benches/regulation.sp", env, {"iload": "50u"},
                                       drop=("build/stress/pump.save", "build/stress/pump.ctl",
                                             "benches/code_trace.ctl"),
                                       folder=folder / "whole", libraries=[kit_cells()]),
                folder, post=regulation_post)
    whole.start()
    try:
        # blocks, fit and model beside it, the model's figures first
        figures = blocks_and_model(env, folder, vdd, max(1, args.workers - 1))

        # wait for the whole circuit
        log("waiting for the whole-circuit run")
        whole.process.wait()
        if not whole.finish():
            raise BenchError("whole circuit: no second start")
    finally:
        if whole.process.poll() is None:
            whole.process.kill()
            whole.process.wait()

    # no error figure without a record
    # A whole circuit that ran to its end but gave meas/regulation.py no record
    # (V+ not settled, too few events) leaves error_mv unprinted, so its row
    # fails unmeasured while the model's own rows are still judged.
    if "vplus_mean" not in whole.figures:
        log("whole circuit: no record, so no error_mv")
        return 0
    (vplus_schematic,) = need(whole, "vplus_mean")
    print(f"vplus_schematic_v = {vplus_schematic:.6g}")
    for name in ["ripple_pp", "efficiency_pct"]:
        if name in whole.figures:
            print(f"{name}_schematic = {whole.figures[name]:.6g}")
    print(f"error_mv = {1e3 * (figures['vplus_model_v'] - vplus_schematic):.4g}")
    return 0


def blocks_and_model(env, folder, vdd, workers):
    # build the model and start from the schematic values
    binary = build_model(folder)
    parameters = {
        "vdd": vdd,
        "vref": float(os.environ.get("SIGNOFF_VREF", "0.6")),
        "fclk": float(os.environ.get("SIGNOFF_FCLK", "4e6")),
        "mim_scale": {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}[os.environ.get("SIGNOFF_CAP", "typ")],
        "stage1_switch_ohm": 500.0,
        "stage2_switch_ohm": 5000.0,
        "bottom_plate_ratio": 0.02,
    }

    # core start levels from the model itself
    starts = {}
    for load in CORE_LOADS:
        vmid, vplus, _ = open_loop(binary, folder, parameters, load)
        starts[load] = (vmid, vplus)
        log(f"core start at {load * 1e6:.0f} uA: VMID {vmid:.4f} V, V+ {vplus:.4f} V")

    # block runs
    cores = core_runs(env, folder, starts)
    comparator = Run("comparator", from_template("benches/comparator.sp", env), folder)
    # the comparator deck again, its trip point taken from V+ / 5 to the VREF source
    regulation_path = Run("comparator_tap", from_template("benches/comparator.sp", env, replace={
        "save v(stair)": "save v(stair) v(dec) v(ckc) v(vdd) i(vsup) i(vckc) v(inp) v(inn) v(vplus) v(ref_source)",
        "let pins = ": "let pins = v(vplus)/5 - v(ref_source)"}), folder)
    noise = Run("noise", from_template("benches/comparator_noise.sp", env), folder)
    clock = Run("clock", own_deck("model bench: clock generator charge per event", env, CLOCK_DECK), folder)
    driver = Run("driver", own_deck("model bench: driver charge per event", env, DRIVER_DECK), folder)
    divider = Run("divider", own_deck("model bench: divider ratio and current", env, DIVIDER_DECK), folder)
    run_all(list(cores.values()) + [comparator, regulation_path, noise, clock, driver, divider], workers)

    # fixed blocks
    offset, lsb, comparator_ua = need(comparator, "offset_mv", "lsb_mv", "idd_ua")
    tap_offset, tap_lsb = need(regulation_path, "offset_mv", "lsb_mv")
    (noise_uv,) = need(noise, "noise_uv")
    clock_idle, clock_charge = need(clock, "clock_idle_ua", "clock_charge_pc")
    driver_vdd, driver_vmid = need(driver, "driver_vdd_pc", "driver_vmid_pc")
    ratio, unit = need(divider, "divider_ratio", "divider_unit_ohm")
    parameters.update({
        "divider_unit_ohm": unit,
        "comparator_offset_mv": offset - 0.5 * lsb,
        "comparator_lsb_mv": lsb,
        "tap_offset_mv": tap_offset - 0.5 * tap_lsb,
        "tap_lsb_mv": tap_lsb,
        "comparator_noise_mv": noise_uv * 1e-3,
        "comparator_ua": comparator_ua,
        "clock_charge_pc": clock_charge,
        "clock_idle_ua": clock_idle,
        "driver_vdd_pc": driver_vdd,
        "driver_vmid_pc": driver_vmid,
    })

    # core fit on the same runs in the model
    measured, parameters["stage1_reverse_pct"], parameters["stage2_reverse_pct"] = core_levels(cores, vdd)
    fitted, error = fit_core(binary, folder, parameters, measured)
    parameters.update(fitted)

    parameter_file = folder / "model.params"
    write_parameters(parameter_file, parameters)
    log(f"parameters written to {parameter_file}")

    # open-loop headroom of the fitted model at the core bench's load
    _, vplus_open, _ = open_loop(binary, folder, parameters, CORE_LOADS[0])

    # model at the comparison load
    figures = run_model(binary, parameter_file, "scenario=regulate", f"load_ua={COMPARE_LOAD * 1e6:g}")
    for name in ["stage1_switch_ohm", "stage2_switch_ohm", "bottom_plate_ratio", "stage1_reverse_pct",
                 "stage2_reverse_pct", "divider_unit_ohm", "comparator_offset_mv", "comparator_lsb_mv",
                 "tap_offset_mv", "tap_lsb_mv", "comparator_noise_mv", "comparator_ua", "clock_charge_pc",
                 "clock_idle_ua", "driver_vdd_pc", "driver_vmid_pc"]:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"divider_ratio = {ratio:.6g}")
    print(f"vplus_open_model_v = {vplus_open:.6g}")
    for k, load in enumerate(CORE_LOADS):
        tag = f"{load * 1e6:.0f}u"
        print(f"core_fit_vmid_mv_{tag} = {error[3 * k]:.4g}")
        print(f"core_fit_vplus_mv_{tag} = {error[3 * k + 1]:.4g}")
        print(f"core_fit_supply_ua_{tag} = {error[3 * k + 2]:.4g}")
    for name in ["vplus_model_v", "ripple_model_mv", "vmid_model_v", "supply_model_ua", "efficiency_model_pct",
                 "events_model_per_us", "trim_model_code"]:
        print(f"{name} = {figures[name]:.6g}")
    sys.stdout.flush()
    return figures


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, subprocess.SubprocessError, KeyError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
