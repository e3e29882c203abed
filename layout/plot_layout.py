"""Quadrature core layout plot"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/layout/cherm_core.gds")
PNG = Path("doc/cherm_core_layout.png")
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# show wells, active, poly and the four metals that the script draws
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0)}


def main():
    if not GDS.is_file():
        sys.exit(f"plot_layout: {GDS} is missing, run make layout first")
    print(f"plot_layout: reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 1400, 800)
    print(f"plot_layout: wrote {PNG} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
