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

# save a small image
print(f"picture: {gds} -> {png}")
view.save_image(png, 640, 480)
