# SELDRO core layout picture

from pathlib import Path
import os

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "seldro_core.gds"
PNG = ROOT / "doc" / "seldro_core_layout.png"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LAYER_PROPERTIES = PDK / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

if not GDS.exists():
    raise SystemExit(f"{GDS} is missing: run layout/seldro_core.py first")

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYER_PROPERTIES))

# show wells, devices and wiring; implants, markers and most cuts only clutter a small picture
keep = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (69, 44), (71, 20)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in keep
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

PNG.parent.mkdir(parents=True, exist_ok=True)
box = view.active_cellview().cell.dbbox()
view.save_image(str(PNG), 900, int(900 * box.height() / box.width()))
print(f"plot: wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")
