#!/usr/bin/env python3
"""Picture of a drawn cell"""

import sys

import klayout.lay as lay


def snapshot(gds, png, width=1000, height=640):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    snapshot(*sys.argv[1:3])
    print(f"snapshot: wrote {sys.argv[2]}")
