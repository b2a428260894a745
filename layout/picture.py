# PNG of a GDS for the documents: klayout -zz -r layout/picture.py -rd gds=IN -rd png=OUT -rd lyp=LAYERS
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
