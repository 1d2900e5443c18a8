# ==============================================================================
# plot.py    PNG of the conveyor layout for the datasheet
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

# ==============================================================================
# Arguments
# ==============================================================================

if len(sys.argv) != 3:
    sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
source, image = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"plot.py: no layout at {source}")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"plot.py: no layer properties at {properties}")

# ==============================================================================
# Drawing
# ==============================================================================

# Only the layers that show the floor plan are drawn; fill patterns off
# keep the image small.
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
layout = view.cellview(index).layout()
tops = [cell.name for cell in layout.top_cells()]
if tops != ["conveyor"]:
    sys.exit(f"plot.py: expected the one top cell conveyor, found {tops}")
view.load_layer_props(properties)

cursor = view.begin_layers()
while not cursor.at_end():
    node = cursor.current()
    shown = (node.source_layer, node.source_datatype) in SHOWN
    node.visible = shown
    node.dither_pattern = 1 if node.source_layer not in (1, 5, 31, 36) else node.dither_pattern
    view.set_layer_properties(cursor, node)
    cursor.next()

view.max_hier()
view.zoom_fit()
width = 900
box = layout.top_cell().dbbox()
height = int(width * box.height() / box.width())
view.save_image(image, width, height)
if not os.path.isfile(image) or os.path.getsize(image) == 0:
    sys.exit(f"plot.py: no image written to {image}")
print(f"plot.py: {image}, {width} x {height}, {box.width():.1f} x {box.height():.1f} um")
