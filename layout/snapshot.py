#!/usr/bin/env python3
"""Layout snapshot"""

import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    print(f"rendering {gds}")

    # all levels, white background, no grid, portrait like the cell
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    view.save_image(png, 420, 1600)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
