# Layout picture for the documentation
# Run as: klayout -zz -r layout/png.py -rd gds=IN.gds -rd png=OUT.png [-rd size=PIXELS] [-rd lyp=LAYERS.lyp]
import pya

width = int(globals().get("size", 1000))
view = pya.LayoutView()
view.load_layout(gds, True)
if globals().get("lyp"):
    view.load_layer_props(lyp)
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox()
height = max(1, round(width * box.height() / box.width()))
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
