import os

import pya

GDS = "build/gds/gatlog_core.gds"
PNG = "doc/gatlog_core_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1000, 700)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
