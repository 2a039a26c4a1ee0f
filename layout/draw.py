"""Draws pzc, amp_ota and amp_feedback from the kit's PCells into a folder (python3 layout/draw.py build/gds)."""

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# kit layers by name (GDS layer numbers); purpose 0 is drawing, 2 pin, 25 text
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29, "Metal3": 30,
    "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# amplifier: rows of devices stacked downwards, net tracks on Metal3 at the left
RAIL_WIDTH = 0.4
RAIL_PITCH = 1.0
TRACK_WIDTH = 0.6
TRACK_PITCH = 1.4
ROW_GAP = 3.0


class Canvas:
    """One top cell and the primitives that both drawings use, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYERS[name], purpose)

    def box(self, name, x1, y1, x2, y2, purpose=0):
        self.top.shapes(self.layer(name, purpose)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, name, x1, y1, x2, y2, width=0.3):
        """A straight wire with square ends that cover its end points."""
        half = width / 2
        self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def cuts(self, x, y, bottom, upper, pad=0.4):
        """A stack of single cuts from one metal up to another, with a pad on every metal between."""
        low, high = METALS.index(bottom), METALS.index(upper)
        for index in range(low, high + 1):
            self.wire(METALS[index], x, y, x, y, pad)
        for index in range(low, high):
            self.wire(VIAS[index], x, y, x, y, 0.19)

    def top_via(self, x, y):
        """Metal5 to TopMetal1."""
        self.wire("Metal5", x, y, x, y, 0.7)
        self.wire("TopVia1", x, y, x, y, 0.42)
        self.wire("TopMetal1", x, y, x, y, 1.7)

    def label(self, name, metal, x, y):
        self.top.shapes(self.layer(metal, 25)).insert(db.DText(name, x, y))

    def pin(self, name, metal, x1, y1, x2, y2):
        """A labelled pin: the metal, its pin shape and a text at the centre."""
        self.box(metal, x1, y1, x2, y2)
        self.box(metal, x1, y1, x2, y2, purpose=2)
        self.label(name, metal, (x1 + x2) / 2, (y1 + y2) / 2)

    def pcell(self, name, params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def place(self, cell, x, y, rotation=0):
        """An instance of a cell, rotated by a multiple of 90 degrees about its origin."""
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 90 * rotation, False, x, y)))
        return cell

    def write(self, path):
        self.layout.write(path)


class Drawing(Canvas):
    """Rows of devices stacked downwards, net tracks on Metal3 at the left."""

    def __init__(self, name, nets, ports):
        super().__init__(name)
        self.nets = nets
        self.ports = ports
        self.track_x = {net: -8.0 - TRACK_PITCH * index for index, net in enumerate(nets)}
        self.track_span = {}
        self.y = 0.0
        self.vias = {}

    def via(self, bottom, top, x, y, columns=1, rows=1):
        key = (bottom, top, columns, rows)
        if key not in self.vias:
            self.vias[key] = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                                      "vn_columns": columns, "vn_rows": rows})
        self.place(self.vias[key], x, y)

    def shapes_of(self, cell, name):
        boxes = [shape.bbox() for shape in cell.shapes(self.layer(name)).each()]
        return [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in boxes]

    # wiring
    def rail(self, net, y, x_right):
        """Metal2 rail from a device to the net's track, joined there by a via."""
        x_left = min(self.track_x.values()) - 0.6
        self.box("Metal2", x_left, y - RAIL_WIDTH / 2, x_right, y + RAIL_WIDTH / 2)
        self.via("Metal2", "Metal3", self.track_x[net], y)
        low, high = self.track_span.get(net, (y, y))
        self.track_span[net] = (min(low, y), max(high, y))

    def finish(self):
        for net, (low, high) in self.track_span.items():
            x = self.track_x[net]
            self.box("Metal3", x - TRACK_WIDTH / 2, low - 0.5, x + TRACK_WIDTH / 2, high + 0.5)
        for net in self.ports:
            x = self.track_x[net]
            low, high = self.track_span[net]
            self.box("Metal3", x - TRACK_WIDTH / 2, high - 0.5, x + TRACK_WIDTH / 2, high + 0.5, purpose=2)
            self.label(net, "Metal3", x, high)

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
            self.box("Metal1", centre - 0.3, lower_y[bulk] - 0.2, centre + 0.3, tap_y + 0.5)
            self.via("Metal1", "Metal2", centre, lower_y[bulk])

        x = 0.0
        place_tap(x)
        x += 2.4
        x_right = 0.0
        for count, (cell, unit) in enumerate(zip(cells, units)):
            source, gate, drain = unit[3:]
            strips = sorted({(round(s[0], 3), round(s[2], 3)) for s in self.shapes_of(cell, "Metal1")
                             if s[1] >= -0.01 and s[3] <= finger + 0.01})
            gates = sorted({(round(g[0], 3), round(g[2], 3)) for g in self.shapes_of(cell, "GatPoly")})
            left = cell.bbox().left / 1000
            origin = x - left
            self.place(cell, origin, device_y)

            # source and drain strips down to their rails
            for index, (s0, s1) in enumerate(strips):
                net = source if index % 2 == 0 else drain
                xs0, xs1 = origin + s0, origin + s1
                rail_y = lower_y[net]
                self.box("Metal1", xs0, rail_y - 0.2, xs1, device_y + 0.1)
                self.via("Metal1", "Metal2", (xs0 + xs1) / 2, rail_y)

            # gate strap
            g0, g1 = origin + gates[0][0], origin + gates[-1][1]
            top = device_y + finger
            self.box("GatPoly", g0 - 0.1, top + 0.1, g1 + 0.1, top + 0.62)
            for gx0, gx1 in gates:
                centre = origin + (gx0 + gx1) / 2
                self.box("Cont", centre - 0.08, top + 0.3, centre + 0.08, top + 0.46)
            c0 = origin + (gates[0][0] + gates[0][1]) / 2 - 0.13
            c1 = origin + (gates[-1][0] + gates[-1][1]) / 2 + 0.13
            self.box("Metal1", c0, top + 0.25, c1, top + 0.51)
            middle = (c0 + c1) / 2
            self.box("Metal1", middle - 0.15, top + 0.25, middle + 0.15, upper_y[gate] + 0.2)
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
            self.box("NWell", -0.6, device_y - 0.6, x_right + 0.6, device_y + finger + 0.6)

        bottom = min(lower_y.values()) - 0.5
        self.y = bottom - ROW_GAP
        return device_y

    def resistor(self, w, l, top_net, bottom_net):
        cell = self.pcell("rppd", {"w": f"{w}u", "l": f"{l}u"})
        pins = sorted(self.shapes_of(cell, "Metal1"), key=lambda s: s[1])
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
        self.box("Metal5", origin_x - 3.5, bottom_y - 1.0, origin_x, bottom_y + 1.0)
        self.via("Metal2", "Metal5", origin_x - 2.5, bottom_y, 2, 2)
        self.rail(bottom_net, bottom_y, origin_x - 2.5)
        # top plate: TopMetal1 out to the right, down to a Metal2 rail along the bottom
        top_y = origin_y - 2.0
        x_plate = origin_x + w
        self.box("TopMetal1", x_plate - 2.0, top_y - 1.2, x_plate + 4.0, origin_y + 2.0)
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
    drawing.mos_row("pmos", [(176, 0.5, 22, "VDD", "IB", "tail")] * 2, "VDD", well=True, tap_every=1)
    drawing.mos_row("pmos", [(32, 1, 2, "VDD", "pg", "pg")], "VDD", well=True)
    drawing.mos_row("pmos", [(192, 1, 12, "VDD", "pg", "outh")], "VDD", well=True)
    drawing.y -= 3.0

    # input pair, ABBA in its own well on VDD, dummies at both ends
    pair = {
        "A": (30, 1.5, 3, "tail", "INN", "n1"),
        "B": (30, 1.5, 3, "tail", "INP", "n2"),
        "D": (30, 1.5, 3, "VDD", "VDD", "VDD"),
    }
    drawing.mos_row("pmos", interleave("D" + "ABBA" * 5 + "D", pair), "VDD", well=True, tap_every=4)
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


# compensation network: the CZ array in common centroid, switches below, CP, RP and RZ around it
def draw_pzc():
    canvas = Canvas("pzc")
    top = canvas.top
    box, wire, vias, top_via, pin = canvas.box, canvas.wire, canvas.cuts, canvas.top_via, canvas.pin

    def place(pcell, params, x, y, rotation=0):
        return canvas.place(canvas.pcell(pcell, params), x, y, rotation)

    def mos(kind, width, x, y, gate=True):
        """An sg13_lv device, with its gate brought up to a Metal1 pad above the channel; returns the pad centre."""
        place(kind, {"w": f"{width}u", "l": "0.13u"}, x, y)
        if not gate:
            return None
        box("GatPoly", x + 0.255, y + width + 0.18, x + 0.555, y + width + 0.5)
        centre = (x + 0.405, y + width + 0.35)
        wire("Cont", *centre, *centre, 0.16)
        box("Metal1", centre[0] - 0.145, centre[1] - 0.16, centre[0] + 0.145, centre[1] + 0.16)
        return centre


    # CZ array
    UNIT = 5.32
    PITCH_X, PITCH_Y = 7.5, 10.5
    COLUMNS, ROWS = 10, 7

    # Interior of the array, top row first: C0 units, bits 0 to 4, and two dummies (D). Every group
    # is point-symmetric about the centre but for bit 0 and one C0 unit, which share the middle pair.
    PLAN = [
        "4 3 4 C 2 4 3 4",
        "3 4 2 4 4 1 4 C",
        "D C 3 0 C 3 C D",
        "C 4 1 4 4 2 4 3",
        "4 3 4 2 C 4 3 4",
    ]
    NETS = ["C", "0", "1", "2", "3", "4"]  # track order in each channel; C0's bottom plates are X
    TRUNK_GAP = {"0": 1, "1": 2, "2": 3, "C": 4, "3": 5, "4": 6}


    def unit_origin(row, column):
        return column * PITCH_X, row * PITCH_Y


    def gap_x(gap):
        return gap * PITCH_X + UNIT + (PITCH_X - UNIT) / 2


    def track_y(row, net):
        return row * PITCH_Y - 1.05 - NETS.index(net) * 0.6


    units = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            inner = 1 <= row <= ROWS - 2 and 1 <= column <= COLUMNS - 2
            units[row, column] = PLAN[ROWS - 2 - row].split()[column - 1] if inner else "D"

    spans = {}
    for (row, column), net in units.items():
        x, y = unit_origin(row, column)
        place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, x, y)
        centre = x + UNIT / 2
        if net == "D":
            # dummy: bottom plate tied to the top plate (PAD)
            box("Metal5", centre - 0.4, y - 1.5, centre + 0.4, y)
            wire("TopVia1", centre, y - 1.15, centre, y - 1.15, 0.42)
            continue
        # bottom plate down to its net's track in the channel below
        wire("Via4", centre, y - 0.3, centre, y - 0.3, 0.19)
        wire("Metal4", centre, y - 0.3, centre, track_y(row, net))
        wire("Via3", centre, track_y(row, net), centre, track_y(row, net), 0.19)
        span = spans.setdefault((row, net), [centre, centre])
        span[0], span[1] = min(span[0], centre), max(span[1], centre)

    for (row, net), (left, right) in spans.items():
        trunk = gap_x(TRUNK_GAP[net])
        wire("Metal3", min(left, trunk), track_y(row, net), max(right, trunk), track_y(row, net))
        wire("Via3", trunk, track_y(row, net), trunk, track_y(row, net), 0.19)

    # every top plate on one TopMetal1 sheet (PAD)
    array_left, array_right = -0.6 - 0.5, (COLUMNS - 1) * PITCH_X + UNIT + 0.6 + 0.5
    array_bottom, array_top = -2.1, (ROWS - 1) * PITCH_Y + UNIT + 0.6 + 0.5
    box("TopMetal1", array_left, array_bottom, array_right, array_top)
    pin("PAD", "TopMetal1", 30, 30, 40, 40)

    # switches: per bit, the X switch, the VSS switch and an inverter
    BOTTOM = -12.0  # NMOS row
    PMOS_Y = BOTTOM + 7.3
    GATE_Y = BOTTOM + 6.0  # inverter gate contact and bit input
    X_BUS, VSS_BUS, VDD_BUS = BOTTOM - 1.0, BOTTOM - 2.0, BOTTOM + 8.9
    first_x = None
    for bit in range(5):
        net = str(bit)
        width = round(0.3 * 2**bit, 2)
        trunk = gap_x(TRUNK_GAP[net])
        x = trunk - 1.155
        first_x = x if first_x is None else first_x
        top_row = max(row for (row, name) in spans if name == net)
        wire("Metal4", trunk, track_y(top_row, net), trunk, BOTTOM - 0.35)

        gate_on = mos("nmos", width, x, BOTTOM)
        gate_off = mos("nmos", width, x + 1.5, BOTTOM)
        mos("nmos", 0.3, x + 3.0, BOTTOM, gate=False)
        mos("pmos", 0.6, x + 3.0, PMOS_Y, gate=False)

        # bottom plate net between the two switches, up to its trunk
        box("Metal1", x + 0.58, BOTTOM, x + 1.73, BOTTOM + 0.3)
        box("Metal1", x + 0.955, BOTTOM - 0.55, x + 1.355, BOTTOM + 0.3)
        vias(x + 1.155, BOTTOM - 0.35, "Metal1", "Metal4")

        # X, VSS and VDD from the diffusions to the buses
        box("Metal1", x + 0.005, X_BUS - 0.2, x + 0.295, BOTTOM)
        wire("Via1", x + 0.15, X_BUS, x + 0.15, X_BUS, 0.19)
        for strip in (x + 2.16, x + 3.15):
            box("Metal1", strip - 0.145, VSS_BUS - 0.2, strip + 0.145, BOTTOM)
            wire("Via1", strip, VSS_BUS, strip, VSS_BUS, 0.19)
        box("Metal1", x + 3.005, PMOS_Y + 0.6, x + 3.295, VDD_BUS + 0.2)
        wire("Via1", x + 3.15, VDD_BUS, x + 3.15, VDD_BUS, 0.19)

        # inverter: one poly line for both gates, its output on Metal1
        box("GatPoly", x + 3.34, BOTTOM + 0.48, x + 3.47, PMOS_Y - 0.18)
        box("GatPoly", x + 2.95, GATE_Y - 0.15, x + 3.47, GATE_Y + 0.15)
        wire("Cont", x + 3.10, GATE_Y, x + 3.10, GATE_Y, 0.16)
        box("Metal1", x + 2.955, GATE_Y - 0.16, x + 3.245, GATE_Y + 0.16)
        wire("Via1", x + 3.10, GATE_Y, x + 3.10, GATE_Y, 0.19)
        box("Metal1", x + 3.58, BOTTOM + 0.3, x + 3.74, PMOS_Y)

        # bit input to both gates, the inverted bit to the VSS switch
        wire("Via1", *gate_on, *gate_on, 0.19)
        wire("Metal2", gate_on[0], gate_on[1], gate_on[0], GATE_Y)
        pin(f"B{bit}", "Metal2", gate_on[0] - 0.15, GATE_Y - 0.15, x + 3.25, GATE_Y + 0.15)
        wire("Via1", *gate_off, *gate_off, 0.19)
        wire("Metal2", gate_off[0], gate_off[1], x + 3.66, gate_off[1])
        box("Metal1", x + 3.515, gate_off[1] - 0.145, x + 3.805, gate_off[1] + 0.145)
        wire("Via1", x + 3.66, gate_off[1], x + 3.66, gate_off[1], 0.19)

        # substrate and well ties
        place("ptap1", {"w": "0.78u", "l": "0.78u"}, x + 4.0, VSS_BUS - 0.39)
        wire("Via1", x + 4.39, VSS_BUS, x + 4.39, VSS_BUS, 0.19)
        place("ntap1", {"w": "1u", "l": "0.78u"}, x + 4.5, PMOS_Y)
        box("Metal1", x + 4.85, PMOS_Y + 0.39, x + 5.15, VDD_BUS + 0.2)
        wire("Via1", x + 5.0, VDD_BUS, x + 5.0, VDD_BUS, 0.19)
    last_x = x

    box("NWell", first_x + 2.5, PMOS_Y - 0.4, last_x + 6.0, PMOS_Y + 1.3)
    pin("VSS", "Metal2", first_x - 0.3, VSS_BUS - 0.15, last_x + 5.3, VSS_BUS + 0.15)
    pin("VDD", "Metal2", first_x - 0.3, VDD_BUS - 0.15, last_x + 5.3, VDD_BUS + 0.15)

    # X: C0 trunk down to the bus, which runs from RP to the end of RZ
    x_trunk = gap_x(TRUNK_GAP["C"])
    top_row = max(row for (row, name) in spans if name == "C")
    wire("Metal4", x_trunk, track_y(top_row, "C"), x_trunk, X_BUS)
    vias(x_trunk, X_BUS, "Metal2", "Metal4")
    RZ_END = array_right + 1.2
    pin("X", "Metal2", -6.8, X_BUS - 0.15, RZ_END + 0.15, X_BUS + 0.15)

    # CP: four units from X (top plates) to VCM (one Metal5 sheet)
    CP = 40.25
    CP_RIGHT = -8.6
    CP_BOTTOM = -17.4
    for column in range(2):
        for row in range(2):
            place("cmim", {"w": f"{CP}u", "l": f"{CP}u"}, CP_RIGHT - CP - column * (CP + 2.4), CP_BOTTOM + row * (CP + 2.4))
    cp_left = CP_RIGHT - 2 * CP - 2.4
    box("Metal5", cp_left - 0.6, CP_BOTTOM - 0.6, CP_RIGHT + 0.6, CP_BOTTOM + 2 * CP + 2.4 + 0.6)
    box("TopMetal1", cp_left + 0.195, CP_BOTTOM + 0.195, CP_RIGHT - 0.195, CP_BOTTOM + 2 * CP + 2.4 - 0.195)
    pin("VCM", "Metal5", cp_left, CP_BOTTOM + 2 * CP, cp_left + 10, CP_BOTTOM + 2 * CP + 2.4)
    box("TopMetal1", CP_RIGHT - 1, X_BUS - 0.85, -5.65, X_BUS + 0.85)
    vias(-6.5, X_BUS, "Metal2", "Metal5")
    top_via(-6.5, X_BUS)

    # RP from the X bus up to a Metal5 strap onto the VCM sheet
    RP_X, RP_Y = -5.0, X_BUS + 0.28
    place("rppd", {"w": "2u", "l": "16u"}, RP_X, RP_Y)
    wire("Via1", RP_X + 1.0, X_BUS, RP_X + 1.0, X_BUS, 0.19)
    rp_top = RP_Y + 16.28
    vias(RP_X + 1.0, rp_top, "Metal1", "Metal5")
    box("Metal5", CP_RIGHT, rp_top - 0.35, RP_X + 1.3, rp_top + 0.35)

    # RZ: four serial rhigh segments laid along x below the switches, both ends at the right
    RZ_Y = -27.0
    place("rhigh", {"w": "0.5u", "l": "115u", "NumberOfSegments": 4, "SegmentSpacing": "2u"}, RZ_END - 0.28, RZ_Y, 1)
    rz_pad, rz_x = (RZ_END, RZ_Y + 0.25), (RZ_END, RZ_Y + 6.25)
    vias(*rz_x, "Metal1", "Metal3")
    wire("Metal3", *rz_x, RZ_END, X_BUS)
    wire("Via2", RZ_END, X_BUS, RZ_END, X_BUS, 0.19)
    pad_x = RZ_END + 3.0
    wire("Metal1", *rz_pad, pad_x, rz_pad[1])
    vias(pad_x, rz_pad[1], "Metal1", "Metal5")
    top_via(pad_x, rz_pad[1])
    box("TopMetal1", pad_x - 1.0, rz_pad[1] - 0.85, pad_x + 1.0, array_bottom + 2.0)
    box("TopMetal1", array_right - 1.0, array_bottom, pad_x + 1.0, array_bottom + 2.0)

    # twins: a column right of the array, top plates on their bit's channel track, bottom plates on X
    TWIN_X = array_right + 10.0
    TWINS = [  # bit, plate, lower edge, channel row of the track that feeds it
        (4, 22.07, -10.0, 1), (0, 5.48, 18.0, 2), (1, 7.77, 25.0, 3), (2, 11.01, 34.5, 4), (3, 15.59, 47.0, 5),
    ]
    for bit, plate, lower, row in TWINS:
        net = str(bit)
        place("cmim", {"w": f"{plate}u", "l": f"{plate}u"}, TWIN_X, lower)
        feed = track_y(row, net)
        landing = TWIN_X - 2.0
        wire("Metal3", gap_x(TRUNK_GAP[net]), feed, landing, feed)
        wire("Via3", gap_x(TRUNK_GAP[net]), feed, gap_x(TRUNK_GAP[net]), feed, 0.19)
        vias(landing, feed, "Metal3", "Metal5")
        top_via(landing, feed)
        box("TopMetal1", landing, feed - 0.85, TWIN_X + 1.0, feed + 0.85)
    widest = max(plate for _, plate, _, _ in TWINS)
    highest = max(lower + plate for _, plate, lower, _ in TWINS)
    box("Metal5", TWIN_X - 0.6, X_BUS - 0.35, TWIN_X + widest + 0.6, highest + 0.6)
    wire("Metal2", RZ_END, X_BUS, TWIN_X + 2.0, X_BUS)
    vias(TWIN_X + 2.0, X_BUS, "Metal2", "Metal5")

    print(f"pzc: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
    return canvas


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: draw.py FOLDER")
    folder = arguments[1]
    os.makedirs(folder, exist_ok=True)
    draw_pzc().write(os.path.join(folder, "pzc.gds"))
    draw_ota().write(os.path.join(folder, "amp_ota.gds"))
    draw_feedback().write(os.path.join(folder, "amp_feedback.gds"))


if __name__ == "__main__":
    main(sys.argv)
