# Feedback network layout picture

import os

import pya

GDS = "build/layout/fulrest_fbnet.gds"
LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
OUTPUT = "doc/fulrest_fbnet_layout.png"
SIZE = 900

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Write the picture, which is generated and committed for the documents
view.save_image(OUTPUT, SIZE, SIZE)
print(f"fulrest_fbnet: picture of {GDS} written to {OUTPUT}, {os.path.getsize(OUTPUT) // 1024} kB")
