# Picture of a drawn cell for the datasheet; runs in KLayout: klayout -zz -r scripts/plot_layout.py -rd gds=IN -rd png=OUT
import pya

WIDTH = 1200
LAYERS = [("NWell", 31, "#d8e8d0", 0), ("Activ", 1, "#3a9a3a", 0), ("GatPoly", 5, "#c03030", 0),
          ("PolyRes", 128, "#e08030", 0), ("Metal1", 8, "#4060d0", 1), ("Metal2", 10, "#b040b0", 1),
          ("Metal3", 30, "#30a0a0", 1), ("Metal4", 50, "#a08020", 1), ("Metal5", 67, "#808080", 1),
          ("MIM", 36, "#202020", 2), ("TopMetal1", 126, "#e0c040", 1)]

for name in ("gds", "png"):
    if name not in globals():
        raise SystemExit(f"plot_layout: -rd {name}=PATH is missing")

view = pya.LayoutView()
view.load_layout(gds, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for title, number, colour, pattern in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{number}/0@1"
    properties.name = title
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-3)))
view.save_image(png, WIDTH, height)
