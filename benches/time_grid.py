#!/usr/bin/env python3
"""Time-step grid after each CLK edge

Writes benches/time_grid.inc, a PWL source whose corners are ngspice
breakpoints, every SPACING within each window, repeated every CLK period. A
window is r or f (after the rising or the falling edge) with its start and
end in ns, such as r0-30.
"""

import argparse
import re
from pathlib import Path


def windows(text):
    parsed = []
    for item in text.split(","):
        match = re.fullmatch(r"([rf])([0-9.]+)-([0-9.]+)", item.strip())
        if match is None or float(match[3]) <= float(match[2]):
            raise argparse.ArgumentTypeError(f"not a window: {item!r}")
        parsed.append((match[1], float(match[2]), float(match[3])))
    return parsed


def grid(spacing, spans):
    corners = []
    for edge, start, end in sorted(spans, key=lambda span: (span[0] == "f", span[1])):
        steps = int(round((end - start) / spacing))
        for k in range(steps + 1):
            at = (start + k * spacing) * 1e-9
            corners.append(f"{at * 1e9:g}n" if edge == "r" else f"{{0.5 / fclk + {at:g}}}")
    corners.append("{1 / fclk}")
    names = ", ".join(f"{start:g} to {end:g} ns after each {'rising' if edge == 'r' else 'falling'} edge"
                      for edge, start, end in spans)
    lines = ["* time-step grid after each CLK edge, written by benches/time_grid.py",
             f"* {spacing:g} ns breakpoints from {names}",
             "vgrid grid 0 pwl("]
    lines += [f"+ {corner} 0" for corner in corners]
    lines += ["+ ) r=0 td={clk_delay}", "rgrid grid 0 1k"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spacing", type=float, default=0.5, help="ns between breakpoints")
    parser.add_argument("--windows", type=windows, default=windows("r0-30,f0-8"),
                        help="windows such as r0-30,f0-8")
    parser.add_argument("--output", default=str(Path(__file__).resolve().parent / "time_grid.inc"))
    args = parser.parse_args()
    Path(args.output).write_text(grid(args.spacing, args.windows))
    print(f"time_grid: wrote {args.output}")


if __name__ == "__main__":
    main()
