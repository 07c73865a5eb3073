# Layout picture of a drawn cell, for the datasheet; run by make datasheet:
#   klayout -zz -rd gds=build/layout/doublet.gds -rd png=doc/plots/doublet_layout.png -rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp -r doc/gen/layout_png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 570)
print("wrote " + png)
