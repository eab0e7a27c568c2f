# Layout picture for the docs

import os

import pya

# read the layout with the kit's layer colours
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
for name, path in (("gds", gds), ("layer properties", layers)):
    if not os.path.isfile(path):
        raise SystemExit(f"picture: {name} file {path} is missing")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# size the image to the cell, 800 pixels along its longer side
box = view.active_cellview().cell.dbbox()
scale = 800.0 / max(box.width(), box.height())
width, height = (max(160, round(side * scale * 1.05)) for side in (box.width(), box.height()))
print(f"picture: {gds} -> {png}, {width} x {height} pixels")
view.save_image(png, width, height)
