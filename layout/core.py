# Alfrec core layout

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

OUT = os.environ.get("CORE_GDS_DIR", "build/gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Metal3": (30, 0), "Via2": (29, 0), "Metal4": (50, 0), "Via3": (49, 0),
    "Metal5": (67, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
PIN = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}

# Via cut size, space and metal enclosure for each cut layer
# The space is the kit's larger one for arrays above 3 x 3 (V1.b1 to V4.b1), so any array passes.
CUTS = {
    "Via1": ("Metal1", "Metal2", 0.19, 0.29, 0.06),
    "Via2": ("Metal2", "Metal3", 0.19, 0.29, 0.06),
    "Via3": ("Metal3", "Metal4", 0.19, 0.29, 0.06),
    "Via4": ("Metal4", "Metal5", 0.19, 0.29, 0.06),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.42, 0.42),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer(name)).insert(box(x0, y0, x1, y1))

    def cuts(self, cut, x0, y0, x1, y1):
        lower, upper, size, space, enclosure = CUTS[cut]
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        columns = max(1, int((x1 - x0 - 2 * enclosure + space) // (size + space)))
        rows = max(1, int((y1 - y0 - 2 * enclosure + space) // (size + space)))
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        start_x = round((x0 + x1 - span_x) / 2, 3)
        start_y = round((y0 + y1 - span_y) / 2, 3)
        for i in range(columns):
            for j in range(rows):
                cx = start_x + i * (size + space)
                cy = start_y + j * (size + space)
                self.rect(cut, cx, cy, cx + size, cy + size)

    def stack(self, bottom, top, x0, y0, x1, y1):
        first, last = STACK.index(bottom), STACK.index(top)
        for index in range(first, last + 1):
            self.rect(STACK[index], x0, y0, x1, y1)
        for index in range(first, last):
            self.cuts(CUT_ABOVE[STACK[index]], x0, y0, x1, y1)

    def pcell(self, name, params, x, y, mirror=False, rotate=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.Trans(rotate, mirror, um(x), um(y))
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell

    def name(self, metal, net, x, y):
        text = db.Text(net, db.Trans(um(x), um(y)))
        self.cell.shapes(self.layout.layer(PIN[metal], 25)).insert(text)

    def label(self, metal, name, x0, y0, x1, y1):
        number = PIN[metal]
        self.cell.shapes(self.layout.layer(number, 2)).insert(box(x0, y0, x1, y1))
        text = db.Text(name, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2)))
        self.cell.shapes(self.layout.layer(number, 2)).insert(text)
        self.cell.shapes(self.layout.layer(number, 25)).insert(text)


def shapes_of(layout, cell, name):
    number, datatype = LAYERS[name]
    region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
    boxes = [polygon.bbox() for polygon in region.merged().each()]
    return sorted(([b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000] for b in boxes),
                  key=lambda b: b[0])


def mos(canvas, kind, w, l, ng, x, y, drain_outer=False):
    """HV MOS with sources on a Metal2 bar above, drains on one below, gates on Metal1 under it.

    With drain_outer and an even ng, the drains take both outer strips and the sources only inner
    ones, which keeps the source junction small.
    """
    name = "pmosHV" if kind == "pmos" else "nmosHV"
    params = {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}
    cell = canvas.pcell(name, params, x, y)
    strips = shapes_of(canvas.layout, cell, "Metal1")
    gates = shapes_of(canvas.layout, cell, "GatPoly")
    active = shapes_of(canvas.layout, cell, "Activ")[0]
    top = active[3]
    assert not drain_outer or ng % 2 == 0
    up = 1 if drain_outer else 0

    # Pull strips out of the active and land a via pad on each
    for index, strip in enumerate(strips):
        cx = (strip[0] + strip[2]) / 2
        if index % 2 == up:
            canvas.rect("Metal1", x + strip[0], y + top, x + strip[2], y + top + 0.6)
            canvas.rect("Metal1", x + cx - 0.145, y + top + 0.3, x + cx + 0.145, y + top + 0.6)
            canvas.cuts("Via1", x + cx - 0.145, y + top + 0.3, x + cx + 0.145, y + top + 0.6)
        else:
            canvas.rect("Metal1", x + strip[0], y - 0.6, x + strip[2], y)
            canvas.rect("Metal1", x + cx - 0.145, y - 0.6, x + cx + 0.145, y - 0.3)
            canvas.cuts("Via1", x + cx - 0.145, y - 0.6, x + cx + 0.145, y - 0.3)
    sources = [s for i, s in enumerate(strips) if i % 2 == up]
    drains = [s for i, s in enumerate(strips) if i % 2 != up]
    source = [x + sources[0][0] - 0.1, y + top + 0.25, x + sources[-1][2] + 0.1, y + top + 0.65]
    drain = [x + drains[0][0] - 0.1, y - 0.65, x + drains[-1][2] + 0.1, y - 0.25]
    canvas.rect("Metal2", *source)
    canvas.rect("Metal2", *drain)

    # Tie the gate fingers under the drain bar
    for gate in gates:
        canvas.rect("GatPoly", x + gate[0], y - 1.3, x + gate[2], y + gate[1])
    canvas.rect("GatPoly", x + gates[0][0], y - 1.3, x + gates[-1][2], y - 0.9)
    for gate in gates:
        cx = (gate[0] + gate[2]) / 2
        canvas.rect("Cont", x + cx - 0.08, y - 1.18, x + cx + 0.08, y - 1.02)
    gate_bar = [x + gates[0][0], y - 1.25, x + gates[-1][2], y - 0.95]
    canvas.rect("Metal1", *gate_bar)

    # Keep the poly bar under thick oxide
    canvas.rect("ThickGateOx", x + active[0] - 0.62, y - 1.62, x + active[2] + 0.62, y + top + 0.62)
    outline = [x + active[0], y + active[1], x + active[2], y + active[3]]
    return {"s": source, "d": drain, "g": gate_bar, "active": outline}


def ntap_under(canvas, device, bottom, height=1.0):
    """Add an n-well tap below a PMOS, with the well stretched over it."""
    x0, _, x1, _ = device["active"]
    width = round(x1 - x0 - 0.2, 2)
    canvas.pcell("ntap1", {"w": f"{width}u", "l": f"{height}u"}, x0 + 0.1, bottom)
    metal = [x0 + 0.18, bottom + 0.03, x0 + 0.1 + width - 0.08, bottom + height - 0.03]
    # A tap under thick oxide needs 0.62 um of well around it (NW.e1)
    canvas.rect("NWell", x0 - 0.62, bottom - 0.62, x1 + 0.62, device["active"][3] + 0.62)
    canvas.rect("ThickGateOx", x0 - 0.62, bottom - 0.62, x1 + 0.62, device["active"][3] + 0.62)
    return metal


def ptap(canvas, x0, y0, x1, y1):
    """Substrate tie strip with its Metal1."""
    canvas.pcell("ptap1", {"w": f"{round(x1 - x0, 3)}u", "l": f"{round(y1 - y0, 3)}u"}, x0, y0)
    canvas.rect("Metal1", x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)


def tie_ring(canvas, x0, y0, x1, y1):
    """Substrate ties 1 um wide around a box, on one Metal1 ring."""
    # Keep the strips' actives 0.5 um apart, because overlapping PCells draw broken ties
    ptap(canvas, x0, y0, x1, y0 + 1.0)
    ptap(canvas, x0, y1 - 1.0, x1, y1)
    ptap(canvas, x0, y0 + 1.5, x0 + 1.0, y1 - 1.5)
    ptap(canvas, x1 - 1.0, y0 + 1.5, x1, y1 - 1.5)
    for side in ([x0, y0, x1, y0 + 1.0], [x0, y1 - 1.0, x1, y1],
                 [x0, y0, x0 + 1.0, y1], [x1 - 1.0, y0, x1, y1]):
        canvas.rect("Metal1", side[0] + 0.08, side[1] + 0.08, side[2] - 0.08, side[3] - 0.08)


# ---------------------------------------------------------------------------------------------
# Multiplier

PUMP_SIDE = 44.7             # every pump cmim, 3 pF
PUMP_PLATE = 0.6             # Metal5 beyond the MIM (MIM.c)
PITCH = PUMP_SIDE + 4.4      # stage and pump capacitor pitch
DIODE = {"w": 50, "l": 0.5, "ng": 6}   # even ng, so the source takes only inner strips
FINGER = round(DIODE["w"] / DIODE["ng"], 2)
DIODE_X = (8.0, 22.0)        # diode A and diode B inside a stage
ROW_Y = PUMP_SIDE + 5.4      # bottom of the diode actives
STORE_Y = ROW_Y + 15.0       # storage cmim, above the diodes
A_VIA_X = 16.6               # a_k stack up to the coupling cmim
B_VIA_X = 33.0               # b_k stack up to the storage cmim
RING = (-2.5, ROW_Y - 6.0, PITCH - 2.5, ROW_Y + 16.5)   # substrate ring around the first stage


def diode(canvas, x, y, flip):
    """Diode-connected HV PMOS with gate, drain and n-well tap on one Metal2 plate."""
    sub = canvas.layout.create_cell("diode")
    inner = Canvas(canvas.layout, sub)
    device = mos(inner, "pmos", DIODE["w"], DIODE["l"], DIODE["ng"], 0, 0, drain_outer=DIODE["ng"] % 2 == 0)
    tap = ntap_under(inner, device, -2.7)
    drain = [min(device["d"][0], tap[0]), -2.7, max(device["d"][2], tap[2]), device["d"][3]]
    inner.rect("Metal2", *drain)
    inner.cuts("Via1", max(device["d"][0], device["g"][0]) + 0.1, device["g"][1],
               min(device["d"][2], device["g"][2]) - 0.1, device["g"][3])
    inner.cuts("Via1", tap[0], tap[1], tap[2], tap[3])
    inner.rect("Metal1", *tap)
    height = device["active"][3]
    if flip:
        trans = db.Trans(db.Trans.M0, um(x), um(y + height))
        def mapped(b):
            return [x + b[0], y + height - b[3], x + b[2], y + height - b[1]]
    else:
        trans = db.Trans(um(x), um(y))
        def mapped(b):
            return [x + b[0], y + b[1], x + b[2], y + b[3]]
    canvas.cell.insert(db.CellInstArray(sub.cell_index(), trans))
    return {"s": mapped(device["s"]), "d": mapped(drain)}


def stage_cell(layout):
    cell = layout.create_cell("stage")
    canvas = Canvas(layout, cell)

    # Coupling cmim, bottom plate on rfin
    canvas.pcell("cmim", {"w": f"{PUMP_SIDE}u", "l": f"{PUMP_SIDE}u"}, (PITCH - PUMP_SIDE) / 2, 0)

    # Diode A (b_k-1 to a_k) and diode B (a_k to b_k), B flipped so a_k meets below
    diode_a = diode(canvas, DIODE_X[0], ROW_Y, flip=False)
    diode_b = diode(canvas, DIODE_X[1], ROW_Y, flip=True)

    # a_k strap and its stack to the coupling cmim's top plate
    strap_y = (diode_b["s"][1], diode_b["s"][3])
    canvas.rect("Metal2", diode_a["d"][0], strap_y[0], diode_b["s"][2], strap_y[1])
    center = (strap_y[0] + strap_y[1]) / 2
    canvas.stack("Metal2", "TopMetal1", A_VIA_X - 0.9, center - 0.9, A_VIA_X + 0.9, center + 0.9)
    canvas.rect("TopMetal1", A_VIA_X - 0.9, PUMP_SIDE - 2.0, A_VIA_X + 0.9, center + 0.9)

    # b_k-1 from the left edge, b_k to the right edge
    link_y = (diode_a["s"][1], diode_a["s"][3])
    canvas.rect("Metal2", 0, link_y[0], diode_a["s"][2], link_y[1])
    canvas.rect("Metal2", diode_b["d"][0], link_y[0], PITCH, link_y[1])
    center = (link_y[0] + link_y[1]) / 2
    canvas.stack("Metal2", "TopMetal1", B_VIA_X - 0.9, center - 0.9, B_VIA_X + 0.9, center + 0.9)
    canvas.rect("TopMetal1", B_VIA_X - 0.9, center - 0.9, B_VIA_X + 0.9, STORE_Y + 2.0)
    return cell


def multiplier(layout):
    top = layout.create_cell("multiplier")
    canvas = Canvas(layout, top)
    stage = stage_cell(layout)
    store = layout.create_cell("cmim", "SG13_dev", {"w": f"{PUMP_SIDE}u", "l": f"{PUMP_SIDE}u"})
    offset = (PITCH - PUMP_SIDE) / 2

    # Four stages and three storage cmim on one pitch; b4 is the rail
    for k in range(4):
        top.insert(db.CellInstArray(stage.cell_index(), db.Trans(um(k * PITCH), 0)))
    for k in range(3):
        top.insert(db.CellInstArray(store.cell_index(), db.Trans(um(k * PITCH + offset), um(STORE_Y))))

    # rfin bridges between coupling plates, vss bridges between storage plates
    for k in range(3):
        left = k * PITCH + offset + PUMP_SIDE + PUMP_PLATE
        right = (k + 1) * PITCH + offset - PUMP_PLATE
        canvas.rect("Metal5", left, -PUMP_PLATE, right, 4.0)
        if k < 2:
            canvas.rect("Metal5", left, STORE_Y + PUMP_SIDE - 4.0, right, STORE_Y + PUMP_SIDE + PUMP_PLATE)

    # Substrate ring around the first stage, a1 swings below vss at +10 dBm
    x0, y0, x1, y1 = RING
    tie_ring(canvas, *RING)

    # b0 is vss: the first diode's source reaches the ring's left side
    link_y = (ROW_Y + FINGER + 0.25, ROW_Y + FINGER + 0.65)
    canvas.rect("Metal2", x0 + 0.08, link_y[0], 0.0, link_y[1])
    canvas.cuts("Via1", x0 + 0.08, link_y[0], x0 + 0.92, link_y[1])

    # vss up to the storage plates on the ring's top left corner
    canvas.rect("Metal5", x0 + 0.08, y1 - 0.92, offset - PUMP_PLATE + 0.5, STORE_Y + 4.0)
    canvas.stack("Metal1", "Metal5", x0 + 0.08, y1 - 0.92, x0 + 2.5, y1 - 0.08)

    # Ports on metal, in schematic order
    canvas.label("Metal5", "rfin", offset - PUMP_PLATE, 10.0, offset, 12.0)
    rail_x = 3 * PITCH + B_VIA_X
    canvas.label("TopMetal1", "rail", rail_x - 0.9, STORE_Y, rail_x + 0.9, STORE_Y + 2.0)
    canvas.label("Metal1", "vss", x0 + 0.08, y0 + 5.0, x0 + 0.92, y0 + 7.0)

    # Name the pump nodes, which the rail benches probe
    for k in range(4):
        canvas.name("TopMetal1", f"a{k + 1}", k * PITCH + A_VIA_X, PUMP_SIDE + 2.0)
        if k < 3:
            canvas.name("TopMetal1", f"b{k + 1}", k * PITCH + B_VIA_X, STORE_Y + 1.0)
    return top


# ---------------------------------------------------------------------------------------------
# Clamp

# One row a device, in the order of the clamp's netlist. Terminals are in SPICE order
# (MOS d g s b, resistor plus minus, cmim top bottom). A changed size is an edit of its row.
CLAMP_DRIVE = [
    ("M1", "nmos", {"w": 1.25, "l": 30, "ng": 1}, ["rail", "rail", "middle", "vss"]),
    ("M2", "nmos", {"w": 1.0, "l": 20, "ng": 1}, ["middle", "middle", "gate", "vss"]),
    # pull-down folded into units that alternate ends, so each inner node joins its pair at one end
    ("R1", "rhigh", {"w": 0.5, "l": 250}, ["gate", "pull1"]),
    ("R2", "rhigh", {"w": 0.5, "l": 250}, ["pull2", "pull1"]),
    ("R3", "rhigh", {"w": 0.5, "l": 250}, ["pull2", "pull3"]),
    ("R4", "rhigh", {"w": 0.5, "l": 250}, ["pull4", "pull3"]),
    ("R5", "rhigh", {"w": 0.5, "l": 250}, ["pull4", "pull5"]),
    ("R6", "rhigh", {"w": 0.5, "l": 250}, ["pull6", "pull5"]),
    ("R7", "rhigh", {"w": 0.5, "l": 250}, ["pull6", "pull7"]),
    ("R8", "rhigh", {"w": 0.5, "l": 250}, ["vss", "pull7"]),
    ("CC", "pmos", {"w": 11, "l": 11, "ng": 1}, ["rail", "gate", "rail", "rail"]),
    ("CH", "cmim", {"w": 10, "l": 10}, ["rail", "hold"]),
    ("MH", "nmos", {"w": 10, "l": 1, "ng": 1}, ["gate", "hold", "vss", "vss"]),
    ("MI", "nmos", {"w": 10, "l": 1, "ng": 1}, ["hold", "sense", "vss", "vss"]),
    ("CS", "cmim", {"w": 7.2, "l": 7.2}, ["rail", "sense"]),
    ("RS", "rhigh", {"w": 0.5, "l": 185}, ["sense", "middle"]),
]
CLAMP_SHUNT = [
    ("M3", "nmos", {"w": 500, "l": 0.6, "ng": 10}, ["rail", "gate", "vss", "vss"]),
]

# The shunt sinks the rail's current, up to about 1 mA at +10 dBm. Its rail and vss risers,
# bars and via landings are sized for twice that at the kit's DC ratings (2 mA/um on Metal2 to
# Metal5, 0.4 mA a via).
RAIL_CURRENT = {"M3"}

RISER = 0.6                  # Metal3 riser width
RISER_WIDE = 2.0             # rail and vss risers of a device in RAIL_CURRENT
RISER_SPACE = 1.3
RISER_PITCH = 1.6            # resistor stagger
BAR_WIDE = 0.8               # added to the drain and source bars of a device in RAIL_CURRENT
TRACK = 1.0                  # Metal4 net track width
TRACK_PITCH = 2.4
DEVICE_GAP = 6.0             # between device slots, keeps wells and NBL apart
RES_PITCH = 4.0              # between resistor rows


def block(layout, name, table, ports):
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    nets = []
    for _, _, _, terminals in table:
        for net in terminals:
            if net not in nets:
                nets.append(net)

    # Devices left to right, resistors laid flat above the net tracks
    terminals = []           # (net, layer, box, riser width)
    x = 0.0
    resistors = []
    row_top = 0.0
    for device_name, kind, size, pins in table:
        if kind in ("rhigh", "rppd"):
            resistors.append((device_name, kind, size, pins))
            continue
        if kind == "cmim":
            side_w, side_l = size["w"], size["l"]
            canvas.pcell("cmim", {"w": f"{side_w}u", "l": f"{side_l}u"}, x + 1.5, 0)
            # Top plate out on TopMetal1 at the upper left, bottom plate on Metal5 at the upper right
            canvas.rect("TopMetal1", x + 1.5, side_l - 2.0, x + 3.5, side_l + 4.0)
            canvas.stack("Metal3", "TopMetal1", x + 1.5, side_l + 2.0, x + 3.5, side_l + 4.0)
            canvas.rect("Metal5", x + side_w - 1.0, side_l, x + side_w + 2.1, side_l + 4.0)
            canvas.stack("Metal3", "Metal5", x + side_w, side_l + 2.0, x + side_w + 2.1, side_l + 4.0)
            terminals.append((pins[0], [x + 1.5, side_l + 2.0, x + 3.5, side_l + 4.0], RISER))
            terminals.append((pins[1], [x + side_w, side_l + 2.0, x + side_w + 2.1, side_l + 4.0], RISER))
            row_top = max(row_top, side_l + 4.0)
            x += side_w + 3.6 + DEVICE_GAP
            continue

        device = mos(canvas, kind, size["w"], size["l"], size["ng"], x + 2.0, 3.0)
        active = device["active"]
        heavy = device_name in RAIL_CURRENT
        widths = {"g": RISER, "d": RISER_WIDE if heavy else RISER, "s": RISER_WIDE if heavy else RISER}
        slots = {}
        left = active[0] - 0.4
        for key in ("g", "d", "s"):
            slots[key] = left
            left += widths[key] + RISER_SPACE
        span_right = max(active[2] + 1.0, left + 1.5)
        bars = {"d": device["d"], "g": device["g"], "s": device["s"]}
        for key in bars:
            bars[key][2] = max(bars[key][2], span_right)
            bars[key][0] = min(bars[key][0], active[0] - 0.6)
        lands = {key: list(bar) for key, bar in bars.items()}

        # Widen the drain bar downwards clear of the gate riser, and the source bar upwards
        if heavy:
            lands["d"][1] -= BAR_WIDE
            canvas.rect("Metal2", slots["d"], lands["d"][1], bars["d"][2], bars["d"][3])
            lands["s"][3] += BAR_WIDE
            canvas.rect("Metal2", *lands["s"])
        canvas.rect("Metal2", *bars["d"])
        canvas.rect("Metal2", *bars["s"])
        canvas.rect("Metal1", *bars["g"])
        for key, index in (("d", 0), ("g", 1), ("s", 2)):
            land = [slots[key], lands[key][1], slots[key] + widths[key], lands[key][3]]
            layer = "Metal1" if key == "g" else "Metal2"
            canvas.stack(layer, "Metal3", *land)
            terminals.append((pins[index], land, widths[key]))
        if kind == "pmos":
            tap = ntap_under(canvas, device, 3.0 - 4.3)
            canvas.rect("Metal1", *tap)
            canvas.rect("Metal1", tap[0], tap[1], max(tap[2], left + RISER), tap[3])
            canvas.stack("Metal1", "Metal3", left, tap[1], left + RISER, tap[3])
            terminals.append((pins[3], [left, tap[1], left + RISER, tap[3]], RISER))
        row_top = max(row_top, lands["s"][3])
        x = max(span_right, active[2] + 1.0) + DEVICE_GAP

    row_right = x

    # Substrate ties around the row for LU.b, tied to vss at the lower left
    tie_ring(canvas, -2.0, -6.0, row_right, row_top + 2.0)
    canvas.stack("Metal1", "Metal3", -2.0 + 0.08, -5.92, -2.0 + 0.08 + RISER, -5.08)
    terminals.append(("vss", [-1.92, -5.92, -1.92 + RISER, -5.08], RISER))

    # Net tracks on Metal4 above the row
    track_y = {}
    base = row_top + 4.0
    for index, net in enumerate(nets):
        track_y[net] = base + index * TRACK_PITCH
    tracks_top = base + len(nets) * TRACK_PITCH

    # Resistors lie flat above the tracks, ends staggered so their risers stay apart
    for index, (_, kind, size, pins) in enumerate(resistors):
        ry = tracks_top + 4.0 + index * RES_PITCH
        rx = 2.0 + index * 2 * RISER_PITCH
        canvas.pcell(kind, {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": "0"}, rx, ry, rotate=3)
        # rotated by 270 degrees: the body runs to +x from rx, contacts at both ends
        length = size["l"]
        plus = [rx - 0.41, ry - 0.48, rx - 0.15, ry - 0.02]
        minus = [rx + length + 0.15, ry - 0.48, rx + length + 0.41, ry - 0.02]
        for net, contact, outward in ((pins[0], plus, -1), (pins[1], minus, 1)):
            far = contact[0] - 1.0 if outward < 0 else contact[2] + 1.0
            pad = [min(contact[0], far), contact[1], max(contact[2], far), contact[3]]
            canvas.rect("Metal1", *pad)
            left = far - RISER if outward > 0 else far
            canvas.stack("Metal1", "Metal3", left, pad[1], left + RISER, pad[3])
            terminals.append((net, [left, pad[1], left + RISER, pad[3]], RISER))
        row_right = max(row_right, rx + length + 2.0)

    # Each track runs only between its own terminals, and a port's on to the left edge, so that no
    # net runs beside another along the resistors
    track_left = {}
    for net in nets:
        xs = [x for other, land, width in terminals if other == net for x in (land[0], land[0] + width)]
        track_left[net] = -3.0 if net in ports else min(xs) - 0.5
        canvas.rect("Metal4", track_left[net], track_y[net] - TRACK / 2, max(xs) + 0.5, track_y[net] + TRACK / 2)

    # Risers from every terminal to its track
    for net, land, width in terminals:
        y = track_y[net]
        canvas.rect("Metal3", land[0], min(land[1], y - TRACK / 2), land[0] + width, max(land[3], y + TRACK / 2))
        canvas.cuts("Via3", land[0], y - TRACK / 2, land[0] + width, y + TRACK / 2)

    # Ports on metal, in schematic order
    for net in ports:
        y = track_y[net]
        canvas.label("Metal4", net, -3.0, y - TRACK / 2, -1.0, y + TRACK / 2)

    # Name the inner nets, which the rail benches probe
    for net in nets:
        if net not in ports:
            canvas.name("Metal4", net, track_left[net] + 0.5, track_y[net])
    return top


def write(build, name):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    build(layout)
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, f"{name}.gds")
    layout.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    write(multiplier, "multiplier")
    write(lambda layout: block(layout, "clamp_drive", CLAMP_DRIVE, ("rail", "gate", "vss")), "clamp_drive")
    write(lambda layout: block(layout, "clamp_shunt", CLAMP_SHUNT, ("rail", "gate", "vss")), "clamp_shunt")
