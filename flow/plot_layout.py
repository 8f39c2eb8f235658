#!/usr/bin/env python3
"""Draws docs/plots/logic_layout.png: the routed logic (clkgen) from bench flow's GDS.

KLayout in batch (its Python module, run with $PYTHON_EXE), the platform's layer colours
(sg13g2.lyp of $FLOW_HOME's ihp-sg13g2), every level of the hierarchy drawn, Metal1 to
Metal5 and TopMetal1 only: a picture of the placement and the routing, not a check of them.

    $PYTHON_EXE flow/plot_layout.py RUN/results/ihp-sg13g2/clkgen/base/6_final.gds \
        [docs/plots/logic_layout.png] [--size 900]

RUN is bench flow's run folder (benches/flow.py: $SIGNOFF_DIR, or build/runs/flow).
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SHOWN = {f"{m}.drawing" for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds", help="the routed GDS (6_final.gds of bench flow's run)")
    ap.add_argument("png", nargs="?", default=str(ROOT / "docs" / "plots" / "logic_layout.png"))
    ap.add_argument("--size", type=int, default=700, help="width and height in pixels")
    a = ap.parse_args()
    lyp = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    if not Path(a.gds).is_file() or not lyp.is_file():
        print(f"plot_layout: missing {a.gds if not Path(a.gds).is_file() else lyp}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(a.gds, True)
    view.load_layer_props(str(lyp))
    view.add_missing_layers()
    view.max_hier()
    # the routing and the cells' Metal1 only: wells, diffusion and poly fill every row
    # alike and make the picture (and the PNG) heavy
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = node.name in SHOWN
        it.next()
    layout = view.cellview(idx).layout()
    top = layout.top_cell()
    view.zoom_box(top.dbbox().enlarged(5.0, 5.0))
    # line width 0 (default), no oversampling, in colour: a PNG of a few hundred kB
    view.save_image_with_options(a.png, a.size, a.size, 0, 1, 0.0, db.DBox(), False)
    size_kb = Path(a.png).stat().st_size / 1024
    print(f"{a.png}: {top.name}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, "
          f"{size_kb:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
