# Layout plot (klayout -zz -r layout/plot_layout.py -rd gds=... -rd png=... [-rd width=W -rd height=H])
# Generated files: doc/plots/pump_layout.png is written by `make layout-plot`,
# doc/plots/cdac_layout.png by `make cdac-layout-plot`.
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
tech = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(tech):
    view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
size = (int(globals().get("width", 900)), int(globals().get("height", 800)))
view.save_image(png, *size)
