#!/usr/bin/env python3
"""Time-step grid after each CLK edge

Writes benches/time_grid.inc, a PWL source whose corners are ngspice
breakpoints, evenly spaced within each window, repeated every CLK period. A
window is r or f (after the rising or the falling edge) with its start and
end in ns and, after a slash, its own spacing in ns, such as r0-30/0.5.
"""

import argparse
import re
from pathlib import Path


def windows(text):
    parsed = []
    for item in text.split(","):
        match = re.fullmatch(r"([rf])([0-9.]+)-([0-9.]+)/([0-9.]+)", item.strip())
        if match is None or float(match[3]) <= float(match[2]) or float(match[4]) <= 0:
            raise argparse.ArgumentTypeError(f"not a window: {item!r}")
        parsed.append((match[1], float(match[2]), float(match[3]), float(match[4])))
    return parsed


def grid(spans):
    corners = []
    for edge, start, end, spacing in sorted(spans, key=lambda span: (span[0] == "f", span[1])):
        steps = int(round((end - start) / spacing))
        for k in range(steps + 1):
            at = (start + k * spacing) * 1e-9
            corners.append(f"{at * 1e9:g}n" if edge == "r" else f"{{0.5 / fclk + {at:g}}}")
    corners.append("{1 / fclk}")
    names = ", ".join(f"every {spacing:g} ns from {start:g} to {end:g} ns after each "
                      f"{'rising' if edge == 'r' else 'falling'} edge"
                      for edge, start, end, spacing in spans)
    lines = ["* time-step grid after each CLK edge, written by benches/time_grid.py",
             f"* breakpoints {names}",
             "vgrid grid 0 pwl("]
    lines += [f"+ {corner} 0" for corner in corners]
    lines += ["+ ) r=0 td={clk_delay}", "rgrid grid 0 1k"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--windows", type=windows, default=windows("r0-30/0.5,f0-8/0.5,f35-75/1"),
                        help="windows such as r0-30/0.5,f0-8/0.5")
    parser.add_argument("--output", default=str(Path(__file__).resolve().parent / "time_grid.inc"))
    args = parser.parse_args()
    Path(args.output).write_text(grid(args.windows))
    print(f"time_grid: wrote {args.output}")


if __name__ == "__main__":
    main()
