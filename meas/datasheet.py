#!/usr/bin/env python3
"""Datasheet plots and figures from a sign-off run"""

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import regulation  # noqa: E402
from crossing import crossings  # noqa: E402
from rawfile import RawFileError, read_raw  # noqa: E402

# Figures that a run of each bench prints once it has finished, with their units
BENCHES = {
    "startup": {"vplus_final": "V", "startup_us": "us"},
    "regulation": {"vplus_mean": "V", "ripple_pp": "V", "iq_noload_ua": "uA",
                   "efficiency_pct": "%"},
    "hold": {"vplus_mean": "V"},
    "step": {"vplus_low": "V", "vplus_high": "V"},
    "offset": {"offset_precal_mv": "mV", "offset_cal_mv": "mV"},
}

# The offset deck prints these in place of a trip point outside its search
OUT_OF_RANGE = {
    "offset_precal_mv": "offset_precal_out_of_range",
    "offset_cal_mv": "offset_cal_out_of_range",
}

STARTUP_VECTORS = ["time", "v(vdd)", "v(en)", "v(vplus)", "v(xdut.vmid)", "v(cal_done)"]
REGULATION_VECTORS = ["time", "v(vdd)", "v(vplus)", "v(xdut.vmid)", "v(cal_done)", "v(xdut.p1)"]

OFFSET_LIMIT_MV = 3.0
OFFSET_STRETCH_MV = 1.5
SKIP_LOAD = 50e-6
SKIP_MARGIN = 0.25e-6

# Largest difference between a printed figure and the same figure taken from
# the run's raw file, which catches a raw file left by another run.
REGULATION_AGREE = 1e-3
STARTUP_AGREE = 5e-3
STARTUP_WINDOW = 10e-6

STATUS = {"stopped": "stopped", "no_figures": "without figures", "missing": "missing"}

COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange", "tab:brown"]
SIZE = (6.0, 4.0)
DPI = 100

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
STOPPED_LINE = re.compile(r"^\w+: transient stopped at (.*) s, no figures$")
NO_FIGURES_LINE = re.compile(r"^\w+: (.*), no figures$")
RUN_NAME = re.compile(r"^(?P<corner>.+?)(?:_iload_(?P<iload>[^_]+))?(?:_sample_(?P<sample>\d+))?$")


class DatasheetError(Exception):
    pass


@dataclass
class Run:
    bench: str
    name: str
    corner: str
    iload: float | None = None
    sample: int | None = None
    status: str = "missing"
    reason: str = ""
    stopped_at: float | None = None
    figures: dict = field(default_factory=dict)
    out_of_range: list = field(default_factory=list)
    folder: Path | None = None

    @property
    def label(self):
        return f"{self.bench}/{self.name}"


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_config(path):
    """Corners and rows of a sign-off configuration and of the files it includes."""
    corners, rows = [], []
    pending = [Path(path)]
    while pending:
        file = pending.pop(0)
        data = tomllib.loads(file.read_text())
        included = data.get("include", [])
        if isinstance(included, str):
            included = [included]
        pending += [Path(entry) for entry in included]
        corners += data.get("corner", [])
        rows += data.get("spec", [])
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    return corners, rows


def expected_runs(corners, rows):
    """Run folder names that each bench's rows ask for."""
    names = {bench: set() for bench in BENCHES}
    every = [corner["name"] for corner in corners]
    for row in rows:
        bench = row.get("figure", "").split(".")[0]
        if bench not in names:
            continue
        settings = [""]
        for key, values in row.get("at", {}).items():
            values = values if isinstance(values, list) else [values]
            settings = [f"{setting}_{key}_{value}" for setting in settings for value in values]
        samples = row.get("samples", 0)
        for corner in row.get("corners", every):
            for setting in settings:
                if samples:
                    names[bench].update(f"{corner}{setting}_sample_{index}"
                                        for index in range(1, samples + 1))
                else:
                    names[bench].add(f"{corner}{setting}")
    return names


def parse_name(bench, name, corner_names):
    match = RUN_NAME.match(name)
    if match is None or match["corner"] not in corner_names:
        raise DatasheetError(f"{bench}/{name}: not a run of a known corner")
    iload = number(match["iload"], f"{bench}/{name}") if match["iload"] else None
    sample = int(match["sample"]) if match["sample"] else None
    return Run(bench, name, match["corner"], iload, sample)


def read_run(run, folder):
    """Status and figures of one run from its deck's log and its script's log."""
    run.folder = folder
    log = folder / "run.log"
    if not log.is_file():
        raise DatasheetError(f"{folder}: no run.log")
    wanted = set(BENCHES[run.bench]) | {OUT_OF_RANGE.get(name) for name in BENCHES[run.bench]}
    wanted.discard(None)
    found = {}
    last_line = ""
    for path in [log, folder / "post.log"]:
        if not path.is_file():
            continue
        for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            line = line.strip()
            where = f"{path}:{line_number}"
            if line:
                last_line = line
            stopped = STOPPED_LINE.match(line)
            if stopped:
                run.stopped_at = number(stopped[1], where)
                run.reason = line
                continue
            no_figures = NO_FIGURES_LINE.match(line)
            if no_figures:
                run.reason = line
                continue
            figure = FIGURE_LINE.match(line)
            if figure and figure[1] in wanted:
                value = number(figure[2], where)
                if figure[1] in found and found[figure[1]] != value:
                    raise DatasheetError(f"{where}: {figure[1]} printed twice, "
                                         f"{found[figure[1]]} and {value}")
                found[figure[1]] = value

    # classify the run
    for name, flag in OUT_OF_RANGE.items():
        if found.pop(flag, 0) and name in BENCHES[run.bench]:
            run.out_of_range.append(name)
    printed = [name for name in BENCHES[run.bench] if name in found or name in run.out_of_range]
    if run.reason and printed:
        raise DatasheetError(f"{folder}: prints figures and also '{run.reason}'")
    if run.stopped_at is not None:
        run.status = "stopped"
    elif not printed:
        run.status = "no_figures"
        run.reason = run.reason or f"log ends without figures ({last_line[:80] or 'empty'})"
    elif len(printed) < len(BENCHES[run.bench]):
        absent = [name for name in BENCHES[run.bench] if name not in printed]
        raise DatasheetError(f"{folder}: prints {', '.join(printed)} but not {', '.join(absent)}")
    else:
        run.status = "finished"
        run.figures = {name: found[name] for name in BENCHES[run.bench] if name in found}
    return run


def collect(spec, corners, rows, partial):
    """Every run that the rows expect or that the folder holds, with its status."""
    corner_names = [corner["name"] for corner in corners]
    expected = expected_runs(corners, rows)
    runs = []
    for bench in BENCHES:
        present = set()
        if (spec / bench).is_dir():
            present = {entry.name for entry in (spec / bench).iterdir() if entry.is_dir()}
        for name in sorted(expected[bench] | present, key=natural):
            run = parse_name(bench, name, corner_names)
            if name in present:
                read_run(run, spec / bench / name)
            runs.append(run)
    missing = [run.label for run in runs if run.status == "missing"]
    if missing and not partial:
        raise DatasheetError(f"{len(missing)} runs missing from {spec}: {', '.join(missing[:8])}"
                             + (" ..." if len(missing) > 8 else ""))
    return runs


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def spread(values, typical):
    """Least, typical and greatest of a figure over runs, with the runs they came from."""
    if not values:
        return {"min": None, "typ": None, "max": None}
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return {"min": values[low], "typ": values.get(typical), "max": values[high],
            "min_at": low, "max_at": high}


def sample_spread(values):
    """Spread of a figure over mismatch samples."""
    if not values:
        return {"min": None, "mean": None, "max": None, "sigma": None, "samples": 0}
    data = np.array(list(values.values()))
    result = spread(values, None)
    result.pop("typ")
    result["mean"] = float(np.mean(data))
    result["sigma"] = float(np.std(data, ddof=1)) if len(data) > 1 else None
    result["samples"] = len(data)
    return result


def summarize(runs, typical):
    """Figures of every bench, grouped by load over corners or by sample."""
    summary = []
    for bench, names in BENCHES.items():
        bench_runs = [run for run in runs if run.bench == bench]
        if not bench_runs:
            continue
        loads = sorted({run.iload for run in bench_runs},
                       key=lambda load: -1 if load is None else load)
        for load in loads:
            group = [run for run in bench_runs if run.iload == load]
            for name, unit in names.items():
                finished = [run for run in group if name in run.figures]
                entry = {"bench": bench, "figure": name, "unit": unit}
                if load is not None:
                    entry["iload_ua"] = load * 1e6
                if any(run.sample is not None for run in group):
                    values = {f"sample_{run.sample}": run.figures[name] for run in finished}
                    entry.update(sample_spread(values))
                    entry["out_of_range"] = [f"sample_{run.sample}" for run in group
                                             if name in run.out_of_range]
                else:
                    entry.update(spread({run.corner: run.figures[name] for run in finished},
                                        typical))
                    entry["values"] = {run.corner: run.figures[name] for run in finished}
                entry["without_figure"] = [run.name for run in group
                                           if run.status != "finished"]
                summary.append(entry)
    return summary


def run_list(runs):
    listing = {"finished": [], "stopped": [], "no_figures": [], "missing": []}
    for run in runs:
        if run.status == "stopped":
            listing["stopped"].append({"run": run.label, "stopped_at_s": run.stopped_at})
        elif run.status == "no_figures":
            listing["no_figures"].append({"run": run.label, "reason": run.reason})
        else:
            listing[run.status].append(run.label)
    return listing


def need(waves, names, path):
    missing = [name for name in names if name not in waves]
    if missing:
        raise RawFileError(f"{path}: no vector {', '.join(missing)}")


def calibration_done(waves):
    """Time at which CAL_DONE first rises through half the supply."""
    half = 0.5 * float(np.median(waves["v(vdd)"]))
    edges = crossings(waves["time"], waves["v(cal_done)"], half, rising_only=True)
    return float(edges[0]) if len(edges) else None


def skip_view(waves, record_from, record_events):
    """Settled record of a regulation run as meas/regulation.py takes it, and a view of it.

    Returns the span from the first pump event at or after record_from to the
    last event, the view, the mean V+ over the span and the peak-to-peak V+
    from the first event to the end of the record.
    """
    time = waves["time"]
    vplus = waves["v(vplus)"]
    half = 0.5 * float(np.median(waves["v(vdd)"]))
    done = calibration_done(waves)
    if done is None:
        raise DatasheetError("CAL_DONE never rose")
    if record_from < done - regulation.CAL_DONE_SLACK:
        raise DatasheetError(f"the record starts at {record_from * 1e6:.3f} us, before CAL_DONE "
                             f"rises at {done * 1e6:.3f} us")

    # find the span of whole periods
    events = crossings(time, waves["v(xdut.p1)"], half)
    try:
        start, last, _ = regulation.record_span(events, record_from, record_events)
    except regulation.MeasureError as error:
        raise DatasheetError(str(error)) from None
    if last <= start:
        raise DatasheetError(f"one pump event only after {record_from * 1e6:.3f} us")

    # take the level over the span and the ripple to the end
    mean = regulation.average(time, vplus, start, last)
    tail = np.concatenate(([np.interp(start, time, vplus)], vplus[time > start]))
    ripple = float(np.max(tail) - np.min(tail))
    view = (max(float(time[0]), record_from - SKIP_MARGIN), float(time[-1]))
    return (start, last), view, mean, ripple


def corner_label(corner):
    return f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} °C)"


def save(figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"datasheet: wrote {path} ({path.stat().st_size // 1024} kB)")


def footnote(figure, runs):
    """Runs left out of a plot, named so it cannot read as complete."""
    left = [run for run in runs if run.status != "finished"]
    if left:
        kinds = {}
        for run in left:
            kinds[run.status] = kinds.get(run.status, 0) + 1
        text = ", ".join(f"{count} {STATUS[status]}" for status, count in sorted(kinds.items()))
        figure.text(0.01, 0.01, f"Not plotted: {text} of {len(runs)} runs "
                    "(datasheet_figures.json)", fontsize=7, color="0.35")


def plot_startup(run, corner, output):
    path = run.folder / "startup.raw"
    waves = read_raw(path)
    need(waves, STARTUP_VECTORS, path)
    time = waves["time"]

    # check the printed final level against the waveform
    start = time[-1] - STARTUP_WINDOW
    if start < time[0]:
        raise DatasheetError(f"{path}: shorter than the {STARTUP_WINDOW * 1e6:g} us window")
    level = regulation.average(time, waves["v(vplus)"], start, time[-1])
    if abs(level - run.figures["vplus_final"]) > STARTUP_AGREE:
        raise DatasheetError(f"{path}: V+ ends at {level:.4f} V, the log prints "
                             f"vplus_final = {run.figures['vplus_final']:.4f} V")

    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in [("v(vplus)", "V+"), ("v(xdut.vmid)", "VMID"), ("v(vdd)", "VDD"),
                        ("v(en)", "EN"), ("v(cal_done)", "CAL_DONE")]:
        axes.plot(time * 1e6, waves[name], label=label, linewidth=1)
    axes.axvline(run.figures["startup_us"], color="0.4", linestyle="--", linewidth=0.8,
                 label=f"start-up {run.figures['startup_us']:.1f} µs")
    axes.set_xlabel("Time (µs)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"Start-up, {corner_label(corner)}, 20 µA (schematic)", fontsize=10)
    axes.legend(fontsize=7, loc="center right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, output / f"startup_{run.corner}.png")


def plot_skip(run, corner, output):
    log = run.folder / "run.log"
    path = run.folder / "regulation.raw"
    try:
        record_from, record_events = regulation.read_log(log)
    except regulation.MeasureError as error:
        raise DatasheetError(str(error)) from None
    print(f"datasheet: {run.label} records from {record_from * 1e6:.4f} us, "
          f"at least {record_events} pump events")
    waves = read_raw(path)
    need(waves, REGULATION_VECTORS, path)
    span, view, mean, ripple = skip_view(waves, record_from, record_events)

    # check the printed figures against the waveform
    if abs(mean - run.figures["vplus_mean"]) > REGULATION_AGREE:
        raise DatasheetError(f"{path}: V+ averages {mean:.4f} V over the settled record, "
                             f"the log prints vplus_mean = {run.figures['vplus_mean']:.4f} V")
    if abs(ripple - run.figures["ripple_pp"]) > REGULATION_AGREE:
        raise DatasheetError(f"{path}: V+ spans {ripple * 1e3:.1f} mV p-p over the settled "
                             f"record, the log prints ripple_pp = "
                             f"{run.figures['ripple_pp'] * 1e3:.1f} mV")

    time = waves["time"]
    shown = (time >= view[0]) & (time <= view[1])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time[shown] * 1e6, waves["v(vplus)"][shown], linewidth=1, label="V+")
    upper.axhline(run.figures["vplus_mean"], color="0.4", linestyle="--", linewidth=0.8,
                  label="mean")
    upper.axvspan(span[0] * 1e6, span[1] * 1e6, color="0.9", zorder=0,
                  label="first to last pump event")
    upper.set_ylabel("V+ (V)")
    upper.set_title(f"Skip regulation, {corner_label(corner)}, {run.iload * 1e6:g} µA "
                    f"(schematic)\nmean {run.figures['vplus_mean']:.3f} V, ripple "
                    f"{run.figures['ripple_pp'] * 1e3:.1f} mV p-p over the settled record",
                    fontsize=10)
    upper.legend(fontsize=7, loc="upper right")
    upper.grid(alpha=0.3)
    lower.plot(time[shown] * 1e6, waves["v(xdut.p1)"][shown], linewidth=1, color="tab:red")
    lower.set_ylabel("P1 (V)")
    lower.set_xlabel("Time (µs)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, output / "skip_regulation.png")


def load_series(runs, name):
    """A figure against load, one sorted series a corner.

    A run without the figure stands as NaN, so the line breaks there rather
    than joining its neighbours across it.
    """
    series = {}
    for run in runs:
        value = run.figures.get(name, math.nan)
        series.setdefault(run.corner, []).append((run.iload, value))
    return {corner: sorted(points) for corner, points in series.items()
            if any(math.isfinite(value) for _, value in points)}


def bounds(rows, figure):
    """Gating limits of a figure from the configuration's rows."""
    low = [row["min"] for row in rows if row.get("figure") == figure and "min" in row
           and not row.get("stretch")]
    high = [row["max"] for row in rows if row.get("figure") == figure and "max" in row
            and not row.get("stretch")]
    return (max(low) if low else None, min(high) if high else None)


def load_axis(axes, runs):
    """Ticks at the loads that the runs were asked for, finished or not."""
    loads = sorted({run.iload * 1e6 for run in runs if run.iload is not None})
    if loads:
        axes.set_xticks(loads)
        axes.set_xlim(loads[0] - 2.5, loads[-1] + 2.5)


def draw_series(axes, series, corners, scale=1.0):
    for index, corner in enumerate(corners):
        points = series.get(corner["name"], [])
        if points:
            loads, values = zip(*points)
            axes.plot(np.array(loads) * 1e6, np.array(values) * scale, marker="o",
                      color=COLOURS[index % len(COLOURS)], label=corner_label(corner))


def plot_level(runs, corners, rows, output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    draw_series(upper, load_series(runs, "vplus_mean"), corners)
    draw_series(lower, load_series(runs, "ripple_pp"), corners, scale=1e3)
    for axes, figure_name, scale in [(upper, "regulation.vplus_mean", 1.0),
                                     (lower, "regulation.ripple_pp", 1e3)]:
        for limit in bounds(rows, figure_name):
            if limit is not None:
                axes.axhline(limit * scale, color="0.4", linestyle="--", linewidth=0.8)
        axes.grid(alpha=0.3)
    load_axis(lower, runs)
    upper.set_ylabel("Mean V+ (V)")
    lower.set_ylabel("Ripple (mV p-p)")
    lower.set_xlabel("Load current (µA)")
    upper.set_title("V+ level and ripple against load (schematic)", fontsize=10)
    upper.legend(fontsize=7)
    footnote(figure, runs)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output / "vplus_load.png")


def plot_efficiency(runs, corners, rows, output):
    figure, axes = plt.subplots(figsize=SIZE)

    # Leave out zero load, which has no output power.
    loaded = [run for run in runs if run.iload]
    draw_series(axes, load_series(loaded, "efficiency_pct"), corners)
    load_axis(axes, loaded)
    low, _ = bounds(rows, "regulation.efficiency_pct")
    if low is not None:
        axes.axhline(low, color="0.4", linestyle="--", linewidth=0.8,
                     label=f"minimum {low:g} % at 50 µA, typical")
    axes.set_xlabel("Load current (µA)")
    axes.set_ylabel("Efficiency (%)")
    axes.set_title("Efficiency against load, clock, drivers, comparator and divider "
                   "included (schematic)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    footnote(figure, loaded)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output / "efficiency_load.png")


def plot_offset(runs, corners, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label, marker in [("offset_precal_mv", "before calibration", "o"),
                                ("offset_cal_mv", "after calibration", "s")]:
        points = [(run.sample, run.figures[name]) for run in runs if name in run.figures]
        if points:
            samples, values = zip(*points)
            axes.plot(samples, values, marker, markersize=4, label=label)
    for limit, style, label in [(OFFSET_LIMIT_MV, "-", f"±{OFFSET_LIMIT_MV:g} mV"),
                                (OFFSET_STRETCH_MV, ":", f"±{OFFSET_STRETCH_MV:g} mV stretch")]:
        axes.axhline(limit, color="0.3", linestyle=style, linewidth=0.8, label=label)
        axes.axhline(-limit, color="0.3", linestyle=style, linewidth=0.8)
    corner_names = sorted({run.corner for run in runs})
    labels = [corner_label(corner) for corner in corners if corner["name"] in corner_names]
    axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("Mismatch sample")
    axes.set_ylabel("Comparator offset (mV)")
    axes.set_title(f"Comparator offset, {', '.join(labels)} (schematic)", fontsize=10)
    axes.legend(fontsize=7, ncol=2, loc="best")
    axes.grid(alpha=0.3)
    outside = [f"{run.sample} {'before' if name == 'offset_precal_mv' else 'after'} calibration"
               for run in runs for name in run.out_of_range]
    if outside:
        figure.text(0.99, 0.01, f"Outside the search range: sample {', '.join(outside)}",
                    fontsize=7, color="0.35", ha="right")
    footnote(figure, runs)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output / "offset_samples.png")


def clear(output, corners):
    """Remove the plots and figures of an earlier pass, so none outlives its run."""
    names = [f"startup_{corner['name']}.png" for corner in corners]
    names += ["skip_regulation.png", "vplus_load.png", "efficiency_load.png",
              "offset_samples.png", "datasheet_figures.json"]
    for name in names:
        if (output / name).is_file():
            (output / name).unlink()


def typical_corner(corners):
    for corner in corners:
        if corner.get("process") == "tt":
            return corner["name"]
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default="build/signoff/kawa_boost",
                        help="sign-off run folder")
    parser.add_argument("--output", default="doc", help="folder for the plots and figures")
    parser.add_argument("--config", default="signoff/kawa_boost.toml")
    parser.add_argument("--partial", action="store_true",
                        help="list runs missing from the folder instead of failing")
    args = parser.parse_args(argv)

    source = Path(args.run).resolve()
    output = Path(args.output)
    print(f"datasheet: reading {source}")
    try:
        if not (source / "spec").is_dir():
            raise DatasheetError(f"{source}: no spec folder")
        corners, rows = read_config(args.config)
        by_name = {corner["name"]: corner for corner in corners}
        typical = typical_corner(corners)
        runs = collect(source / "spec", corners, rows, args.partial)
        output.mkdir(parents=True, exist_ok=True)
        clear(output, corners)

        # plot start-up at each corner that finished
        plots = []
        not_plotted = {}
        for run in runs:
            if run.bench == "startup" and run.status == "finished":
                plot_startup(run, by_name[run.corner], output)
                plots.append(f"startup_{run.corner}.png")
            elif run.bench == "startup":
                not_plotted[f"startup_{run.corner}.png"] = f"start-up run {STATUS[run.status]}"

        # plot skip regulation at typical and full load
        skip = [run for run in runs if run.bench == "regulation" and run.corner == typical
                and run.iload is not None and math.isclose(run.iload, SKIP_LOAD)]
        if skip and skip[0].status == "finished":
            plot_skip(skip[0], by_name[typical], output)
            plots.append("skip_regulation.png")
        else:
            status = STATUS[skip[0].status] if skip else "not asked for"
            not_plotted["skip_regulation.png"] = f"regulation run at {typical}, 50 uA {status}"

        # plot figures against load and over samples
        loaded = [run for run in runs if run.bench == "regulation"]
        if any(run.figures for run in loaded):
            plot_level(loaded, corners, rows, output)
            plots.append("vplus_load.png")
        else:
            not_plotted["vplus_load.png"] = "no regulation run finished"
        if any(run.figures for run in loaded if run.iload):
            plot_efficiency(loaded, corners, rows, output)
            plots.append("efficiency_load.png")
        else:
            not_plotted["efficiency_load.png"] = "no regulation run under load finished"
        offset = [run for run in runs if run.bench == "offset"]
        if any(run.figures for run in offset):
            plot_offset(offset, corners, output)
            plots.append("offset_samples.png")
        else:
            not_plotted["offset_samples.png"] = "no offset run finished"
    except (OSError, RawFileError, DatasheetError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    listing = run_list(runs)
    summary = {
        "source": str(source),
        "config": args.config,
        "netlists": "schematic",
        "typical_corner": typical,
        "figures": summarize(runs, typical),
        "runs": listing,
        "plots": plots,
        "not_plotted": not_plotted,
    }
    path = output / "datasheet_figures.json"
    path.write_text(json.dumps(summary, indent=1) + "\n")
    print(f"datasheet: wrote {path}")
    for status in ["stopped", "no_figures", "missing"]:
        for entry in listing[status]:
            label = entry if isinstance(entry, str) else entry["run"]
            print(f"datasheet: {STATUS[status]}: {label}")
    for name, reason in not_plotted.items():
        print(f"datasheet: no {name}, {reason}")
    print(f"datasheet: {len(listing['finished'])} of {len(runs)} runs finished, "
          f"{len(plots)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
