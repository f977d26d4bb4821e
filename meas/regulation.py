#!/usr/bin/env python3
"""Regulation figures over whole skip periods

Reads a regulation transient, takes a window between two pump events at which
V+ and VMID are back at the same level, and prints the mean V+, the ripple,
the supply current and the efficiency over it.
"""

import argparse
import os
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


def figures(waves, settle, min_events, cap_scale):
    time = waves["time"]
    vdd = waves["v(vdd)"]
    vplus = waves["v(vplus)"]
    vmid = waves["v(xdut.vmid)"]
    supply = -waves["i(vsup)"]
    load = waves["i(vload_sense)"]
    half = 0.5 * float(np.median(vdd))

    # calibration end, then pump events after settling
    done = crossings(time, waves["v(cal_done)"], half)
    if len(done) == 0:
        raise MeasureError("CAL_DONE never rose")
    events = crossings(time, waves["v(xdut.p1)"], half)
    vplus_at = np.interp(events, time, vplus)
    vmid_at = np.interp(events, time, vmid)
    window = choose_window(events, vplus_at, vmid_at, done[0] + settle, min_events)
    start, end = window.start, window.end

    # level, ripple and the halves of the window
    # The halves are split at the event nearest the middle, so each holds
    # whole skip periods. A window of one period must end where it began.
    inside = (time >= start) & (time <= end)
    vplus_mean = average(time, vplus, start, end)
    within = events[(events > start) & (events < end)]
    if len(within):
        middle = within[np.argmin(np.abs(within - 0.5 * (start + end)))]
        drift = average(time, vplus, middle, end) - average(time, vplus, start, middle)
        if abs(drift) > HALVES:
            raise MeasureError(f"the two halves of the window differ by {drift * 1e3:.1f} mV")
    elif not window.vplus_matched:
        raise MeasureError("one skip period whose ends differ in V+ by more than 1 mV")
    ripple = float(np.max(vplus[inside]) - np.min(vplus[inside]))

    # energy balance, with the change of stored energy in both rails
    duration = end - start
    energy_in = average(time, vdd * supply, start, end) * duration
    energy_out = average(time, vplus * load, start, end) * duration
    stored = 0.0
    for signal, capacitance in ((vplus, CAP_VPLUS), (vmid, CAP_VMID)):
        level_start, level_end = np.interp([start, end], time, signal)
        stored += 0.5 * capacitance * cap_scale * (level_end ** 2 - level_start ** 2)
    if energy_in - stored <= 0:
        raise MeasureError("no net input energy over the window")
    supply_mean = (energy_in - stored) / (average(time, vdd, start, end) * duration)
    return {
        "vplus_mean": vplus_mean,
        "ripple_pp": ripple,
        "iq_noload_ua": supply_mean * 1e6,
        "efficiency_pct": 100.0 * energy_out / (energy_in - stored),
        "window_us": duration * 1e6,
        "window_events": window.events,
        "window_matched": int(window.matched),
        "stored_energy_pct": 100.0 * stored / energy_in,
        "events_per_us": window.events / (duration * 1e6),
    }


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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", nargs="?", help="raw file (default: regulation.raw in $SIGNOFF_DIR)")
    parser.add_argument("--iload", type=float, default=float(os.environ.get("SIGNOFF_ILOAD", "50e-6")),
                        help="load current, which sets the wait after CAL_DONE as the deck does")
    parser.add_argument("--limits", default="signoff/kawa_boost.limits.toml")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args()

    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "regulation.raw")
    print(f"regulation: reading {raw}")
    try:
        scale = corner_cap_scale(args.limits, args.corner)
        waves = read_raw(raw)
        needed = ["time", "v(vdd)", "v(vplus)", "v(xdut.vmid)", "i(vsup)", "i(vload_sense)",
                  "v(cal_done)", "v(xdut.p1)"]
        missing = [name for name in needed if name not in waves]
        if missing:
            raise RawFileError(f"{raw}: no vector {', '.join(missing)}")
        settle = 3e-6 if args.iload > 0 else 1e-6
        results = figures(waves, settle, 1, scale)
    except (OSError, RawFileError, MeasureError, tomllib.TOMLDecodeError) as error:
        print(f"regulation: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
