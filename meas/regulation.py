#!/usr/bin/env python3
"""Regulation figures of a whole-circuit run"""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossing import crossings  # noqa: E402
from rawfile import RawFileError, read_raw  # noqa: E402

# Rail capacitance at nominal MIM, from cells/doubler_core.spice and
# cells/divider.spice: 20 x 50 pF on VPLUS, 4 x 50 pF on VMID.
CAP_VPLUS = 1.0e-9
CAP_VMID = 0.2e-9

# MIM scale of the kit's capacitor corners
CAP_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

MATCH = 1e-3
HALVES = 5e-3

# The deck prints record_from_us to about six digits, so CAL_DONE read back
# from the raw file may land a few picoseconds after it.
CAL_DONE_SLACK = 1e-9

VECTORS = ["time", "v(vdd)", "v(vplus)", "v(xdut.vmid)", "i(vsup)", "i(vload_sense)",
           "v(cal_done)", "v(xdut.p1)"]
LOG_NAMES = ("record_from_us", "record_events")
LOG_LINE = re.compile(r"^\s*(record_from_us|record_events)\s*=(.*)$")


class MeasureError(Exception):
    pass


@dataclass
class Window:
    start: float
    end: float
    events: int
    matched: bool
    vplus_matched: bool


def choose_window(events, vplus_at, vmid_at, earliest, min_events):
    """Longest span between two events after earliest whose ends match within 1 mV.

    Ends where V+ and VMID both match come first, then ends where V+ alone
    matches, then the first and last events.
    """
    usable = [index for index, time in enumerate(events) if time >= earliest]
    if len(usable) < min_events + 1:
        raise MeasureError(f"{len(usable)} pump events after {earliest * 1e6:.2f} us, "
                           f"at least {min_events + 1} needed")
    for both in (True, False):
        best = None
        for first_position, first in enumerate(usable):
            for last in reversed(usable[first_position + min_events:]):
                if (abs(vplus_at[last] - vplus_at[first]) <= MATCH
                        and (not both or abs(vmid_at[last] - vmid_at[first]) <= MATCH)):
                    span = events[last] - events[first]
                    if best is None or span > best[0]:
                        best = (span, first, last)
                    break
        if best is not None:
            _, first, last = best
            return Window(events[first], events[last], last - first, both, True)
    first, last = usable[0], usable[-1]
    return Window(events[first], events[last], last - first, False, False)


def average(time, signal, start, end):
    """Time average of signal from start to end, by the trapezoidal rule."""
    grid = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    values = np.interp(grid, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (end - start))


def record_span(events, record_from, record_events):
    """First pump event at or after record_from, the last event, and the count between."""
    events = np.asarray(events)
    settled = events[events >= record_from]
    if len(settled) < record_events:
        raise MeasureError(f"{len(settled)} pump events at or after {record_from * 1e6:.3f} us, "
                           f"at least {record_events} needed")
    return float(settled[0]), float(settled[-1]), len(settled)


def middle_event(events, start, end):
    """Event strictly between start and end nearest their middle, None if there is none."""
    events = np.asarray(events)
    inside = events[(events > start) & (events < end)]
    if len(inside) == 0:
        return None
    return float(inside[np.argmin(np.abs(inside - 0.5 * (start + end)))])


def figures(waves, record_from, record_events, cap_scale):
    time = waves["time"]
    vdd = waves["v(vdd)"]
    vplus = waves["v(vplus)"]
    vmid = waves["v(xdut.vmid)"]
    supply = -waves["i(vsup)"]
    load = waves["i(vload_sense)"]
    half = 0.5 * float(np.median(vdd))

    # check the record against the end of calibration
    done = crossings(time, waves["v(cal_done)"], half, rising_only=True)
    if len(done) == 0:
        raise MeasureError("CAL_DONE never rose")
    if record_from < done[0] - CAL_DONE_SLACK:
        raise MeasureError(f"the record starts at {record_from * 1e6:.3f} us, before CAL_DONE "
                           f"rises at {done[0] * 1e6:.3f} us")

    # find the span of whole event-to-event periods
    events = crossings(time, waves["v(xdut.p1)"], half)
    start, last, found = record_span(events, record_from, record_events)
    middle = middle_event(events, start, last)
    if middle is None:
        raise MeasureError(f"no pump event between {start * 1e6:.3f} us and {last * 1e6:.3f} us, "
                           "so the halves of the record cannot be compared")

    # level over the span, then its two halves
    vplus_mean = average(time, vplus, start, last)
    drift = average(time, vplus, middle, last) - average(time, vplus, start, middle)
    if abs(drift) > HALVES:
        raise MeasureError(f"the two halves of the record differ by {drift * 1e3:.1f} mV")

    # ripple from the first event to the end of the record
    tail = np.concatenate(([np.interp(start, time, vplus)], vplus[time > start]))
    ripple = float(np.max(tail) - np.min(tail))

    # choose the matched window for the energy balance
    vplus_at = np.interp(events, time, vplus)
    vmid_at = np.interp(events, time, vmid)
    window = choose_window(events, vplus_at, vmid_at, record_from, 1)
    begin, end = window.start, window.end
    duration = end - begin

    # balance energy, with the change of stored energy in both rails
    energy_in = average(time, vdd * supply, begin, end) * duration
    energy_out = average(time, vplus * load, begin, end) * duration
    stored = 0.0
    for signal, capacitance in ((vplus, CAP_VPLUS), (vmid, CAP_VMID)):
        level_begin, level_end = np.interp([begin, end], time, signal)
        stored += 0.5 * capacitance * cap_scale * (level_end ** 2 - level_begin ** 2)
    if energy_in - stored <= 0:
        raise MeasureError("no net input energy over the window")
    supply_mean = (energy_in - stored) / (average(time, vdd, begin, end) * duration)

    return {
        "vplus_mean": vplus_mean,
        "ripple_pp": ripple,
        "iq_noload_ua": supply_mean * 1e6,
        "efficiency_pct": 100.0 * energy_out / (energy_in - stored),
        "record_us": (time[-1] - record_from) * 1e6,
        "record_events_found": found,
        "window_us": duration * 1e6,
        "window_events": window.events,
        "window_matched": int(window.matched),
        "stored_energy_pct": 100.0 * stored / energy_in,
        "events_per_us": window.events / (duration * 1e6),
    }


def read_log(path):
    """Start of the settled record (s) and its least count of pump events, from the deck's log."""
    texts = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = LOG_LINE.match(line)
        if match:
            name, text = match.group(1), match.group(2).strip()
            if name in texts:
                raise MeasureError(f"{path}: {name} is printed twice")
            texts[name] = text
    missing = [name for name in LOG_NAMES if name not in texts]
    if missing:
        raise MeasureError(f"{path}: no line {' or '.join(missing)} = ...")

    # parse both values
    values = {}
    for name in LOG_NAMES:
        try:
            values[name] = float(texts[name])
        except ValueError:
            raise MeasureError(f"{path}: cannot read {name} = {texts[name]}") from None
    record_from, count = values["record_from_us"], values["record_events"]
    if not math.isfinite(record_from) or record_from < 0:
        raise MeasureError(f"{path}: record_from_us = {texts['record_from_us']} is no time")
    if not math.isfinite(count) or count != int(count) or count < 1:
        raise MeasureError(f"{path}: record_events = {texts['record_events']} is no count")
    return record_from * 1e-6, int(count)


def corner_cap_scale(limits, corner):
    """MIM scale of a corner of the locked limits file (typ where none is set)."""
    data = tomllib.loads(Path(limits).read_text())
    for entry in data.get("corner", []):
        if entry.get("name") == corner:
            setting = entry.get("cap", "typ")
            if setting not in CAP_CORNER:
                raise MeasureError(f"corner {corner}: unknown cap setting {setting!r}")
            return CAP_CORNER[setting]
    raise MeasureError(f"corner {corner} is not in {limits}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", nargs="?", help="raw file (default: regulation.raw in $SIGNOFF_DIR)")
    parser.add_argument("--log", help="log of the deck's run, which gives record_from_us and "
                        "record_events (default: run.log beside the raw file)")
    parser.add_argument("--limits", default="signoff/kawa_boost.limits.toml")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args(argv)

    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "regulation.raw")
    log = args.log or os.path.join(os.path.dirname(raw), "run.log")
    try:
        # read the record settings
        print(f"regulation: reading {log}")
        record_from, record_events = read_log(log)
        print(f"regulation: record from {record_from * 1e6:.4f} us, "
              f"at least {record_events} pump events")

        # read the waveforms
        scale = corner_cap_scale(args.limits, args.corner)
        print(f"regulation: reading {raw}")
        waves = read_raw(raw)
        missing = [name for name in VECTORS if name not in waves]
        if missing:
            raise RawFileError(f"{raw}: no vector {', '.join(missing)}")

        results = figures(waves, record_from, record_events, scale)
    except (OSError, RawFileError, MeasureError, tomllib.TOMLDecodeError) as error:
        print(f"regulation: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
