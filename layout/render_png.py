# ===========================================================================
# render_png.py  picture of a layout for the documents
# ===========================================================================

# Run under klayout -zz with -rd gds=..., lyp=... and png=...

import pya

WIDTH  = 1200
HEIGHT = 700

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)  # noqa: F821  set by -rd
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)  # noqa: F821
print(f"wrote {png}")  # noqa: F821
