"""Draw amp_ota and amp_feedback from the kit's PCells into build/gds/."""

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT_DIR = os.path.join(ROOT, "build", "gds")

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)

RAIL_WIDTH = 0.4
RAIL_PITCH = 1.0
TRACK_WIDTH = 0.6
TRACK_PITCH = 1.4
ROW_GAP = 3.0


def um(value):
    return int(round(value * 1000))


class Drawing:
    """One top cell: rows of devices stacked downwards, net tracks on Metal3 at the left."""

    def __init__(self, name, nets, ports):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.nets = nets
        self.ports = ports
        self.track_x = {net: -8.0 - TRACK_PITCH * index for index, net in enumerate(nets)}
        self.track_span = {}
        self.y = 0.0
        self.vias = {}

    # shapes
    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def place(self, cell, x, y, rotation=0):
        trans = db.Trans(rotation, False, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def pcell(self, name, params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        key = (bottom, top, columns, rows)
        if key not in self.vias:
            self.vias[key] = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                                      "vn_columns": columns, "vn_rows": rows})
        self.place(self.vias[key], x, y)

    def shapes_of(self, cell, layer):
        index = self.layout.layer(*layer)
        boxes = [shape.bbox() for shape in cell.shapes(index).each()]
        return [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in boxes]

    # wiring
    def rail(self, net, y, x_right):
        """Metal2 rail from a device to the net's track, joined there by a via."""
        x_left = min(self.track_x.values()) - 0.6
        self.box(METAL2, x_left, y - RAIL_WIDTH / 2, x_right, y + RAIL_WIDTH / 2)
        self.via("Metal2", "Metal3", self.track_x[net], y)
        low, high = self.track_span.get(net, (y, y))
        self.track_span[net] = (min(low, y), max(high, y))

    def finish(self):
        for net, (low, high) in self.track_span.items():
            x = self.track_x[net]
            self.box(METAL3, x - TRACK_WIDTH / 2, low - 0.5, x + TRACK_WIDTH / 2, high + 0.5)
        for net in self.ports:
            x = self.track_x[net]
            low, high = self.track_span[net]
            self.box(METAL3_PIN, x - TRACK_WIDTH / 2, high - 0.5, x + TRACK_WIDTH / 2, high + 0.5)
            index = self.layout.layer(*METAL3_TEXT)
            self.top.shapes(index).insert(db.Text(net, db.Trans(um(x), um(high))))

    def write(self, path):
        self.layout.write(path)

    # devices
    def mos_row(self, kind, units, bulk, well=False, tap_every=4):
        """A row of MOS units side by side.

        Each unit is (w, l, ng, source, gate, drain). Source and drain strips run down to
        Metal2 rails below the row, gates are strapped in poly above and run up to rails.
        Bulk taps sit between the units, close enough for the latch-up rules.
        """
        cells = [self.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}) for w, l, ng, *_ in units]
        finger = max(w / ng for w, _, ng, *_ in units)
        lower_nets = []
        for unit in units:
            for net in (unit[3], unit[5]):
                if net not in lower_nets:
                    lower_nets.append(net)
        if bulk not in lower_nets:
            lower_nets.append(bulk)
        upper_nets = []
        for unit in units:
            if unit[4] not in upper_nets:
                upper_nets.append(unit[4])

        # rails below and above
        device_y = self.y - (finger + 1.3 + RAIL_PITCH * len(upper_nets))
        lower_y = {net: device_y - 0.8 - RAIL_PITCH * i for i, net in enumerate(lower_nets)}
        upper_y = {net: device_y + finger + 1.3 + RAIL_PITCH * i for i, net in enumerate(upper_nets)}

        tap_name = "ntap1" if kind == "pmos" else "ptap1"
        tap = self.pcell(tap_name, {"w": "1u", "l": "1u"})
        tap_y = device_y + finger / 2 - 0.5

        def place_tap(x_left):
            self.place(tap, x_left, tap_y)
            centre = x_left + 0.5
            self.box(METAL1, centre - 0.3, lower_y[bulk] - 0.2, centre + 0.3, tap_y + 0.5)
            self.via("Metal1", "Metal2", centre, lower_y[bulk])

        x = 0.0
        place_tap(x)
        x += 2.4
        x_right = 0.0
        for count, (cell, unit) in enumerate(zip(cells, units)):
            source, gate, drain = unit[3:]
            strips = sorted({(round(s[0], 3), round(s[2], 3)) for s in self.shapes_of(cell, METAL1)
                             if s[1] >= -0.01 and s[3] <= finger + 0.01})
            gates = sorted({(round(g[0], 3), round(g[2], 3)) for g in self.shapes_of(cell, GATPOLY)})
            left = cell.bbox().left / 1000
            origin = x - left
            self.place(cell, origin, device_y)

            # source and drain strips down to their rails
            for index, (s0, s1) in enumerate(strips):
                net = source if index % 2 == 0 else drain
                xs0, xs1 = origin + s0, origin + s1
                rail_y = lower_y[net]
                self.box(METAL1, xs0, rail_y - 0.2, xs1, device_y + 0.1)
                self.via("Metal1", "Metal2", (xs0 + xs1) / 2, rail_y)

            # gate strap
            g0, g1 = origin + gates[0][0], origin + gates[-1][1]
            top = device_y + finger
            self.box(GATPOLY, g0 - 0.1, top + 0.1, g1 + 0.1, top + 0.62)
            for gx0, gx1 in gates:
                centre = origin + (gx0 + gx1) / 2
                self.box(CONT, centre - 0.08, top + 0.3, centre + 0.08, top + 0.46)
            c0 = origin + (gates[0][0] + gates[0][1]) / 2 - 0.13
            c1 = origin + (gates[-1][0] + gates[-1][1]) / 2 + 0.13
            self.box(METAL1, c0, top + 0.25, c1, top + 0.51)
            middle = (c0 + c1) / 2
            self.box(METAL1, middle - 0.15, top + 0.25, middle + 0.15, upper_y[gate] + 0.2)
            self.via("Metal1", "Metal2", middle, upper_y[gate])

            x_right = origin + cell.bbox().right / 1000
            x = x_right + 1.0
            if (count + 1) % tap_every == 0 or count == len(units) - 1:
                x = x_right + 0.7
                place_tap(x)
                x_right = x + 1.0
                x = x_right + 0.7

        for net, y in lower_y.items():
            self.rail(net, y, x_right)
        for net, y in upper_y.items():
            self.rail(net, y, x_right)

        if well:
            self.box(NWELL, -0.6, device_y - 0.6, x_right + 0.6, device_y + finger + 0.6)

        bottom = min(lower_y.values()) - 0.5
        self.y = bottom - ROW_GAP
        return device_y

    def resistor(self, w, l, top_net, bottom_net):
        cell = self.pcell("rppd", {"w": f"{w}u", "l": f"{l}u"})
        pins = sorted(self.shapes_of(cell, METAL1), key=lambda s: s[1])
        low_pin, high_pin = pins[0], pins[-1]
        origin_y = self.y - high_pin[3]
        self.place(cell, 0.0, origin_y)
        for pin, net in ((high_pin, top_net), (low_pin, bottom_net)):
            centre_x = (pin[0] + pin[2]) / 2
            centre_y = origin_y + (pin[1] + pin[3]) / 2
            self.via("Metal1", "Metal2", centre_x, centre_y)
            self.rail(net, centre_y, centre_x)
        self.y = origin_y + low_pin[1] - ROW_GAP

    def capacitor(self, w, l, top_net, bottom_net):
        cell = self.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"})
        origin_y = self.y - l - 1.0
        origin_x = 4.0
        self.place(cell, origin_x, origin_y)
        # bottom plate: Metal5 out to the left, down to a Metal2 rail
        bottom_y = origin_y + l / 2
        self.box(METAL5, origin_x - 3.5, bottom_y - 1.0, origin_x, bottom_y + 1.0)
        self.via("Metal2", "Metal5", origin_x - 2.5, bottom_y, 2, 2)
        self.rail(bottom_net, bottom_y, origin_x - 2.5)
        # top plate: TopMetal1 out to the right, down to a Metal2 rail along the bottom
        top_y = origin_y - 2.0
        x_plate = origin_x + w
        self.box(TOPMETAL1, x_plate - 2.0, top_y - 1.2, x_plate + 4.0, origin_y + 2.0)
        self.via("Metal2", "TopMetal1", x_plate + 2.5, top_y, 2, 2)
        self.rail(top_net, top_y, x_plate + 2.5)
        self.y = top_y - 1.0 - ROW_GAP

    def substrate_tap(self, net):
        tap = self.pcell("ptap1", {"w": "1u", "l": "1u"})
        self.place(tap, -4.0, self.y - 1.0)
        self.via("Metal1", "Metal2", -3.5, self.y - 0.5)
        self.rail(net, self.y - 0.5, -3.5)
        self.y -= 1.0 + ROW_GAP


def interleave(pattern, units):
    return [units[letter] for letter in pattern]


def draw_ota():
    nets = ["INP", "INN", "OUT", "IB", "VDD", "VSS", "tail", "n1", "n2", "pg", "outh", "nz"]
    ports = ["INP", "INN", "OUT", "IB", "VDD", "VSS"]
    drawing = Drawing("amp_ota", nets, ports)

    # bias, tail, replica and second-stage PMOS in one VDD well
    drawing.mos_row("pmos", [(8, 0.5, 1, "VDD", "IB", "IB")], "VDD", well=True)
    drawing.mos_row("pmos", [(288, 0.5, 36, "VDD", "IB", "tail")], "VDD", well=True)
    drawing.mos_row("pmos", [(32, 1, 2, "VDD", "pg", "pg")], "VDD", well=True)
    drawing.mos_row("pmos", [(192, 1, 12, "VDD", "pg", "outh")], "VDD", well=True)
    drawing.y -= 3.0

    # input pair, ABBA in its own well on the tail, dummies at both ends
    pair = {
        "A": (30, 1.5, 3, "tail", "INN", "n1"),
        "B": (30, 1.5, 3, "tail", "INP", "n2"),
        "D": (30, 1.5, 3, "tail", "tail", "tail"),
    }
    drawing.mos_row("pmos", interleave("D" + "ABBA" * 5 + "D", pair), "tail", well=True, tap_every=4)
    drawing.y -= 3.0

    # mirror loads, ABBA with dummies
    loads = {
        "A": (13, 4.2, 1, "VSS", "n1", "n1"),
        "B": (13, 4.2, 1, "VSS", "n1", "n2"),
        "D": (13, 4.2, 1, "VSS", "VSS", "VSS"),
    }
    drawing.mos_row("nmos", interleave("D" + "ABBA" * 6 + "D", loads), "VSS", tap_every=4)

    drawing.mos_row("nmos", [(16, 1, 2, "VSS", "n1", "pg")], "VSS")
    drawing.mos_row("nmos", [(96, 1, 12, "VSS", "n2", "outh")], "VSS")
    drawing.mos_row("nmos", [(60, 0.13, 12, "OUT", "outh", "VDD")], "VSS")

    drawing.resistor(12, 15, "OUT", "VSS")
    drawing.resistor(2, 12, "n2", "nz")
    drawing.capacitor(30, 30, "nz", "OUT")
    drawing.finish()
    return drawing


def draw_feedback():
    nets = ["OUT", "INN", "VCM", "VSS"]
    drawing = Drawing("amp_feedback", nets, nets)
    drawing.substrate_tap("VSS")
    drawing.resistor(2, 38.4, "OUT", "INN")
    drawing.resistor(2, 38.4, "INN", "VCM")
    drawing.capacitor(26, 26, "INN", "OUT")
    drawing.finish()
    return drawing


def main():
    os.makedirs(OUT_DIR, exist_ok=True)
    draw_ota().write(os.path.join(OUT_DIR, "amp_ota.gds"))
    draw_feedback().write(os.path.join(OUT_DIR, "amp_feedback.gds"))


if __name__ == "__main__":
    main()
