# Layout picture for the documents
#
# Run inside KLayout, which gives the variables gds, png and lyp:
#   klayout -zz -r scripts/layout_png.py -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png -rd lyp=...
# The picture is a generated file. It is committed under doc/ and redrawn by make layout_png.

import pya

WIDTH = 900
HEIGHT = 700

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# Write a small PNG
print(f"layout_png: {gds} to {png}, {WIDTH} x {HEIGHT}")
view.save_image(png, WIDTH, HEIGHT)
