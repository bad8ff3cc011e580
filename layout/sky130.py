# ----------------------------------------------------------------------------
# sky130.py  kit layers and image output for the drawing scripts
# ----------------------------------------------------------------------------

import sys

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


# ----------------------------------------------------------------------------
# Shared drawing helpers: boxes, contacts, vias, ports
# ----------------------------------------------------------------------------

CONTACT = 0.17          # licon1 and mcon


def contact_row(x1, x2, pitch=0.36):
    """Centres of 0.17 um contacts spread over x1..x2."""
    count = int((x2 - x1 - CONTACT) / pitch) + 1
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    return [round(start + index * pitch, 3) for index in range(count)]


class Drawing:
    """One top cell drawn as boxes in um on the kit's layers."""

    def __init__(self, name):
        self.layout, self.top = new_layout(name)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(layer(self.layout, name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, side):
        self.box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    # vias with their landing pads, centred on (x, y)
    def mcon(self, x, y):
        self.square("mcon", x, y, CONTACT)
        self.square("met1", x, y, 0.29)

    def via1(self, x, y):
        self.square("via", x, y, 0.15)
        self.square("met1", x, y, 0.33)
        self.square("met2", x, y, 0.33)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.37)
        self.square("met3", x, y, 0.4)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.4)
        self.square("met4", x, y, 0.4)

    def port(self, name, metal, x1, y1, x2, y2):
        """A port: metal, pin shape and label over the same box."""
        self.box(metal, x1, y1, x2, y2)
        self.label(metal, name, (x1 + x2) / 2, (y1 + y2) / 2,
                   box=(x1, y1, x2, y2))

    def label(self, metal, text, x, y, half=0.07, box=None):
        """Pin shape and label on metal drawn elsewhere."""
        if box is None:
            box = (x - half, y - half, x + half, y + half)
        x1, y1, x2, y2 = box
        self.top.shapes(self.layout.layer(*PINS[metal])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(
            db.DText(text, db.DTrans(db.DVector(x, y))))

    def tie_strip(self, x1, y1, x2, y2, implant):
        """Tap diffusion with licons and li1 along its long side."""
        self.box("tap", x1, y1, x2, y2)
        self.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.box("li1", x1, y1, x2, y2)
        if x2 - x1 > y2 - y1:
            for x in contact_row(x1 + 0.06, x2 - 0.06, 0.5):
                self.square("licon1", x, (y1 + y2) / 2, CONTACT)
        else:
            for y in contact_row(y1 + 0.06, y2 - 0.06, 0.5):
                self.square("licon1", (x1 + x2) / 2, y, CONTACT)

    def mos(self, kind, width, x0, y0, length=0.15):
        """One device, gate horizontal, source row below and drain row above,
        gate head right of the diffusion; returns the points its nets are
        reached at (gate centre, source and drain contact xs and row y)."""
        diff_h = 0.29 + length + 0.29
        self.box("diff", x0, y0, x0 + width, y0 + diff_h)
        implant = "nsdm" if kind == "n" else "psdm"
        self.box(implant, x0 - 0.125, y0 - 0.135, x0 + width + 0.125, y0 + diff_h + 0.125)

        gate_y = y0 + 0.29
        head_x = x0 + width + 0.35
        self.box("poly", x0 - 0.13, gate_y, head_x + 0.33, gate_y + length)
        head_y = gate_y + length / 2 - 0.165
        self.box("poly", head_x, head_y, head_x + 0.33, head_y + 0.33)
        gate_cx = head_x + 0.165
        gate_cy = head_y + 0.165
        self.square("licon1", gate_cx, gate_cy, CONTACT)
        self.box("npc", head_x - 0.02, head_y - 0.02, head_x + 0.35, head_y + 0.35)
        self.box("li1", head_x, head_y, head_x + 0.33, head_y + 0.33)
        self.square("mcon", gate_cx, gate_cy, CONTACT)
        self.box("met1", gate_cx - 0.15, head_y - 0.02, gate_cx + 0.15, head_y + 0.35)

        xs = contact_row(x0 + 0.04, x0 + width - 0.04)
        rows = {"source": y0 + 0.145, "drain": y0 + diff_h - 0.145}
        for y in rows.values():
            for x in xs:
                self.square("licon1", x, y, CONTACT)
            self.box("li1", xs[0] - 0.165, y - 0.085, xs[-1] + 0.165, y + 0.085)
        for x in xs:
            self.square("mcon", x, rows["drain"], CONTACT)
        self.box("met1", xs[0] - 0.145, rows["drain"] - 0.115, xs[-1] + 0.145, rows["drain"] + 0.115)
        return {"gate": (gate_cx, gate_cy), "source": (xs, rows["source"]),
                "drain": (xs, rows["drain"])}

    def write(self, gds, png=None):
        self.layout.write(str(gds))
        if png:
            save_png(gds, png)

    # ------------------------------------------------------------------------
    # Finger rows, via stacks, resistor units and MIM capacitors
    # ------------------------------------------------------------------------

    def stack(self, x, y, top):
        """Vias from met1 up to metal `top` (met2, met3 or met4) at (x, y)."""
        self.via1(x, y)
        if top in ("met3", "met4"):
            self.via2(x, y)
        if top == "met4":
            self.via3(x, y)

    def finger_row(self, kind, x0, y0, width, length, columns, gates, rail, lvt=False):
        """Vertical gates on one diffusion strip, with a tap rail below.

        columns holds the net of each diffusion column (len(gates) + 1 of
        them), None for an uncontacted column inside a series stack. Columns
        on the rail's net are strapped down to it on met1. Gates are
        contacted above the strip, and each run of gates on one net shares a
        met1 line; a gate on the rail's net (a dummy) is strapped down to the
        rail over its own channel. Returns the column and gate centres and
        the y of the gate line.
        """
        pitch = length + 0.29
        x1 = x0 + len(gates) * pitch + 0.29
        top = y0 + width
        self.box("diff", x0, y0, x1, top)
        self.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, top + 0.125)
        if lvt:
            self.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, top + 0.18)

        # tap rail under the strip
        rail_y = (y0 - 1.0, y0 - 0.5)
        self.tie_strip(x0, rail_y[0], x1, rail_y[1], "psdm" if kind == "n" else "nsdm")
        self.box("met1", x0, rail_y[0] - 0.05, x1, rail_y[1] + 0.05)
        for x in contact_row(x0 + 0.1, x1 - 0.1, 0.5):
            self.square("mcon", x, (rail_y[0] + rail_y[1]) / 2, CONTACT)
        if kind == "p":
            self.box("nwell", x0 - 0.4, rail_y[0] - 0.3, x1 + 0.4, top + 0.4)

        # diffusion columns
        ys = contact_row(y0 + 0.06, top - 0.06)
        low, high = min(y0, ys[0] - 0.165), max(top, ys[-1] + 0.165)
        column_xs = []
        for index, net in enumerate(columns):
            x = x0 + 0.145 + index * pitch
            column_xs.append((x, net))
            if net is None:
                continue
            for y in ys:
                self.square("licon1", x, y, CONTACT)
                self.square("mcon", x, y, CONTACT)
            self.box("li1", x - 0.085, low, x + 0.085, high)
            self.box("met1", x - 0.115, rail_y[1] if net == rail else low, x + 0.115, high)

        # gates, contacted above the strip
        gate_y = top + 0.35
        pad = max(length, 0.33)
        gate_xs = []
        for index, net in enumerate(gates):
            centre = x0 + 0.29 + index * pitch + length / 2
            gate_xs.append((centre, net))
            self.box("poly", centre - length / 2, y0 - 0.13, centre + length / 2, top + 0.1)
            self.box("poly", centre - pad / 2, top + 0.1, centre + pad / 2, gate_y + 0.165)
            for x in contact_row(centre - pad / 2 + 0.05, centre + pad / 2 - 0.05):
                self.square("licon1", x, gate_y, CONTACT)
                self.square("mcon", x, gate_y, CONTACT)
            self.box("li1", centre - pad / 2, gate_y - 0.165, centre + pad / 2, gate_y + 0.165)
            if net == rail:
                self.box("met1", centre - pad / 2, gate_y - 0.145, centre + pad / 2, gate_y + 0.145)
                self.box("met1", centre - 0.15, rail_y[1], centre + 0.15, gate_y)
        self.box("npc", x0 + 0.1, gate_y - 0.185, x1 - 0.1, gate_y + 0.185)
        start = 0
        while start < len(gates):
            end = start
            while end + 1 < len(gates) and gates[end + 1] == gates[start]:
                end += 1
            if gates[start] != rail:
                self.box("met1", gate_xs[start][0] - pad / 2, gate_y - 0.145,
                         gate_xs[end][0] + pad / 2, gate_y + 0.145)
            start = end + 1
        return {"columns": column_xs, "gates": gate_xs, "gate_y": gate_y,
                "rail": rail_y, "x1": x1, "top": top}

    def track(self, row, net, y, extra=()):
        """A met2 track at y over a row, with vias on every column of net."""
        xs = [x for x, column_net in row["columns"] if column_net == net] + list(extra)
        for x, column_net in row["columns"]:
            if column_net == net:
                self.via1(x, y)
        self.box("met2", min(xs) - 0.165, y - 0.15, max(xs) + 0.165, y + 0.15)
        return min(xs), max(xs)

    def res_unit(self, x, y, width, length, head=2.08):
        """res_high_po of one width, body from y + head, heads on met1."""
        span = length + 2 * head
        self.box("poly", x, y, x + width, y + span)
        self.box("poly_res", x, y + head, x + width, y + span - head)
        slots = max(1, int((width + 0.05) / 0.4))
        first = x + (width - (slots - 1) * 0.41 - 0.19) / 2
        for y1, y2 in ((y, y + head + 0.08), (y + span - head - 0.08, y + span)):
            self.box("li1", x, y1, x + width, y2)
            self.box("met1", x + 0.03, y1 + 0.03, x + width - 0.03, y2 - 0.03)
        for slot in range(slots):
            slot_x = first + 0.41 * slot
            self.box("licon1", slot_x, y + 0.08, slot_x + 0.19, y + head)
            self.box("licon1", slot_x, y + span - head, slot_x + 0.19, y + span - 0.08)
        for row in range(6):
            for column_x in contact_row(x + 0.06, x + width - 0.06, 0.52):
                self.square("mcon", column_x, y + 0.18 + 0.36 * row, CONTACT)
                self.square("mcon", column_x, y + span - 0.18 - 0.36 * row, CONTACT)
        return span

    def res_implants(self, x1, y1, x2, y2):
        """rpm, psdm and npc over a block of res_high_po units."""
        self.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        self.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
        self.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)

    def mim(self, x, y, side, pitch=0.8):
        """cap_mim_m3_1, side x side, bottom plate met3 0.5 um past capm,
        top plate met4 joined by a via3 array."""
        self.box("met3", x - 0.5, y - 0.5, x + side + 0.5, y + side + 0.5)
        self.box("capm", x, y, x + side, y + side)
        self.box("met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
        for via_x in contact_row(x + 0.5, x + side - 0.5, pitch):
            for via_y in contact_row(y + 0.5, y + side - 0.5, pitch):
                self.square("via3", via_x, via_y, 0.2)


def main(argv, build, cell, script):
    """Command line of a drawing script: OUT.gds [--png PATH]."""
    if not argv or argv[0].startswith("-"):
        print(f"usage: {script} OUT.gds [--png PATH]", file=sys.stderr)
        return 2
    build()
    cell.write(argv[0], argv[argv.index("--png") + 1] if "--png" in argv else None)
    return 0
