"""Writes docs/plots/dco_layout.png: the drawn DCO cell (build/layout/dco.gds, from
`make layout`) in the kit's KLayout layer colours.

    python3 layout/plot.py [build/layout/dco.gds] [docs/plots/dco_layout.png]
"""
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dco.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "docs/plots/dco_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 560, 1040)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
