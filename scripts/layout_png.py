# Render a GDS to a PNG with the kit's layer colours: klayout -zz -r scripts/layout_png.py -rd gds=IN -rd png=OUT
import os

import pya

WIDTH = 900


def render(gds, png, layer_properties):
    if not os.path.isfile(gds):
        raise RuntimeError(f"layout_png: no layout {gds}")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    tops = view.cellview(0).layout().top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"layout_png: {gds} must hold exactly one top cell")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RuntimeError(f"layout_png: {gds} is empty")

    if layer_properties:
        view.load_layer_props(layer_properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    print(f"layout_png: {top.name} {box.width():.1f} x {box.height():.1f} um -> {png}")


try:
    gds
    png
except NameError:
    raise RuntimeError("layout_png: give -rd gds=IN -rd png=OUT")
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
render(gds, png, properties if os.path.isfile(properties) else None)
