# ----------------------------------------------------------------------------
# sky130.py  kit layers and image output for the drawing scripts
# ----------------------------------------------------------------------------

import klayout.db as db

# drawing layers, GDS layer and datatype
LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "psdm":     (94, 20),
    "nsdm":     (93, 44),
    "lvtn":     (125, 44),
    "hvtp":     (78, 44),
    "poly":     (66, 20),
    "poly_res": (66, 13),
    "rpm":      (86, 20),
    "npc":      (95, 20),
    "licon1":   (66, 44),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "capm":     (89, 44),
}

# text layers for port labels, and pin layers
LABELS = {
    "li1":  (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
PINS = {
    "li1":  (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

DBU = 0.001


def new_layout(name):
    layout = db.Layout()
    layout.dbu = DBU
    return layout, layout.create_cell(name)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def save_png(gds, png, width=800, height=600):
    """Render a GDS file to a PNG with KLayout's default layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
