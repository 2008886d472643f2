# =============================================================================
# final_stage.py  final muxes and ck8 buffer, drawn in klayout.db
# =============================================================================

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                              "klayout", "python")
sys.path[:0] = [os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python"),
                KLAYOUT_PYTHON]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),
    "pSD":       (14, 0),  "NWell":     (31, 0),  "TGO":       (44, 0),
    "Metal1":    (8, 0),   "Via1":      (19, 0),  "Metal2":    (10, 0),
    "Via2":      (29, 0),  "Metal3":    (30, 0),  "Via3":      (49, 0),
    "Metal4":    (50, 0),  "Via4":      (66, 0),  "Metal5":    (67, 0),
    "TopVia1":   (125, 0), "TopMetal1": (126, 0),  "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
PINS = {metal: (LAYERS[metal][0], 2) for metal in METALS}

# cut size, space inside an array, enclosure by the lower and the upper metal
CUT_RULES = {
    "Via1":    (0.19, 0.29, 0.05, 0.05),
    "Via2":    (0.19, 0.29, 0.05, 0.05),
    "Via3":    (0.19, 0.29, 0.05, 0.05),
    "Via4":    (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
GRID = 0.005

# npn13G2 terminals, relative to the PCell origin, for one emitter
NPN_PITCH = 1.85
NPN_BASE = (-0.975, -1.26, 0.975, -1.02)
NPN_EMITTER = (-0.925, -0.785, 0.925, 0.77)
NPN_COLLECTOR = (-0.925, 1.02, 0.925, 1.46)
NPN_BOX = (-3.35, -3.33, 3.35, 3.78)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pin_index = {name: self.layout.layer(*spec) for name, spec in PINS.items()}

    # -------------------------------------------------------------------------
    # Shapes
    # -------------------------------------------------------------------------

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def cuts(self, cell, cut, x1, y1, x2, y2):
        """A centred array of cuts that the lower metal rectangle x1..y2 encloses."""
        size, space, lower, upper = CUT_RULES[cut]
        margin = max(lower, upper) if cut != "TopVia1" else lower
        pitch = size + space
        columns = int((x2 - x1 - 2 * margin + space) / pitch + 1e-6)
        rows = int((y2 - y1 - 2 * margin + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"{cut} does not fit in {x1},{y1},{x2},{y2}")
        left = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
        bottom = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(cell, cut, x, y, x + size, y + size)

    def stack(self, cell, lower, upper, x1, y1, x2, y2):
        """Metal from lower to upper over the rectangle, joined by cut arrays."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            metal = METALS[level]
            if metal == "TopMetal1":
                grow = CUT_RULES["TopVia1"][3] - CUT_RULES["TopVia1"][2]
                self.box(cell, metal, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
            else:
                self.box(cell, metal, x1, y1, x2, y2)
        for level in range(first, last):
            self.cuts(cell, CUTS[level], x1, y1, x2, y2)

    def label(self, cell, metal, name, x1, y1, x2, y2):
        self.box(cell, metal, x1, y1, x2, y2)
        cell.shapes(self.pin_index[metal]).insert(db.DBox(x1, y1, x2, y2))
        text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        cell.shapes(self.pin_index[metal]).insert(text)

    # -------------------------------------------------------------------------
    # Devices
    # -------------------------------------------------------------------------

    def place(self, cell, name, params, x, y):
        device = self.layout.create_cell(name, "SG13_dev", params)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
        return device

    def npn(self, cell, emitters, x, y):
        """npn13G2; returns base, emitter and collector rectangles."""
        self.place(cell, "npn13G2", {"Nx": emitters}, x, y)
        stretch = (emitters - 1) * NPN_PITCH

        def moved(rect):
            return (x + rect[0], y + rect[1], x + rect[2] + stretch, y + rect[3])
        return {"b": moved(NPN_BASE), "e": moved(NPN_EMITTER), "c": moved(NPN_COLLECTOR),
                "box": moved(NPN_BOX)}

    def rppd(self, cell, width, length, x, y):
        """rppd with its body from y to y + length; returns both contact strips."""
        self.place(cell, "rppd", {"w": f"{width}u", "l": f"{length}u"}, x, y)
        return {"bottom": (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13),
                "top": (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)}

    def mos(self, cell, kind, width, length, fingers, x, y, drain_low=False):
        """nmosHV or pmosHV with fingers strapped.

        The gate poly is joined under the device and brought out on a Metal1
        bar. Sources and drains are joined on two Metal2 bars, the source bar
        in the lower half unless drain_low.
        """
        self.place(cell, kind, {"w": f"{width}u", "l": f"{length}u", "ng": fingers}, x, y)
        finger = width / fingers
        pitch = length + 0.38
        stripes = [x + 0.07 + k * pitch for k in range(fingers + 1)]
        gates = [x + 0.34 + k * pitch for k in range(fingers)]
        right = stripes[-1] + 0.16

        # gate strap
        self.box(cell, "GatPoly", gates[0], y - 0.6, gates[-1] + length, y - 0.18)
        for gate in gates:
            centre = gate + length / 2
            self.box(cell, "Cont", centre - 0.08, y - 0.47, centre + 0.08, y - 0.31)
        gate_bar = (x + 0.07, y - 0.52, right, y - 0.26)
        self.box(cell, "Metal1", *gate_bar)
        self.box(cell, "TGO", x - 0.27, y - 0.9, right + 0.34, y + finger + 0.52)

        # source and drain bars
        low = (y + 0.2, y + finger / 2 - 0.3)
        high = (y + finger / 2 + 0.3, y + finger - 0.2)
        bars = {"s": high if drain_low else low, "d": low if drain_low else high}
        for terminal, (bottom, top) in bars.items():
            self.box(cell, "Metal2", stripes[0] - 0.1, bottom, right + 0.1, top)
        for k, stripe in enumerate(stripes):
            centre = stripe + 0.08
            self.box(cell, "Metal1", centre - 0.105, y, centre + 0.105, y + finger)
            bottom, top = bars["s" if k % 2 == 0 else "d"]
            self.cuts(cell, "Via1", centre - 0.15, bottom, centre + 0.15, top)
        return {"g": gate_bar,
                "s": (stripes[0] - 0.1, bars["s"][0], right + 0.1, bars["s"][1]),
                "d": (stripes[0] - 0.1, bars["d"][0], right + 0.1, bars["d"][1]),
                "box": (x - 0.27, y - 0.9, right + 0.34, y + finger + 0.52)}

    def ptap(self, cell, x1, y1, x2, y2):
        self.place(cell, "ptap1", {"w": f"{snap(x2 - x1)}u", "l": f"{snap(y2 - y1)}u"}, x1, y1)
        return (x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


# -----------------------------------------------------------------------------
# Final mux
# -----------------------------------------------------------------------------

TAIL_LOW, TAIL_HIGH = 26.0, 37.6


def tail_rows(d, cell, width, fingers, x):
    """A wide tail as two rows of 10 um fingers, drains facing each other.

    The upper row's gates are joined to the lower row's through the poly
    between them. Returns the lower row's gate bar and the three bars.
    """
    lower = d.mos(cell, "nmosHV", width / 2, 0.5, fingers, x, TAIL_LOW)
    upper = d.mos(cell, "nmosHV", width / 2, 0.5, fingers, x, TAIL_HIGH, drain_low=True)
    first = x + 0.34
    last = x + 0.34 + (fingers - 1) * 0.88 + 0.5
    d.box(cell, "GatPoly", first, TAIL_LOW + 10.18, last, TAIL_HIGH - 0.6)
    d.box(cell, "TGO", lower["box"][0], lower["box"][1], upper["box"][2], upper["box"][3])
    return {"g": lower["g"], "s_low": lower["s"], "s_high": upper["s"],
            "d_low": lower["d"], "d_high": upper["d"]}

MUX_WIDTH = 57.0

# device sizes as in cells/final_stage.sp: tail width and fingers, rppd lengths
BUFFER_TAIL = (120, 12)
BUFFER_COMMON_LENGTH = 1.22
BUFFER_LOAD_LENGTH = 0.775
BUFFER_LOAD_Y = snap(2.0 + BUFFER_COMMON_LENGTH + 1.95)
SELECTOR_TAIL = (900, 90)
OUTPUT_COMMON_LENGTH = 0.575
MUX_HEIGHT = 110.0
ROW_K, ROW_O, ROW_E = 58.0, 72.0, 86.0
LEFT, RIGHT = 8.0, 32.35
SPINE_N = (49.3, 50.6)
SPINE_P = (52.2, 53.5)
BIAS_LINE = (24.0, 24.8)
GATE_LINE = (25.1, 25.9)
VSS_RAIL = (17.8, 35.7)
VSS_UPPER = 47.6
VCC_TOP = (98.5, 108.5)
VCC_BOTTOM = (0.5, 3.0)
VCC_STRAP_TOP = (80.5, 110.0)
VCC_STRAP_BOTTOM = (0.5, 12.5)


def mirrored(rect, mirror):
    if not mirror:
        return rect
    return (MUX_WIDTH - rect[2], rect[1], MUX_WIDTH - rect[0], rect[3])


def input_buffer(d, cell, mirror):
    """E buffer on the left; mirrored, the O buffer on the right.

    Its outer pair output goes to the row above on the near margin track and
    its inner one crosses the mux to the far margin, on Metal5 for E and on
    Metal4 for O, so the two crossings never meet.
    """
    def at(x, width):
        return MUX_WIDTH - x - width if mirror else x

    def box(layer, *rect):
        d.box(cell, layer, *mirrored(rect, mirror))

    def stack(lower, upper, *rect):
        d.stack(cell, lower, upper, *mirrored(rect, mirror))

    def cuts(cut, *rect):
        d.cuts(cell, cut, *mirrored(rect, mirror))

    # devices
    width, fingers = BUFFER_TAIL
    d.npn(cell, 2, at(4.0, 1.85), 5.0)
    d.npn(cell, 2, at(13.55, 1.85), 5.0)
    d.mos(cell, "nmosHV", width, 0.5, fingers, at(3.0, fingers * 0.88 + 0.24), 12.0, drain_low=True)
    common = d.rppd(cell, 4, BUFFER_COMMON_LENGTH, at(20.0, 4), 2.0)
    load = d.rppd(cell, 2, BUFFER_LOAD_LENGTH, at(19.5, 2), BUFFER_LOAD_Y)
    d.rppd(cell, 2, BUFFER_LOAD_LENGTH, at(22.5, 2), BUFFER_LOAD_Y)
    output = load["top"][1]

    # inputs
    box("Metal1", 4.0, 0.0, 5.8, 3.98)
    box("Metal1", 13.55, 0.0, 15.35, 3.98)

    # tail node
    box("Metal2", 3.075, 4.215, 16.325, 5.77)
    box("Metal3", 7.0, 4.3, 12.0, 16.6)
    cuts("Via2", 7.0, 4.3, 12.0, 5.7)
    cuts("Via2", 7.0, 12.4, 12.0, 16.5)

    # tail source, substrate tie and gate
    stack("Metal2", "TopMetal1", 4.5, 17.5, 12.5, 21.6)
    box("Metal2", 4.5, 21.8, 12.5, 23.7)
    cuts("Via1", 4.5, 23.1, 12.5, 23.7)
    stack("Metal1", "Metal2", 13.5, 10.9, 15.0, 11.74)
    box("Metal3", 13.5, 10.9, 15.0, GATE_LINE[1])
    cuts("Via2", 13.5, 10.9, 15.0, 11.74)
    cuts("Via2", 13.5, GATE_LINE[0], 15.0, GATE_LINE[1])

    # load supply and common node
    box("Metal1", 20.02, 0.6, 23.98, 1.87)
    stack("Metal1", "TopMetal1", 20.02, 0.6, 23.98, 1.5)
    box("Metal1", 19.52, common["top"][1], 24.48, load["bottom"][3])

    # inner output, crossing to the far margin
    box("Metal1", 12.625, 6.02, 16.325, 8.5)
    box("Metal1", 12.625, 7.5, 21.48, 8.5)
    box("Metal1", 19.52, output, 21.48, 8.5)
    if not mirror:
        stack("Metal1", "Metal5", 13.0, 7.5, 18.0, 8.5)
        box("Metal5", 13.0, 7.5, 54.4, 8.5)
        box("Metal5", 53.0, 7.5, 54.4, 82.0)
    else:
        stack("Metal1", "Metal4", 13.0, 7.5, 18.0, 8.5)
        box("Metal4", 13.0, 7.5, 18.0, 11.5)
        box("Metal4", 13.0, 10.5, 54.4, 11.5)
        stack("Metal4", "Metal5", 53.0, 10.5, 54.4, 11.5)
        box("Metal5", 53.0, 10.5, 54.4, 68.0)

    # outer output, up the near margin
    box("Metal1", 3.075, 6.02, 6.775, 9.9)
    box("Metal1", 22.52, output, 24.48, 9.9)
    stack("Metal1", "Metal2", 3.2, 9.0, 6.6, 9.9)
    stack("Metal1", "Metal2", 22.52, 9.0, 24.48, 9.9)
    box("Metal2", 0.6, 9.0, 24.48, 9.9)
    stack("Metal2", "Metal5", 0.6, 9.0, 2.0, 9.9)
    box("Metal5", 0.6, 9.0, 2.0, 82.0 if not mirror else 68.0)


def keep_alive(d, cell, mirror):
    """Keep-alive nMOS beside row K, fed on Metal3 down the margin."""
    def box(layer, *rect):
        d.box(cell, layer, *mirrored(rect, mirror))

    def stack(lower, upper, *rect):
        d.stack(cell, lower, upper, *mirrored(rect, mirror))

    def cuts(cut, *rect):
        d.cuts(cell, cut, *mirrored(rect, mirror))

    d.mos(cell, "nmosHV", 30, 0.5, 3, MUX_WIDTH - 1.17 - 2.94 if mirror else 1.17, 53.5)
    box("Metal3", 1.2, 26.4, 2.6, 58.0)
    cuts("Via2", 1.2, 53.9, 2.6, 58.0)
    cuts("Via2", 1.95, 26.4, 2.6, 30.5)
    cuts("Via2", 1.95, 43.3, 2.6, 47.2)
    stack("Metal1", "Metal3", 1.2, 48.5, 2.6, 49.1)
    stack("Metal1", "Metal3", 3.0, 52.3, 4.0, 53.24)
    box("Metal3", 3.0, GATE_LINE[0], 4.0, 53.24)
    cuts("Via2", 3.0, GATE_LINE[0], 4.0, GATE_LINE[1])


ENABLE_STUB = (27.6, 29.4)
ENABLE_LOW, ENABLE_HIGH = 15.0, 19.5


def enable(d, cell):
    """Enable devices between the input buffers, under the tail rows.

    The inverter sits in the lower row, its pMOS in a well of its own; the
    pass device and the gate-line pull-down sit in the upper row. The enable
    comes up a Metal1 stub from the bottom edge.
    """
    def box(layer, *rect):
        d.box(cell, layer, *rect)

    def cuts(cut, *rect):
        d.cuts(cell, cut, *rect)

    # inverter
    pmos = d.mos(cell, "pmosHV", 2, 0.5, 1, 17.5, ENABLE_LOW)
    nmos = d.mos(cell, "nmosHV", 2, 0.5, 1, 21.5, ENABLE_LOW)
    box("NWell", 14.8, ENABLE_LOW - 1.4, 19.6, ENABLE_LOW + 3.3)
    d.place(cell, "ntap1", {"w": "1u", "l": "2u"}, 15.3, ENABLE_LOW)

    # pMOS source and well to vcc, from the E buffer's load supply
    box("Metal2", 15.4, pmos["s"][1], 19.8, pmos["s"][3])
    cuts("Via1", 15.4, pmos["s"][1], 16.2, pmos["s"][3])
    box("Metal1", 15.4, pmos["s"][1], 16.2, pmos["s"][3])
    box("Metal3", 19.0, 0.6, 19.8, pmos["s"][3])
    box("Metal3", 19.0, 0.6, 20.1, 1.5)
    cuts("Via2", 19.0, pmos["s"][1], 19.8, pmos["s"][3])

    # nMOS source up to the substrate tie, drains joined
    source = nmos["s"][0] + 0.18
    box("Metal1", source - 0.105, ENABLE_LOW + 2.0, source + 0.105, 23.2)
    box("Metal2", pmos["d"][0], pmos["d"][1], 23.4, pmos["d"][3])
    box("Metal1", 23.0, pmos["d"][1], 23.3, ENABLE_HIGH - 0.26)
    cuts("Via1", 23.0, pmos["d"][1], 23.3, pmos["d"][3])

    # gate-line pull-down, its gate from the inverter
    ground = d.mos(cell, "nmosHV", 2, 0.5, 1, 24.0, ENABLE_HIGH)
    box("Metal1", 23.0, ground["g"][1], ground["g"][0], ground["g"][3])
    source = ground["s"][0] + 0.18
    box("Metal1", source - 0.105, ENABLE_HIGH + 2.0, source + 0.105, 23.2)
    box("Metal3", 24.6, ground["d"][1], 25.2, GATE_LINE[1])
    cuts("Via2", 24.6, ground["d"][1], 25.2, ground["d"][3])
    cuts("Via2", 24.6, GATE_LINE[0], 25.2, GATE_LINE[1])

    # pass device from the shared line to the gate line
    passing = d.mos(cell, "nmosHV", 10, 0.5, 5, 30.5, ENABLE_HIGH)
    box("Metal3", 30.5, passing["s"][1], 31.1, BIAS_LINE[1])
    cuts("Via2", 30.5, passing["s"][1], 31.1, passing["s"][3])
    cuts("Via2", 30.5, BIAS_LINE[0], 31.1, BIAS_LINE[1])
    box("Metal3", 32.5, passing["d"][1], 33.1, GATE_LINE[1])
    cuts("Via2", 32.5, passing["d"][1], 33.1, passing["d"][3])
    cuts("Via2", 32.5, GATE_LINE[0], 33.1, GATE_LINE[1])
    box("TGO", 17.2, ENABLE_LOW - 0.9, passing["box"][2], ENABLE_HIGH + 2.52)

    # enable stub to the inverter and pass gates
    box("Metal1", ENABLE_STUB[0], 0.0, ENABLE_STUB[1], passing["g"][3])
    box("Metal1", pmos["g"][0], pmos["g"][1], ENABLE_STUB[0], pmos["g"][3])
    box("Metal1", ENABLE_STUB[1], passing["g"][1], passing["g"][0], passing["g"][3])


def final_mux(d):
    cell = d.layout.create_cell("final_mux")

    def box(layer, *rect):
        d.box(cell, layer, *rect)

    def stack(lower, upper, *rect):
        d.stack(cell, lower, upper, *rect)

    def cuts(cut, *rect):
        d.cuts(cell, cut, *rect)

    input_buffer(d, cell, False)
    input_buffer(d, cell, True)
    keep_alive(d, cell, False)
    keep_alive(d, cell, True)

    # substrate ties
    d.ptap(cell, 0.5, 23.0, 56.5, 23.8)
    d.ptap(cell, 0.5, 48.4, 56.5, 49.2)

    # selector tail
    # The keep-alives reach vss through the tail's source bars, which are
    # carried out to both margins.
    width, fingers = SELECTOR_TAIL
    span = fingers / 2 * 0.88 + 0.23
    left = snap((MUX_WIDTH - span) / 2)
    tail = tail_rows(d, cell, width, fingers // 2, left)
    for bar in (tail["s_low"], tail["s_high"]):
        box("Metal2", 1.9, bar[1], bar[0], bar[3])
        box("Metal2", bar[2], bar[1], MUX_WIDTH - 1.9, bar[3])
    box("Metal1", tail["g"][0], GATE_LINE[0], tail["g"][2], tail["g"][3])
    cuts("Via1", tail["g"][0], GATE_LINE[0], tail["g"][2], GATE_LINE[0] + 0.36)
    box("Metal2", 0.0, BIAS_LINE[0], MUX_WIDTH, BIAS_LINE[1])
    box("Metal2", 2.9, GATE_LINE[0], MUX_WIDTH - 2.9, GATE_LINE[1])
    enable(d, cell)
    for x1, x2 in ((6.0, 20.0), (37.0, 51.0)):
        stack("Metal2", "TopMetal1", x1, 26.4, x2, 30.5)
        stack("Metal2", "TopMetal1", x1, 43.3, x2, 47.2)
    box("Metal3", 22.0, 31.5, 35.0, 42.3)
    box("Metal3", 25.0, 42.3, 32.0, 55.2)
    cuts("Via2", 22.0, 31.5, 35.0, 35.6)
    cuts("Via2", 22.0, 38.0, 35.0, 42.1)

    # rows of npn13G2: clock pair, O pair, E pair
    for row in (ROW_K, ROW_O, ROW_E):
        left = d.npn(cell, 10, LEFT, row)
        right = d.npn(cell, 10, RIGHT, row)
        box("Metal3", left["e"][0], row - 2.9, right["e"][2], row + 3.3)
        cuts("Via2", *left["e"])
        cuts("Via2", *right["e"])

    # clock pair bases to the spine, fed at their middles
    box("Metal1", 14.3, SPINE_P[0] + 0.05, 18.3, 57.0)
    stack("Metal1", "Metal4", 14.3, SPINE_P[0] + 0.05, 18.3, SPINE_P[1] - 0.05)
    box("Metal1", 38.7, SPINE_N[0] + 0.05, 42.7, 57.0)
    stack("Metal1", "Metal4", 38.7, SPINE_N[0] + 0.05, 42.7, SPINE_N[1] - 0.05)

    # clock pair collectors: E emitters on Metal4, O emitters on Metal3
    box("Metal1", 7.075, 59.02, 25.575, 63.0)
    stack("Metal1", "Metal2", 7.6, 62.1, 25.0, 63.0)
    box("Metal2", 1.07, 62.1, 8.0, 63.0)
    stack("Metal2", "Metal4", 9.0, 62.1, 16.0, 63.0)
    box("Metal4", 9.0, 62.1, 16.0, 89.1)
    cuts("Via3", 9.0, 83.3, 16.0, 89.1)
    box("Metal1", 31.425, 59.02, 49.925, 63.0)
    stack("Metal1", "Metal3", 37.5, 62.1, 49.5, 63.0)
    box("Metal3", 37.5, 62.1, 49.5, 69.2)
    box("Metal2", 49.5, 62.1, 55.93, 63.0)

    # data pair bases from the margin tracks
    for y, near, far in ((ROW_O, (2.6, 4.0), (55.0, 56.4)), (ROW_E, (0.6, 2.0), (53.0, 54.4))):
        box("Metal1", 7.1, y - 4.8, 9.0, y - 1.0)
        box("Metal2", near[0], y - 4.8, 9.0, y - 4.0)
        cuts("Via1", 7.1, y - 4.8, 9.0, y - 4.0)
        stack("Metal2", "Metal5", near[0], y - 4.8, near[1], y - 4.0)
        box("Metal1", 48.0, y - 4.8, 49.9, y - 1.0)
        box("Metal2", 48.0, y - 4.8, far[1], y - 4.0)
        cuts("Via1", 48.0, y - 4.8, 49.9, y - 4.0)
        stack("Metal2", "Metal5", far[0], y - 4.8, far[1], y - 4.0)

    # data pair collectors to the loads
    for y in (ROW_O, ROW_E):
        box("Metal1", 7.075, y + 1.02, 25.575, y + 5.0)
        box("Metal1", 31.425, y + 1.02, 49.925, y + 5.0)
        stack("Metal1", "Metal4", 18.5, y + 4.1, 25.0, y + 5.0)
        stack("Metal1", "Metal4", 32.0, y + 4.1, 38.5, y + 5.0)
    box("Metal1", 14.52, ROW_E + 5.0, 27.48, 93.37)
    box("Metal1", 29.52, ROW_E + 5.0, 42.48, 93.37)
    stack("Metal1", "Metal4", 18.5, 92.0, 25.0, 92.9)
    stack("Metal1", "Metal4", 32.0, 92.0, 38.5, 92.9)
    box("Metal4", 18.5, ROW_O + 4.1, 25.0, 93.37)
    box("Metal4", 32.0, ROW_O + 4.1, 38.5, 93.37)

    # loads
    load = d.rppd(cell, 13, 1.045, 14.5, 93.5)
    d.rppd(cell, 13, 1.045, 29.5, 93.5)
    common = d.rppd(cell, 24, OUTPUT_COMMON_LENGTH, 16.5, 97.0)
    box("Metal1", 14.52, load["top"][1], 42.48, 96.87)
    box("Metal1", 16.52, common["top"][1], 40.48, 100.5)
    for x1, x2 in ((16.52, 20.5), (23.0, 34.0), (36.5, 40.48)):
        stack("Metal1", "TopMetal1", x1, 98.3, x2, 100.5)

    # outputs
    box("Metal4", 21.0, 93.0, 22.5, MUX_HEIGHT)
    box("Metal4", 34.5, 93.0, 36.0, MUX_HEIGHT)
    return cell


# -----------------------------------------------------------------------------
# Mux ports in the top cell
# -----------------------------------------------------------------------------

def mux_ports(d, top, x, names):
    """Labels of one placed mux; names maps e_p, e_n, o_p, o_n, q_p, q_n and on."""
    pins = {
        "e_p": (4.0, 5.8), "e_n": (13.55, 15.35),
        "o_p": (MUX_WIDTH - 15.35, MUX_WIDTH - 13.55), "o_n": (MUX_WIDTH - 5.8, MUX_WIDTH - 4.0),
    }
    for port, (x1, x2) in pins.items():
        d.label(top, "Metal1", names[port], x + x1, 0.0, x + x2, 0.5)
    if "on" in names:
        d.label(top, "Metal1", names["on"], x + ENABLE_STUB[0], 0.0, x + ENABLE_STUB[1], 0.5)
    d.label(top, "Metal4", names["q_p"], x + 21.0, MUX_HEIGHT - 0.5, x + 22.5, MUX_HEIGHT)
    d.label(top, "Metal4", names["q_n"], x + 34.5, MUX_HEIGHT - 0.5, x + 36.0, MUX_HEIGHT)


# -----------------------------------------------------------------------------
# Clock buffer
# -----------------------------------------------------------------------------

BUFFER_WIDTH = 96.0
CLOCK_LOAD_LENGTH = 1.63


def clock_buffer(d):
    """ck8 buffer column between the fourth and fifth mux.

    The switching pair sits under the spine with its loads above it and the
    MIM capacitors over both. The reference and shift devices fill the lower
    part, the pMOS over a widened vcc rail and the npn13G2 over a widened vss
    rail.
    """
    cell = d.layout.create_cell("ck8_buffer")

    def box(layer, *rect):
        d.box(cell, layer, *rect)

    def stack(lower, upper, *rect):
        d.stack(cell, lower, upper, *rect)

    def cuts(cut, *rect):
        d.cuts(cell, cut, *rect)

    # local supply plates
    box("TopMetal1", 0.0, VCC_BOTTOM[0], 46.0, 12.5)
    box("TopMetal1", 50.0, 10.0, BUFFER_WIDTH, VSS_RAIL[0])
    box("Metal2", 0.0, BIAS_LINE[0], BUFFER_WIDTH, BIAS_LINE[1])
    d.ptap(cell, 0.5, 22.8, 95.5, 23.8)
    for x1, x2 in ((13.0, 20.0), (31.5, 46.0), (53.0, 74.0), (81.0, 94.0)):
        stack("Metal1", "TopMetal1", x1, 22.9, x2, 23.7)

    # switching pair, tail and tail reference
    left = d.npn(cell, 10, 5.35, 45.0)
    right = d.npn(cell, 10, 29.7, 45.0)
    box("Metal3", left["e"][0], 44.0, right["e"][2], 48.3)
    cuts("Via2", *left["e"])
    cuts("Via2", *right["e"])
    tail = tail_rows(d, cell, 1000, 50, 51.0)
    box("Metal3", 51.0, 31.5, 70.0, 42.3)
    box("Metal3", 40.0, 36.5, 52.5, 48.3)
    cuts("Via2", 51.2, 31.5, 70.0, 35.6)
    cuts("Via2", 51.2, 38.0, 70.0, 42.1)
    stack("Metal2", "TopMetal1", 53.0, 26.4, 74.5, 30.5)
    stack("Metal2", "TopMetal1", 80.5, 26.4, 94.0, 30.5)
    stack("Metal2", "Metal5", 54.0, 43.3, 74.5, 47.2)

    # substrate tie over the tail, as over the muxes' tails: without it the
    # middle of the upper row's top edge is 24 um from the tie below the
    # lower row (latch-up rule LU.b: 20 um); Metal2 straps join it to the
    # upper row's source bar
    d.ptap(cell, 52.0, 48.4, 95.5, 49.2)
    for x1 in (56.0, 72.0, 88.0):
        box("Metal1", x1, 48.5, x1 + 1.4, 49.1)
        cuts("Via1", x1, 48.5, x1 + 1.4, 49.1)
        box("Metal2", x1, 47.0, x1 + 1.4, 49.1)
    mirror = d.mos(cell, "nmosHV", 100, 0.5, 10, 38.6, 26.0)
    box("TGO", 0.5, 25.1, 51.5, 36.52)
    box("Metal1", mirror["g"][0], mirror["g"][1], tail["g"][2], mirror["g"][3])
    box("Metal2", mirror["d"][2], mirror["d"][1], 49.9, mirror["d"][3])
    stack("Metal2", "TopMetal1", 39.0, 26.4, 47.5, 30.5)
    stack("Metal1", "Metal3", 48.5, 25.1, 49.9, 25.74)
    box("Metal3", 48.5, 25.1, 49.9, 35.6)
    cuts("Via2", 48.5, 31.5, 49.9, 35.6)

    # bias-fed nMOS: gate reference, shift and tail-gate sink
    reference = d.mos(cell, "nmosHV", 20, 1, 2, 0.8, 26.0)
    shift = d.mos(cell, "nmosHV", 20, 1, 2, 5.1, 26.0)
    sink = d.mos(cell, "nmosHV", 200, 1, 20, 9.4, 26.0)
    for device in (reference, shift, sink):
        box("Metal1", device["g"][0], BIAS_LINE[0], device["g"][2], device["g"][3])
        cuts("Via1", device["g"][0], BIAS_LINE[0], device["g"][2], BIAS_LINE[1])
    for x1, x2 in ((2.9, 3.8), (7.2, 8.1), (12.0, 21.0), (30.8, 37.0)):
        stack("Metal2", "TopMetal1", x1, 26.4, x2, 30.5)
    box("Metal2", sink["d"][2], sink["d"][1], mirror["d"][0], sink["d"][3])

    # ck8 inputs
    for x1, x2, base in ((21.9, 22.9, left["b"]), (28.8, 29.8, right["b"])):
        box("Metal1", x1, 42.2, x2, base[3])
        stack("Metal1", "Metal4", x1, 42.2, x2, 43.2)
        box("Metal4", x1, 0.0, x2, 43.2)

    # collectors, loads and the spine
    box("Metal1", left["c"][0], left["c"][1], left["c"][2], 54.87)
    box("Metal1", right["c"][0], right["c"][1], right["c"][2], 54.87)
    stack("Metal1", "Metal4", 5.0, SPINE_N[0] + 0.05, 22.5, SPINE_N[1] - 0.05)
    stack("Metal1", "Metal4", 29.3, SPINE_P[0] + 0.05, 46.8, SPINE_P[1] - 0.05)
    load = d.rppd(cell, 20, CLOCK_LOAD_LENGTH, 3.7, 55.0)
    d.rppd(cell, 20, CLOCK_LOAD_LENGTH, 28.05, 55.0)
    d.rppd(cell, 20, 5.265, 15.85, 59.0)
    box("Metal1", 3.72, 53.6, 23.68, 54.87)
    box("Metal1", 28.07, 53.6, 48.03, 54.87)
    box("Metal1", 3.72, load["top"][1], 48.03, 58.87)
    box("Metal1", 15.87, 64.395, 35.83, 65.6)
    stack("Metal1", "Metal5", 16.0, 64.8, 35.7, 65.6)

    # capacitors: five on the shift node, one on the tail gate
    columns = (1.0, 27.6, 54.2)
    for row in (44.0, 66.4):
        for column in columns:
            d.place(cell, "cmim", {"w": "20u", "l": "20u"}, column, row)
    box("Metal5", 0.4, 43.4, 21.6, 64.6)
    box("Metal5", 27.0, 43.4, 48.2, 64.6)
    box("Metal5", 0.4, 64.6, 48.2, 65.8)
    box("Metal5", 0.4, 65.8, 74.8, 100.5)
    cuts("TopVia1", 0.4, 98.9, 74.8, 100.5)
    box("Metal5", 53.6, 30.0, 74.8, 64.6)
    stack("Metal1", "TopMetal1", 22.4, 57.0, 26.2, 58.8)
    box("TopMetal1", 20.45, 55.18, 28.15, 59.12)
    box("TopMetal1", 20.45, 72.0, 28.15, 80.0)
    box("TopMetal1", 47.05, 72.0, 54.75, 80.0)
    box("TopMetal1", 8.0, 63.45, 14.0, 66.95)
    stack("Metal1", "TopMetal1", 75.6, 55.0, 79.0, 59.0)
    box("TopMetal1", 73.65, 54.68, 75.6, 59.32)
    box("Metal3", 75.6, 25.1, 79.0, 59.0)
    stack("Metal1", "Metal3", 75.6, 25.1, 79.0, 25.74)

    # pMOS: tail-gate source, drain source, reference diode and its copy
    box("NWell", 0.0, 2.6, 46.0, 17.0)
    copy = d.mos(cell, "pmosHV", 240, 0.5, 24, 0.8, 4.0)
    follower_load = d.mos(cell, "pmosHV", 24, 0.5, 3, 31.0, 4.0)
    level = d.mos(cell, "pmosHV", 24, 0.5, 3, 35.0, 4.0)
    diode = d.mos(cell, "pmosHV", 24, 0.5, 3, 39.0, 4.0)
    box("TGO", 0.5, 3.1, 42.3, 14.52)
    d.place(cell, "ntap1", {"w": "1u", "l": "10u"}, 43.5, 4.0)
    stack("Metal1", "TopMetal1", 43.6, 4.3, 44.4, 9.8)
    d.place(cell, "ntap1", {"w": "20u", "l": "1u"}, 1.0, 15.2)
    stack("Metal1", "Metal3", 1.5, 15.3, 2.5, 16.1)
    box("Metal3", 1.5, 8.0, 2.5, 16.1)
    stack("Metal2", "TopMetal1", 1.0, 4.4, 4.6, 8.5)
    stack("Metal2", "TopMetal1", 7.2, 4.4, 21.0, 8.5)
    box("Metal2", follower_load["s"][0], follower_load["s"][1], diode["s"][2], diode["s"][3])
    stack("Metal2", "TopMetal1", 31.1, 4.4, 38.8, 7.5)
    box("Metal1", copy["g"][0], copy["g"][1], follower_load["g"][2], copy["g"][3])
    box("Metal1", level["g"][0], level["g"][1], diode["g"][2], diode["g"][3])

    # gate reference: diode drain to the gates, and down to its nMOS
    stack("Metal1", "Metal3", 39.2, 2.6, 40.5, 3.74)
    box("Metal3", 39.2, 2.6, 40.5, 21.8)
    cuts("Via2", 39.2, 8.5, 40.5, 11.6)
    box("Metal2", 1.0, 21.0, 40.5, 21.8)
    cuts("Via2", 39.2, 21.0, 40.5, 21.8)
    box("Metal3", 1.0, 21.0, 2.5, 35.6)
    cuts("Via2", 1.0, 21.0, 2.5, 21.8)
    cuts("Via2", 1.0, 31.5, 2.5, 35.6)

    # pMOS gate shift: its nMOS, the pMOS gates and the shift resistor
    stack("Metal1", "Metal5", 5.2, 2.6, 6.6, 3.74)
    box("Metal3", 5.2, 2.6, 6.6, 35.6)
    cuts("Via2", 5.2, 31.5, 6.6, 35.6)
    box("Metal5", 5.2, 2.6, 48.2, 3.4)
    d.rppd(cell, 0.5, 9.6, 47.5, 5.0)
    box("Metal1", 47.3, 2.6, 48.2, 4.87)
    stack("Metal1", "Metal5", 47.3, 2.6, 48.2, 3.4)

    # tail gate from the copy pMOS
    box("Metal3", 10.0, 9.5, 11.4, 35.6)
    cuts("Via2", 10.0, 9.5, 11.4, 13.6)
    cuts("Via2", 10.0, 31.5, 11.4, 35.6)

    # Vbe reference and follower
    level_shift = d.npn(cell, 1, 56.0, 15.0)
    replica = d.npn(cell, 1, 64.5, 15.0)
    follower = d.npn(cell, 1, 73.0, 15.0)
    for device, x1, x2 in ((level_shift, 54.0, 54.8), (replica, 62.3, 63.1)):
        box("Metal1", x1, device["b"][1], x2, device["c"][3])
        box("Metal1", x1, device["b"][1], device["b"][0], device["b"][3])
        box("Metal1", x1, device["c"][1], device["c"][0], device["c"][3])
    box("Metal2", level_shift["e"][0], level_shift["e"][1], 63.1, 15.0)
    cuts("Via1", 62.3, level_shift["e"][1], 63.1, 15.0)
    stack("Metal2", "TopMetal1", 63.6, 14.3, 65.4, 15.7)

    # shifted gate: level pMOS drain to both bases
    stack("Metal2", "Metal4", 35.2, 8.5, 37.8, 11.6)
    box("Metal4", 35.2, 10.6, 54.8, 11.6)
    box("Metal1", 54.0, 10.6, 54.8, 13.74)
    stack("Metal1", "Metal4", 54.0, 10.6, 54.8, 11.6)
    box("Metal1", 54.0, 10.6, 73.0, 11.4)
    box("Metal1", 72.2, 10.6, 73.0, follower["b"][3])

    # follower collector node
    stack("Metal2", "Metal4", 31.2, 8.5, 33.8, 11.6)
    box("Metal4", 31.2, 8.5, 33.8, 18.3)
    box("Metal4", 31.2, 17.5, 73.9, 18.3)
    box("Metal1", follower["c"][0], follower["c"][1], follower["c"][2], 18.3)
    stack("Metal1", "Metal4", 72.1, 17.5, 73.9, 18.3)
    box("Metal1", 47.3, 14.73, 48.2, 18.3)
    stack("Metal1", "Metal4", 47.3, 17.5, 48.2, 18.3)

    # follower emitter resistor, turned along x
    device = d.layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "29.5u"})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(1, False, 83.0, 5.0)))
    box("Metal2", follower["e"][0], follower["e"][1], 84.0, 15.0)
    box("Metal2", 83.2, 5.0, 84.0, 15.0)
    box("Metal1", 83.13, 5.0, 84.0, 6.0)
    cuts("Via1", 83.2, 5.0, 84.0, 6.0)
    box("Metal1", 52.3, 5.0, 53.37, 6.0)
    stack("Metal1", "Metal2", 52.3, 5.0, 53.3, 6.0)
    box("Metal2", 52.3, 5.0, 53.3, 13.3)
    stack("Metal2", "TopMetal1", 52.3, 12.3, 53.3, 13.3)
    return cell


# -----------------------------------------------------------------------------
# Tail bias copy
# -----------------------------------------------------------------------------

COPY_WIDTH = 20.0
COPY_PMOS_Y = 84.0
BIAS_IN = (21.5, 22.3)
BIAS_RETURN = (26.5, 27.5)


def bias_copy(d):
    """Column at the block's left end, with the converter and the local diode
    on the tail row and the pMOS mirror under the top vcc rail.
    """
    cell = d.layout.create_cell("bias_copy")

    def box(layer, *rect):
        d.box(cell, layer, *rect)

    def stack(lower, upper, *rect):
        d.stack(cell, lower, upper, *rect)

    def cuts(cut, *rect):
        d.cuts(cell, cut, *rect)

    # local diode and converter
    diode = d.mos(cell, "nmosHV", 60, 0.5, 6, 1.0, TAIL_LOW, drain_low=True)
    converter = d.mos(cell, "nmosHV", 20, 0.5, 2, 9.0, TAIL_LOW)
    box("TGO", 0.73, TAIL_LOW - 0.9, 11.33, TAIL_LOW + 10.52)

    # local tail line from the diode to the first mux
    box("Metal2", 0.0, BIAS_LINE[0], COPY_WIDTH, BIAS_LINE[1])
    box("Metal1", diode["g"][0], BIAS_LINE[0], diode["g"][2], diode["g"][3])
    cuts("Via1", diode["g"][0], BIAS_LINE[0], diode["g"][2], BIAS_LINE[1])
    box("Metal2", diode["d"][0], BIAS_LINE[0], diode["d"][0] + 1.0, diode["d"][1])
    stack("Metal2", "TopMetal1", 1.2, diode["s"][1], 6.4, diode["s"][3])

    # substrate tie
    d.ptap(cell, 0.5, 22.8, 8.0, 23.8)
    stack("Metal1", "TopMetal1", 1.0, 22.9, 7.5, 23.7)

    # converter gate from the bias pin
    box("Metal1", converter["g"][0], BIAS_IN[0], 10.0, converter["g"][3])
    cuts("Via1", converter["g"][0], BIAS_IN[0], 10.0, BIAS_IN[1])
    box("Metal2", 0.0, BIAS_IN[0], 10.0, BIAS_IN[1])

    # converter source to the bias return pin
    stack("Metal2", "Metal3", 9.0, converter["s"][1], 11.0, converter["s"][3])
    box("Metal3", 0.0, BIAS_RETURN[0], 11.0, BIAS_RETURN[1])

    # pMOS mirror in its well
    mirror = d.mos(cell, "pmosHV", 20, 1, 2, 1.0, COPY_PMOS_Y, drain_low=True)
    copy = d.mos(cell, "pmosHV", 60, 1, 6, 6.0, COPY_PMOS_Y, drain_low=True)
    box("NWell", 0.0, COPY_PMOS_Y - 2.4, 18.5, COPY_PMOS_Y + 12.0)
    box("TGO", 0.3, COPY_PMOS_Y - 0.9, 15.3, COPY_PMOS_Y + 10.8)
    d.place(cell, "ntap1", {"w": "1u", "l": "10u"}, 16.2, COPY_PMOS_Y)
    box("Metal1", mirror["g"][0], mirror["g"][1], copy["g"][2], mirror["g"][3])
    box("Metal2", mirror["s"][0], mirror["s"][1], 17.1, 100.5)
    stack("Metal1", "Metal2", 16.3, COPY_PMOS_Y + 5.5, 17.1, COPY_PMOS_Y + 9.5)
    stack("Metal2", "TopMetal1", 1.0, 98.9, 17.1, 100.4)

    # mirror diode and the converter drain
    stack("Metal1", "Metal3", 1.0, COPY_PMOS_Y - 1.4, 2.0, mirror["g"][3])
    box("Metal3", 1.0, COPY_PMOS_Y - 2.4, 2.0, mirror["d"][3])
    cuts("Via2", 1.0, mirror["d"][1], 2.0, mirror["d"][3])
    box("Metal3", 1.0, COPY_PMOS_Y - 2.4, 11.0, COPY_PMOS_Y - 1.4)
    stack("Metal2", "Metal3", 9.0, converter["d"][1], 11.0, converter["d"][3])
    box("Metal3", 9.0, converter["d"][1], 11.0, COPY_PMOS_Y - 1.4)

    # copy drain down to the local tail line
    box("Metal3", 12.5, BIAS_LINE[0], 13.5, copy["d"][3])
    cuts("Via2", 12.5, copy["d"][1], 13.5, copy["d"][3])
    cuts("Via2", 12.5, BIAS_LINE[0], 13.5, BIAS_LINE[1])
    return cell


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------

MARGIN = 8.0
TAPS = ("pre", "main", "post", "post2")
MUX_X = MARGIN + COPY_WIDTH
BUFFER_X = MUX_X + len(TAPS) * MUX_WIDTH
BLOCK_WIDTH = 2 * MARGIN + COPY_WIDTH + 2 * len(TAPS) * MUX_WIDTH + BUFFER_WIDTH


def mux_places():
    """(x, tap, bit) of each mux: MSB muxes left of the buffer, LSB right."""
    places = []
    for side, bit in enumerate(("msb", "lsb")):
        for k, tap in enumerate(TAPS):
            x = MUX_X + k * MUX_WIDTH + side * (len(TAPS) * MUX_WIDTH + BUFFER_WIDTH)
            places.append((x, tap, bit))
    return places


# -----------------------------------------------------------------------------
# Enable tracks
# -----------------------------------------------------------------------------

ENABLE_TRACK_Y = 12.5      # first tap's Metal4 track, the next one 1 um higher
ENABLE_CROSSING_Y = 17.0   # Metal5 over the buffer, clear of its Metal5 pads
ENABLE_TURN = (3.0, 80.0)  # buffer x of the turns, 2 um apart


def enable_tracks(d, top):
    """Each tap's enable from its MSB mux's stub to its LSB mux's stub.

    The tracks run on Metal4 over the muxes and go up to Metal5 over the
    buffer, whose ck8 inputs rise on Metal4. The later taps turn first on the
    left and last on the right, so no two tracks cross on Metal5.
    """
    places = {(tap, bit): x for x, tap, bit in mux_places()}
    last = len(TAPS) - 1
    for k, tap in enumerate(TAPS):
        y = ENABLE_TRACK_Y + k
        high = ENABLE_CROSSING_Y + k
        left = BUFFER_X + ENABLE_TURN[0] + 2 * (last - k)
        right = BUFFER_X + ENABLE_TURN[1] + 2 * k
        start = places[(tap, "msb")] + ENABLE_STUB[0]
        end = places[(tap, "lsb")] + ENABLE_STUB[1]
        for x in (places[(tap, "msb")], places[(tap, "lsb")]):
            d.stack(top, "Metal1", "Metal4", x + ENABLE_STUB[0], y, x + ENABLE_STUB[1], y + 0.5)
        d.box(top, "Metal4", start, y, left + 0.5, y + 0.5)
        d.box(top, "Metal4", right, y, end, y + 0.5)
        for x in (left, right):
            d.stack(top, "Metal4", "Metal5", x, y, x + 0.5, y + 0.5)
            d.box(top, "Metal5", x, y, x + 0.5, high + 0.5)
        d.box(top, "Metal5", left, high, right + 0.5, high + 0.5)


def final_stage(d):
    top = d.layout.create_cell("final_stage")
    mux = final_mux(d)
    buffer = clock_buffer(d)
    copy = bias_copy(d)
    top.insert(db.DCellInstArray(buffer.cell_index(), db.DTrans(BUFFER_X, 0.0)))
    top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(MARGIN, 0.0)))
    for x, tap, bit in mux_places():
        top.insert(db.DCellInstArray(mux.cell_index(), db.DTrans(x, 0.0)))
        names = {"e_p": f"{tap}e{bit}_p", "e_n": f"{tap}e{bit}_n",
                 "o_p": f"{tap}o{bit}_p", "o_n": f"{tap}o{bit}_n",
                 "q_p": f"{tap}{bit}_p", "q_n": f"{tap}{bit}_n"}
        if bit == "msb":
            names["on"] = f"on_{tap}"
        mux_ports(d, top, x, names)
    enable_tracks(d, top)

    # supplies: vcc rails top and bottom joined at both ends, vss between
    right = BLOCK_WIDTH - 0.5
    d.box(top, "TopMetal1", 0.5, VCC_BOTTOM[0], right, VCC_BOTTOM[1])
    d.box(top, "TopMetal1", 0.5, VCC_TOP[0], right, VCC_TOP[1])
    d.box(top, "TopMetal1", 0.5, VCC_BOTTOM[0], 5.5, VCC_TOP[1])
    d.box(top, "TopMetal1", right - 5.0, VCC_BOTTOM[0], right, VCC_TOP[1])
    d.box(top, "TopMetal1", MARGIN - 0.5, VSS_RAIL[0], BLOCK_WIDTH - MARGIN + 0.5, VSS_RAIL[1])
    for x1, x2 in ((MARGIN - 0.5, BUFFER_X - 0.1), (BUFFER_X + BUFFER_WIDTH, BLOCK_WIDTH - MARGIN + 0.5)):
        d.box(top, "TopMetal1", x1, VSS_RAIL[1] - 1.0, x2, VSS_UPPER)

    # TopMetal2 straps over the rails, pins at both ends
    # The straps stay under 30 um wide, so they need no slits, and 5 um apart.
    for y1, y2 in (VCC_STRAP_BOTTOM, VCC_STRAP_TOP):
        d.box(top, "TopMetal2", 0.5, y1, right, y2)
        for x1, x2 in ((0.5, 5.5), (right - 5.0, right)):
            d.label(top, "TopMetal2", "vcc", x1, y1, x2, y2)
    d.box(top, "TopMetal2", 0.5, VSS_RAIL[0], right, VSS_UPPER)
    for x1, x2 in ((0.5, 5.5), (right - 5.0, right)):
        d.label(top, "TopMetal2", "vss", x1, VSS_RAIL[0], x2, VSS_UPPER)
    d.cuts(top, "TopVia2", 0.5, VCC_BOTTOM[0], right, VCC_BOTTOM[1])
    d.cuts(top, "TopVia2", 0.5, VCC_TOP[0], right, VCC_TOP[1])
    d.cuts(top, "TopVia2", MARGIN - 0.5, VSS_RAIL[0], BUFFER_X - 0.1, VSS_UPPER)
    d.cuts(top, "TopVia2", BUFFER_X - 0.1, VSS_RAIL[0], BUFFER_X + BUFFER_WIDTH, VSS_RAIL[1])
    d.cuts(top, "TopVia2", BUFFER_X + BUFFER_WIDTH, VSS_RAIL[0], BLOCK_WIDTH - MARGIN + 0.5, VSS_UPPER)

    # global bias line and its ground return, in at the left end
    d.box(top, "Metal2", 0.5, BIAS_IN[0], MARGIN + 0.5, BIAS_IN[1])
    d.box(top, "Metal3", 0.5, BIAS_RETURN[0], MARGIN + 0.5, BIAS_RETURN[1])
    d.label(top, "Metal2", "bias", 0.5, BIAS_IN[0], 1.0, BIAS_IN[1])
    d.label(top, "Metal3", "bias_vss", 0.5, BIAS_RETURN[0], 1.0, BIAS_RETURN[1])

    # c8f spine, the buffer at its centre
    for y1, y2 in (SPINE_N, SPINE_P):
        d.box(top, "Metal4", MARGIN, y1, BLOCK_WIDTH - MARGIN, y2)

    # ck8 inputs
    d.label(top, "Metal4", "ck8_p", BUFFER_X + 21.9, 0.0, BUFFER_X + 22.9, 0.5)
    d.label(top, "Metal4", "ck8_n", BUFFER_X + 28.8, 0.0, BUFFER_X + 29.8, 0.5)
    return top


def main(argv):
    if len(argv) != 2:
        print("usage: final_stage.py OUTPUT.gds", file=sys.stderr)
        return 2
    drawing = Drawing()
    final_stage(drawing)
    os.makedirs(os.path.dirname(os.path.abspath(argv[1])), exist_ok=True)
    drawing.layout.write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
