#!/usr/bin/env python3
import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(png, 1000, 600)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_core.py GDS PNG")
    main(*sys.argv[1:])
