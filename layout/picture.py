# vco_core layout picture: wells, diffusion, poly, the rsil marker and the five metals, seen from above

import os
import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parent.parent
gds = root / "build" / "layout" / "vco_core.gds"
png = root / "build" / "layout" / "vco_core.png"
layers = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (24, 0)}

if not gds.is_file():
    sys.exit(f"picture.py: {gds} not found, run make layout first")

# open the layout with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(gds), True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# keep the drawn layers only
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in layers

# write it 1400 pixels wide, with the layout's own aspect ratio
box = view.active_cellview().cell.dbbox()
view.zoom_fit()
view.save_image(str(png), 1400, round(1400 * box.height() / box.width()) + 40)
print(f"wrote {png} ({png.stat().st_size // 1024} kB)")
