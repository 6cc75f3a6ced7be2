# Generator of the drawn cells' pictures in doc/ (doc/restria_ring.png and the rest): klayout -zz -r layout/plot.py (make layout)
import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for cell in ("restria_ring", "restria_gm", "restria_feed", "restria_buffer", "restria_input", "restria_dac",
             "restria_prescaler"):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(f"build/gds/{cell}.gds", True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/{cell}.png", 640, 640)
    print(f"doc/{cell}.png")
