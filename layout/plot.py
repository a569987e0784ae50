# Integrator layout picture
#
# Run with: klayout -zz -r layout/plot.py -rd gds=build/layout/integrator.gds -rd out=doc/integrator_layout.png

import os

import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the drawn integrator with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# Write the picture
view.save_image_with_options(out, 1400, 1000, 0, 0, 0, pya.DBox(), False)
print(f"plot: wrote {out}")
