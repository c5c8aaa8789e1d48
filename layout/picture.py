# Layout picture for the documents: klayout -b -r layout/picture.py -rd gds=IN.gds -rd png=OUT.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 720, 1000)
