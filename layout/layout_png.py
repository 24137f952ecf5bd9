"""Writes a PNG of a drawn block from its GDS, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE = 800  # pixels along the longer side


def main(gds, png):
    source = Path(gds)
    if not source.is_file():
        sys.exit(f"layout_png: no GDS at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(source))
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = SIZE / max(box.width(), box.height())
    view.save_image(png, max(100, round(box.width() * scale)), max(100, round(box.height() * scale)))
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py IN.gds OUT.png")
    main(*sys.argv[1:])
