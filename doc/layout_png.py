#!/usr/bin/env python3
"""PNG views of the drawn cells for the datasheet: layout_png.py GDS [GDS ...]. Runs under a Python
that has the klayout module ($PYTHON_EXE)."""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 640


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: layout_png.py GDS [GDS ...]")
    for name in sys.argv[1:]:
        path = pathlib.Path(name)
        if not path.exists():
            sys.exit(f"no layout {path}; run make layout first")
        view = lay.LayoutView()
        view.load_layout(str(path), True)
        view.load_layer_props(str(LAYERS))
        view.max_hier()
        box = view.cellview(0).cell.dbbox()
        height = max(160, int(WIDTH * box.height() / box.width()))
        view.resize(WIDTH, min(height, 900))
        view.zoom_fit()
        target = ROOT / "doc" / "plots" / f"layout_{path.stem}.png"
        view.save_image(str(target), WIDTH, min(height, 900))
        print(f"wrote {target}")


main()
