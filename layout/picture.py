"""Renders a GDS to a PNG for the documentation: klayout -zz -r layout/picture.py -rd gds=... -rd png=..."""

import os

import klayout.db as db
import klayout.lay as lay

# gds and png come from klayout's -rd options
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)  # noqa: F821
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 600)  # noqa: F821
