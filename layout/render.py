# Generates doc/layout.png from build/gds/bandpass.gds with KLayout

import os
import pya

# Run as klayout -zz -r layout/render.py -rd gds=... -rd png=... from the project root
view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
layers = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if os.path.isfile(layers):
    view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
print(f"render: wrote {png}")
