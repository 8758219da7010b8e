#!/usr/bin/env python3
"""Small PNG of each drawn block for the documents, with the kit's layer colours.

    python3 layout/plot.py build/layout/quota_core.gds ... --out doc
"""
import argparse
import os
import pathlib

import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot(gds, out, width=480):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(str(out), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    for gds in args.gds:
        name = pathlib.Path(gds).stem
        out = pathlib.Path(args.out) / f"layout_{name}.png"
        plot(gds, out)
        print(f"wrote {out}")


if __name__ == "__main__":
    main()
