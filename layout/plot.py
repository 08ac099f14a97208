import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if properties.is_file():
    view.load_layer_props(str(properties))
view.max_hier()

# room for the port labels above the top edge
box = view.active_cellview().cell.dbbox()
box = db.DBox(box.left - 1, box.bottom - 1, box.right + 1, box.top + 3)
height = max(1, round(width * box.height() / box.width()))
Path(png).parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
