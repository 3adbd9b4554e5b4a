# PNG of a GDS: klayout -zz -rd gds=FILE -rd png=FILE -r layout/picture.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1400, 1000)
