import os
import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parent.parent
gds = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build" / "layout" / "osc_core.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else root / "doc" / "osc_core_layout.png"
height = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(str(gds))
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
box = view.cellview(index).cell.dbbox()
view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.01))
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(png), round(height * box.width() * 1.04 / (box.height() * 1.02)), height)
