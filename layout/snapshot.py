#!/usr/bin/env python3
"""Layout snapshot"""

import sys

import klayout.db as db
import klayout.lay as lay

HEIGHT = 900


def main():
    gds, png = sys.argv[1], sys.argv[2]
    print(f"rendering {gds}")

    # all levels, white background, no grid
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # take the width from the cell's own aspect
    box = view.cellview(0).layout().top_cell().dbbox()
    width = max(200, round(HEIGHT * box.width() / box.height()))
    view.save_image(png, width, HEIGHT)
    print(f"wrote {png}, {width} x {HEIGHT} pixels")


if __name__ == "__main__":
    main()
