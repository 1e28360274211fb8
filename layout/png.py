#!/usr/bin/env python3
"""Picture of a drawn cell: its GDS in KLayout's kit colours (sg13g2.lyp), as a PNG.

    $PYTHON_EXE layout/png.py build/layout/pfd.gds doc/pfd_layout.png [--commit HASH]

Run under $PYTHON_EXE, which has the klayout module. The picture names the GDS's cell,
its size and the commit of the tree that drew it; make layout-png writes doc/pfd_layout.png.
"""
import argparse
import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("png: the klayout module is missing: run this under $PYTHON_EXE")

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LYP = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--commit", default="")
    ap.add_argument("--width", type=int, default=900)
    args = ap.parse_args(argv)
    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"png: {gds} is missing: run make layout-draw")
    if not LYP.is_file():
        sys.exit(f"png: the kit's layer colours {LYP} are missing")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"png: {gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        sys.exit(f"png: {gds}'s top cell is empty")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(200, int(args.width * box.height() / box.width()))
    out = Path(args.png)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), args.width, height)
    what = f"{tops[0].name}: {box.width():.2f} x {box.height():.2f} um"
    if args.commit:
        what += f", drawn by the tree of commit {args.commit}"
    print(f"png: {out} ({what})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
