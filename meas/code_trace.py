#!/usr/bin/env python3
"""Trim code trace of the calibration search

Reads a transient of the comparator clock, the decision, the trim code and
CAL_DONE, takes the code and the decision at every comparator clock, and
counts the steps that the successive-approximation search of the calibration
logic cannot take.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossing import crossings  # noqa: E402
from rawfile import RawFileError, read_raw  # noqa: E402

BITS = 6
START_CODE = 1 << (BITS - 1)


@dataclass
class Decision:
    time: float
    code: int
    dec: int
    done: int


def sample_decisions(waves, names, period):
    """Code at each comparator clock and the decision it gave."""
    time = waves["time"]
    half = 0.5 * waves[names["vdd"]]
    enable = waves[names["en"]] > half
    clocks = crossings(time, waves[names["ckc"]], half, rising_only=True)
    decisions = []
    for edge in clocks:
        # the decision is held by the latch until the next clock
        read_at = edge + 0.4 * period
        if read_at > time[-1]:
            break
        if not np.interp(edge, time, enable.astype(float)) > 0.5:
            continue

        def level(name, at):
            return int(np.interp(at, time, waves[name]) > np.interp(at, time, half))

        code = 0
        for bit, name in enumerate(names["trim"]):
            code |= level(name, edge) << (BITS - 1 - bit)
        decisions.append(Decision(edge, code, level(names["dec"], read_at),
                                  level(names["done"], edge)))
    return decisions


def expected_hold(code):
    """Decisions that a code is held for: settle plus one, or settle plus three votes."""
    search_bit = (code & -code).bit_length() - 1
    return 2 if search_bit >= 2 else 4


def next_code(code, decisions):
    """Code after the search bit of code is decided from its decisions."""
    search_bit = (code & -code).bit_length() - 1
    if search_bit >= 2:
        clear = decisions[-1]
    else:
        clear = int(sum(decisions[-3:]) >= 2)
    result = code & ~(1 << search_bit) if clear else code
    if search_bit > 0:
        result |= 1 << (search_bit - 1)
    return result


def check(decisions):
    """Count the search steps that the logic cannot take, and list what they are."""
    findings = []
    if not decisions:
        raise ValueError("no comparator clock while EN was high")

    # split into runs of one code while calibrating
    segments = []
    done_at = None
    for index, decision in enumerate(decisions):
        if decision.done:
            done_at = index
            break
        if segments and segments[-1][0] == decision.code:
            segments[-1][1].append(decision)
        else:
            segments.append((decision.code, [decision]))
    if done_at is None:
        raise ValueError("CAL_DONE never rose, so the search did not end")
    if not segments:
        raise ValueError("CAL_DONE was high from the first comparator clock")

    # each code of the search, its hold and its successor
    if segments[0][0] != START_CODE:
        findings.append(f"search started at code {segments[0][0]}, not {START_CODE}")
    final_code = decisions[done_at].code
    for position, (code, held) in enumerate(segments):
        at = held[0].time * 1e6
        if code == 0:
            findings.append(f"{at:.3f} us: code 0 while the search ran")
            continue
        needed = expected_hold(code)
        if position == 0:
            # reset release and its synchronizer add decisions before the first
            if len(held) < needed:
                findings.append(f"{at:.3f} us: code {code} held {len(held)} decisions, "
                                f"at least {needed} expected")
        elif len(held) != needed:
            findings.append(f"{at:.3f} us: code {code} held {len(held)} decisions, "
                            f"{needed} expected")
        following = segments[position + 1][0] if position + 1 < len(segments) else final_code
        wanted = next_code(code, [decision.dec for decision in held])
        last_bit = (code & -code) == 1
        if last_bit and position + 1 < len(segments):
            findings.append(f"{at:.3f} us: search went on after the last bit at code {code}")
        elif following != wanted:
            findings.append(f"{at:.3f} us: code {code} went to {following}, "
                            f"the search takes it to {wanted}")
    if not (segments[-1][0] & 1) and segments[-1][0] != 0:
        findings.append(f"CAL_DONE rose at code {segments[-1][0]} before the last bit")

    # the code is held once calibration is done
    for decision in decisions[done_at + 1:]:
        if not decision.done:
            findings.append(f"{decision.time * 1e6:.3f} us: CAL_DONE fell while EN was high")
            break
    held_code = final_code
    for decision in decisions[done_at + 1:]:
        if decision.code != held_code:
            findings.append(f"{decision.time * 1e6:.3f} us: held code {held_code} "
                            f"changed to {decision.code}")
            held_code = decision.code
    return findings, final_code, decisions[done_at].time


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", nargs="?", help="raw file (default: code_trace.raw in $SIGNOFF_DIR)")
    parser.add_argument("--path", default="xdut.", help="prefix of the regulator's inner nets")
    parser.add_argument("--en", default="v(en)", help="vector that enables the logic")
    parser.add_argument("--period", type=float, default=250e-9, help="comparator clock period")
    args = parser.parse_args()

    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "code_trace.raw")
    names = {
        "vdd": "v(vdd)",
        "en": args.en,
        "done": "v(cal_done)",
        "ckc": f"v({args.path}ckc)",
        "dec": f"v({args.path}dec)",
        "trim": [f"v({args.path}t{bit})" for bit in reversed(range(BITS))],
    }
    print(f"code_trace: reading {raw}")
    try:
        waves = read_raw(raw)
        missing = [name for name in ["time", names["vdd"], names["en"], names["done"],
                                     names["ckc"], names["dec"], *names["trim"]]
                   if name not in waves]
        if missing:
            raise RawFileError(f"{raw}: no vector {', '.join(missing)}")
        decisions = sample_decisions(waves, names, args.period)
        findings, final_code, done_time = check(decisions)
    except (OSError, RawFileError, ValueError) as error:
        print(f"code_trace: {error}", file=sys.stderr)
        return 1

    # the trace, one line a comparator clock up to the end of the search
    for decision in decisions:
        if decision.time > done_time:
            break
        print(f"trace {decision.time * 1e6:9.3f} us  code {decision.code:2d}  "
              f"dec {decision.dec}")
    for finding in findings:
        print(f"code_trace: invalid step, {finding}")
    print(f"code_trace: {len(decisions)} comparator clocks, search done at "
          f"{done_time * 1e6:.3f} us")
    print(f"trim_code = {final_code}")
    print(f"search_invalid_steps = {len(findings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
