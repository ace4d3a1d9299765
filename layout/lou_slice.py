import os

import pya

OUT = "build/gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
devices = pya.Library.library_by_name("SG13_dev")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
text_layer = {name: layout.layer(*number) for name, number in TEXT.items()}


# PRIMITIVES

def um(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                            um(max(x1, x2)), um(max(y1, y2))))


def label(cell, name, text, x, y):
    cell.shapes(text_layer[name]).insert(pya.Text(text, pya.Trans(pya.Vector(um(x), um(y)))))


def pcell(model, w, l, ng=1):
    """The kit's PCell variant of total width w in ng fingers and, relative to its
    origin, its source and drain pad centres, its gate's span in x and its poly's span
    in y. With fingers, `pads` holds every diffusion column's centre from the left
    (sources and drains alternate, the first a source) and `gates` every finger's span."""
    variant = layout.add_pcell_variant(devices, devices.layout().pcell_declaration(model).id(),
                                       {"w": f"{w:.2f}u", "l": f"{l:.2f}u", "ng": str(ng)})
    pads = sorted({round(shape.dbbox().center().x, 3) for shape in
                   layout.cell(variant).each_shape(layer["cont"])})
    polys = sorted((shape.dbbox() for shape in layout.cell(variant).each_shape(layer["poly"])),
                   key=lambda poly: poly.left)
    gate = layout.cell(variant).bbox_per_layer(layer["poly"]).to_dtype(layout.dbu)
    return variant, {"s": pads[0], "d": pads[-1], "gate": (gate.left, gate.right),
                     "poly": (gate.bottom, gate.top), "pads": pads,
                     "gates": [(poly.left, poly.right) for poly in polys]}


def transistor(cell, model, w, l, x, y, ng=1):
    """Places the PCell with its source pad's lower left corner at (x, y) and returns
    its geometry there."""
    variant, shape = pcell(model, w, l, ng)
    cell.insert(pya.CellInstArray(variant, pya.Trans(pya.Vector(um(x), um(y)))))
    return {"s": x + shape["s"], "d": x + shape["d"],
            "gate": (x + shape["gate"][0], x + shape["gate"][1]),
            "poly": (y + shape["poly"][0], y + shape["poly"][1]),
            "pads": [x + pad for pad in shape["pads"]],
            "gates": [(x + left, x + right) for left, right in shape["gates"]]}


def poly_contact(cell, x, y):
    """Gate contact centred on (x, y): poly pad, contact and a Metal1 pad."""
    box(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "m1", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


PADS = {"tight": (0.145, 0.105), "square": (0.16, 0.145), "land": (0.24, 0.15),
        "long": (0.345, 0.105)}


def via(cell, cut, x, y, along_x=True, below="tight", above="tight"):
    """One via of 0.19 um centred on (x, y) with its metals, long along x or y. A
    tight pad is the enclosure with its end caps, for a via onto a wire. A square
    pad meets the minimum area of Metal1 (0.09 um2), a land or long pad that of
    Metal2 to Metal4 (0.144 um2)."""
    metals = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}[cut]
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal, pad in zip(metals, (below, above)):
        if pad is None:
            continue
        long, short = PADS[pad]
        if metal == "m1" and pad == "land":
            long, short = 0.215, 0.105
        if along_x:
            box(cell, metal, x - long, y - short, x + long, y + short)
        else:
            box(cell, metal, x - short, y - long, x + short, y + long)


def stack(cell, x, y, top, along_x=True, first="tight"):
    """Vias from Metal1 up to `top`, with land pads on the metals in between."""
    cuts = ("via1", "via2", "via3")[:{"m2": 1, "m3": 2, "m4": 3}[top]]
    for index, cut in enumerate(cuts):
        below = first if index == 0 else None
        above = "tight" if index == len(cuts) - 1 else "land"
        via(cell, cut, x, y, along_x, below, above)


def tap(cell, carrier, x1, y1, x2, y2, contacts=None):
    """A tap strip of Activ, with pSD for p+, and contacts at 0.34 um pitch centred
    along the span `contacts` (x1, y1, x2, y2), or along the whole strip. Its Metal1
    is drawn by the caller."""
    box(cell, "activ", x1, y1, x2, y2)
    if carrier == "p":
        box(cell, "psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    cx1, cy1, cx2, cy2 = contacts or (x1, y1, x2, y2)
    horizontal = (cx2 - cx1) > (cy2 - cy1)
    length = (cx2 - cx1) if horizontal else (cy2 - cy1)
    count = int((length - 0.30) / 0.34) + 1
    start = (length - 0.16 - (count - 1) * 0.34) / 2
    for index in range(count):
        offset = start + index * 0.34
        if horizontal:
            x, y = cx1 + offset, (cy1 + cy2) / 2 - 0.08
        else:
            x, y = (cx1 + cx2) / 2 - 0.08, cy1 + offset
        box(cell, "cont", x, y, x + 0.16, y + 0.16)


# CELL TILE
# Even-row orientation, NMOS half at the bottom edge. Rows 2k and 2k+1 face with
# their PMOS halves and rows 2k+1 and 2k+2 with their NMOS halves, so the strips of
# two facing tiles and the vertical strips at both edges close one ring per well.
# Bitlines on Metal2, wordline on Metal1, VDD and VSS on Metal3 rails. The cross
# couple crosses the strips on Metal2.

TILE_X = (-0.90, 3.70)
TILE_Y = (-0.84, 3.49)
P_STRIP = (1.15, 1.45)
N_STRIP = (1.93, 2.23)
NWELL_BOTTOM = 1.69
EDGE_STRIPS = ((-0.60, -0.30), (3.10, 3.40))
WL_Y = (-0.68, -0.52)
VSS_RAIL = (0.10, 0.48)
VDD_RAIL = (2.65, 3.03)
BL_X, BLB_X, Q_X, QB_X = 0.09, 2.85, 0.675, 1.68
PMOS_Y = 2.69


def draw_cell():
    cell = layout.create_cell("lou_cell")
    x_left, x_right = TILE_X
    y_bottom, y_top = TILE_Y

    # NMOS HALF
    # BL | PG0 | Q | PD0 | VSS | PD1 | QB | PG1 | BLB in one diffusion. The pass
    # gates' inner pads lie on the pull-downs' outer ones, wherever their widths put
    # the pass gates' other pads.
    sizes = {name: values[4:] for name, values in netlist("lou_cell").items()}
    pass_gate = pcell("nmos", *sizes["XPG0"])[1]
    transistor(cell, "nmos", *sizes["XPG0"], 0.51 - pass_gate["d"] + 0.15, 0.0)
    transistor(cell, "nmos", *sizes["XPD0"], 0.51, 0.0)
    transistor(cell, "nmos", *sizes["XPD1"], 1.02, 0.0)
    transistor(cell, "nmos", *sizes["XPG1"], 1.53, 0.0)

    # wordline
    box(cell, "m1", x_left, WL_Y[0], x_right, WL_Y[1])
    for gate in (0.375, 1.965):
        box(cell, "poly", gate - 0.065, WL_Y[0] - 0.07, gate + 0.065, -0.13)
        poly_contact(cell, gate, sum(WL_Y) / 2)

    # QB to PD0 below the diffusion
    box(cell, "poly", 0.85, -0.41, 0.98, -0.18)
    poly_contact(cell, 0.915, -0.26)
    box(cell, "m1", 0.785, -0.34, 1.76, -0.18)
    box(cell, "m1", 1.60, -0.34, 1.76, 0.65)

    # Q to PD1 above the diffusion
    box(cell, "poly", 1.36, 0.83, 1.49, 1.08)
    poly_contact(cell, 1.425, 0.93)
    box(cell, "m1", 0.58, 0.85, 1.555, 1.01)
    box(cell, "m1", 0.58, 0.65, 0.74, 1.01)

    # bitlines
    via(cell, "via1", BL_X, 0.15, along_x=False, below="land", above="land")
    box(cell, "m2", BL_X - 0.10, y_bottom, BL_X + 0.10, y_top)
    box(cell, "m1", 2.17, 0.005, 2.955, 0.295)
    via(cell, "via1", BLB_X, 0.15, along_x=False, below="land")
    box(cell, "m2", BLB_X - 0.10, y_bottom, BLB_X + 0.10, y_top)

    # VSS and the lower ends of Q and QB
    stack(cell, 1.17, 0.325, "m3", along_x=False)
    via(cell, "via1", Q_X, 0.325, along_x=False)
    via(cell, "via1", QB_X, 0.325, along_x=False)

    # STRIPS
    # p+ strip and the p+ edges of the p-region; the edges carry no contacts beside
    # the wordline, which crosses them on Metal1.
    left, right = EDGE_STRIPS[0][0], EDGE_STRIPS[1][1]
    tap(cell, "p", left, P_STRIP[0], right, P_STRIP[1])
    box(cell, "m1", left + 0.07, P_STRIP[0] + 0.07, right - 0.07, P_STRIP[1] - 0.07)
    for x1, x2 in EDGE_STRIPS:
        tap(cell, "p", x1, y_bottom, x2, P_STRIP[1], contacts=(x1, WL_Y[1] + 0.13, x2, P_STRIP[0] - 0.11))
        box(cell, "m1", x1 + 0.07, WL_Y[1] + 0.18, x2 - 0.07, P_STRIP[1] - 0.07)

    # n-well, continued past the top edge so that the mirrored tile's strips stay enclosed
    box(cell, "nwell", left - 0.24, NWELL_BOTTOM, right + 0.24, y_top + 0.24)
    tap(cell, "n", left, N_STRIP[0], right, N_STRIP[1])
    box(cell, "m1", left + 0.07, N_STRIP[0] + 0.07, right - 0.07, N_STRIP[1] - 0.07)
    for x1, x2 in EDGE_STRIPS:
        tap(cell, "n", x1, N_STRIP[0], x2, y_top, contacts=(x1, N_STRIP[1] + 0.11, x2, y_top - 0.02))
        box(cell, "m1", x1 + 0.07, N_STRIP[0] + 0.07, x2 - 0.07, y_top)

    # CROSS COUPLE
    box(cell, "m2", Q_X - 0.10, 0.18, Q_X + 0.10, 2.985)
    box(cell, "m2", QB_X - 0.10, 0.18, QB_X + 0.10, 1.80)
    box(cell, "m2", QB_X - 0.10, 1.60, 2.455, 1.80)
    box(cell, "m2", 2.255, 1.60, 2.455, 2.985)

    # PMOS HALF
    # Q | PU0 | VDD | PU1 | QB
    transistor(cell, "pmos", *sizes["XPU0"], 0.525, PMOS_Y)
    transistor(cell, "pmos", *sizes["XPU1"], 1.365, PMOS_Y)
    via(cell, "via1", Q_X, PMOS_Y + 0.15)
    via(cell, "via1", 2.355, PMOS_Y + 0.15)
    via(cell, "via1", 1.515, PMOS_Y + 0.15, below="land", above="land")
    via(cell, "via2", 1.515, PMOS_Y + 0.15, below=None)

    # Q to PU1 below the diffusion
    box(cell, "poly", 1.735, 2.30, 2.135, PMOS_Y - 0.10)
    box(cell, "cont", 1.855, 2.37, 2.015, 2.53)
    box(cell, "m1", 0.595, 2.37, 2.065, 2.53)
    box(cell, "m1", 0.595, 2.37, 0.755, PMOS_Y + 0.28)

    # QB to PU0 above the diffusion
    box(cell, "poly", 0.895, PMOS_Y + 0.40, 1.295, 3.40)
    box(cell, "cont", 1.015, 3.17, 1.175, 3.33)
    box(cell, "m1", 0.965, 3.17, 2.435, 3.33)
    box(cell, "m1", 2.275, PMOS_Y + 0.02, 2.435, 3.33)

    # RAILS AND PORTS
    box(cell, "m3", x_left, VSS_RAIL[0], x_right, VSS_RAIL[1])
    box(cell, "m3", x_left, VDD_RAIL[0], x_right, VDD_RAIL[1])
    label(cell, "m2", "BL", BL_X, 1.6)
    label(cell, "m2", "BLB", BLB_X, 1.6)
    label(cell, "m1", "WL", 0.0, sum(WL_Y) / 2)
    label(cell, "m3", "VDD", 0.0, sum(VDD_RAIL) / 2)
    label(cell, "m3", "VSS", 0.0, sum(VSS_RAIL) / 2)
    label(cell, "m1", "PW", 1.0, sum(P_STRIP) / 2)
    label(cell, "m1", "NW", 1.0, sum(N_STRIP) / 2)
    label(cell, "m1", "Q", 0.66, 0.5)
    label(cell, "m1", "QB", 1.68, 0.5)
    return cell


# NETLIST SIZES

def netlist(name):
    """The MOS devices of cells/NAME.sp: name to (drain, gate, source, model, w, l)."""
    found = {}
    for line in open(os.path.join("cells", f"{name}.sp")):
        words = line.split()
        if len(words) > 7 and words[0].startswith("X") and words[5].startswith("sg13_lv_"):
            sizes = dict(word.split("=") for word in words[6:8])
            found[words[0]] = (*words[1:4], words[5], float(sizes["w"].rstrip("u")),
                               float(sizes["l"].rstrip("u")))
    return found


def ring(cell, carrier, x1, y1, x2, y2):
    """A closed tap ring 0.30 um wide whose outer edge is (x1, y1, x2, y2), with a
    closed Metal1 loop over its contacts."""
    tap(cell, carrier, x1, y1, x2, y1 + 0.30, contacts=(x1 + 0.30, y1, x2 - 0.30, y1 + 0.30))
    tap(cell, carrier, x1, y2 - 0.30, x2, y2, contacts=(x1 + 0.30, y2 - 0.30, x2 - 0.30, y2))
    for x in (x1, x2 - 0.30):
        tap(cell, carrier, x, y1, x + 0.30, y2, contacts=(x, y1 + 0.41, x + 0.30, y2 - 0.41))
    box(cell, "m1", x1 + 0.07, y1 + 0.07, x2 - 0.07, y1 + 0.23)
    box(cell, "m1", x1 + 0.07, y2 - 0.23, x2 - 0.07, y2 - 0.07)
    box(cell, "m1", x1 + 0.07, y1 + 0.07, x1 + 0.23, y2 - 0.07)
    box(cell, "m1", x2 - 0.23, y1 + 0.07, x2 - 0.07, y2 - 0.07)


# PRECHARGE AND MUX LEG
# One column at the tile's pitch, mirrored about the axis midway between BL and BLB
# but for CS's contact. The mux leg's NMOS sits in a p+ ring at the bottom, and one
# n-well in an n+ ring above it holds the leg's PMOS under the precharge trio. BL and
# BLB rise on Metal2 from the legs' outer pads and step out to the tile's columns at
# the trio. DL and DLB rise from the legs' inner pads and CSB up the axis.

PRE_AXIS = (BL_X + BLB_X) / 2
PRE_RING_X = (-0.21, 3.15)
PRE_MARGIN = 0.31       # n-well inside the top edge, half of NW.b
CS_X = 1.01      # the contact's poly pad merges with XMN0's gate, a poly space from it otherwise


def diffusion_width(model, w, l, ng=1):
    variant = pcell(model, w, l, ng)[0]
    return layout.cell(variant).bbox_per_layer(layer["activ"]).width() * layout.dbu


def draw_lou_pre():
    cell = layout.create_cell("lou_pre")
    sizes = {name: values[4:] for name, values in netlist("lou_pre").items()}
    w_leg, l_leg = sizes["XMN0"]
    w_pre, l_pre = sizes["XPC0"]
    assert sizes["XMP0"] == sizes["XMN0"] and sizes["XEQ"] == sizes["XPC0"] == sizes["XPC1"]
    flip = lambda x: round(2 * PRE_AXIS - x, 3)
    x_left, x_right = TILE_X
    left, right = PRE_RING_X
    leg_x = (left + 0.60, flip(left + 0.60 + diffusion_width("nmos", w_leg, l_leg)))

    # NMOS LEG
    # BL | CS | DL and DLB | CS | BLB, gates joined by poly below the diffusion
    p_bottom = 0.19
    y_n = p_bottom + 0.81
    p_top = y_n + w_leg + 0.63      # pSD.j from the gates' ends
    n_legs = [transistor(cell, "nmos", w_leg, l_leg, x, y_n) for x in leg_x]
    y_cs = y_n - 0.285
    box(cell, "poly", n_legs[0]["gate"][0], y_cs - 0.065, n_legs[1]["gate"][1], y_cs + 0.065)
    for leg in n_legs:
        box(cell, "poly", leg["gate"][0], y_cs, leg["gate"][1], leg["poly"][0])
    poly_contact(cell, CS_X, y_cs)
    via(cell, "via1", CS_X, y_cs, below="land", above=None)
    via(cell, "via1", CS_X, y_cs, along_x=False, below=None)
    box(cell, "m2", CS_X - 0.10, 0.0, CS_X + 0.10, y_cs)
    ring(cell, "p", left, p_bottom, right, p_top)

    # PMOS LEG
    # Same columns as the NMOS, CSB's contact between the two legs on the axis
    n_bottom = p_top + 0.48
    y_p = n_bottom + 0.30 + 0.39
    p_legs = [transistor(cell, "pmos", w_leg, l_leg, x, y_p) for x in leg_x]
    y_csb = y_p - 0.10
    box(cell, "poly", p_legs[0]["gate"][0], y_p - 0.31, p_legs[1]["gate"][1], y_p - 0.17)
    box(cell, "psd", PRE_AXIS - 0.17, y_p - 0.30, PRE_AXIS + 0.17, y_p + w_leg + 0.30)
    poly_contact(cell, PRE_AXIS, y_csb)
    via(cell, "via1", PRE_AXIS, y_csb, along_x=False, below="square")
    box(cell, "m2", PRE_AXIS - 0.10, 0.0, PRE_AXIS + 0.10, y_csb)

    # PRECHARGE TRIO
    # VDD | PC0 | BL | EQ | BLB | PC1 | VDD in one diffusion, gates joined above it.
    # The trio clears the legs' gate ends by a poly space, because its outer gates lie
    # 0.035 um beside them.
    y_t = y_p + w_leg + 0.54
    trio_x = PRE_AXIS - diffusion_width("pmos", 3 * w_pre, l_pre, 3) / 2
    trio = transistor(cell, "pmos", 3 * w_pre, l_pre, trio_x, y_t, ng=3)
    y_pchb = y_t + w_pre + 0.285
    box(cell, "poly", trio["gates"][0][0], y_t + w_pre + 0.17, trio["gates"][-1][1], y_pchb + 0.065)
    poly_contact(cell, PRE_AXIS, y_pchb)
    stack(cell, PRE_AXIS, y_pchb, "m3", first="land")
    n_top = y_pchb + 0.225 + 0.30
    for x in (trio["pads"][0], trio["pads"][-1]):
        box(cell, "m1", x - 0.08, y_t, x + 0.08, n_top - 0.15)
    ring(cell, "n", left, n_bottom, right, n_top)
    box(cell, "nwell", left - 0.24, n_bottom - 0.24, right + 0.24, n_top + 0.24)
    top = n_top + 0.24 + PRE_MARGIN

    # BITLINES AND DATA LINES
    # DL and DLB lie alike between the VSS and VDD lines
    y_leg_n, y_leg_p, y_trio = y_n + w_leg / 2, y_p + w_leg / 2, y_t + w_pre / 2
    middle = (p_bottom + 0.30 + n_bottom) / 2
    lines = {"VSS": (p_bottom + 0.15, 0.30), "DL": (middle - 0.35, 0.21), "DLB": (middle + 0.35, 0.21),
             "VDD": (n_bottom + 0.15, 0.30), "PCHB": (y_pchb, 0.30)}
    riser = min(y_leg_n, lines["DL"][0]) - 0.145
    sides = (("BL", "DL", BL_X, n_legs[0]["s"], n_legs[0]["d"], trio["pads"][1]),
             ("BLB", "DLB", BLB_X, n_legs[1]["d"], n_legs[1]["s"], trio["pads"][2]))
    for bit, data, tile_x, bit_x, data_x, trio_pad in sides:
        for x, y in ((bit_x, y_leg_n), (data_x, y_leg_n), (bit_x, y_leg_p), (data_x, y_leg_p),
                     (trio_pad, y_trio)):
            via(cell, "via1", x, y, along_x=False, below="square")
        box(cell, "m2", bit_x - 0.10, y_leg_n - 0.145, bit_x + 0.10, y_trio + 0.10)
        box(cell, "m2", min(tile_x, trio_pad) - 0.10, y_trio - 0.10, max(tile_x, trio_pad) + 0.10, y_trio + 0.10)
        box(cell, "m2", tile_x - 0.10, y_trio - 0.10, tile_x + 0.10, top)
        label(cell, "m2", bit, tile_x, top - 0.20)
        data_y = lines[data][0]
        box(cell, "m2", data_x - 0.10, riser, data_x + 0.10, y_leg_p + 0.145)
        via(cell, "via2", data_x, data_y, along_x=False, above=None)
        via(cell, "via2", data_x, data_y, below=None)

    # METAL3 LINES
    # DL and DLB stop 0.30 um inside the side edges, for the group's own wiring to join
    for x in (left + 0.15, flip(left + 0.15)):
        stack(cell, x, lines["VDD"][0], "m3")
        stack(cell, x, lines["VSS"][0], "m3")
    for net, (y, width) in lines.items():
        ends = (x_left + 0.30, x_right - 0.30) if net in ("DL", "DLB") else TILE_X
        box(cell, "m3", ends[0], y - width / 2, ends[1], y + width / 2)
        label(cell, "m3", net, ends[0] + 0.10, y)
    label(cell, "m2", "CS", CS_X, 0.10)
    label(cell, "m2", "CSB", PRE_AXIS, 0.10)
    return cell, top


# GROUP BLOCKS
# Blocks under a bit group span 18.40 um and abut copies of themselves side by side.
# Their Metal3 lines run across the whole width and their Metal4 straps over the
# whole height, so neighbours join by abutment.

GROUP_WIDTH = 18.40
STRAPS = {"VSS": 0.40, "D": 4.00, "DL": 8.90, "DLB": 9.90, "SO": 13.60, "Q": 15.60, "VDD": 18.00}


def line(cell, net, y1, y2):
    box(cell, "m3", 0.0, y1, GROUP_WIDTH, y2)
    label(cell, "m3", net, 1.0, (y1 + y2) / 2)


def strap(cell, net, height, taps=()):
    """A net's Metal4 strap over the block's height, with a via3 at each y in taps."""
    x = STRAPS[net]
    box(cell, "m4", x - 0.15, 0.0, x + 0.15, height)
    label(cell, "m4", net, x, height / 2)
    for y in taps:
        via(cell, "via3", x, y, below="tight", above=None)


def spans(place):
    """Each finger's gate span once, left to right: the PMOS PCell draws its first
    finger's poly twice."""
    return sorted(set(place["gates"]))


def ring_tie(cell, xs, y, top="m3"):
    """Stacks from a ring's Metal1 up to the supply line over it."""
    for x in xs:
        stack(cell, x, y, top, first="square")


# SENSE AMPLIFIER
# The input pair and the mirror are each one diffusion of four fingers centred on
# x = 9.40, midway between the DL and DLB straps, ABBA with DIO on the middle column
# and OUTB on the outer ones in both rows. DIO rises straight up the axis and OUTB on
# a column to either side, joined above the pair, so the two nodes cross once. The
# dummies are diffusions of their own with every terminal on the rail, which LVS
# drops. The precharge trio sits above the mirror with its DL and DLB bars under
# their straps, the output stage right of the pair and the WE inverter at the left.

SA_AXIS = 9.40


def draw_sa():
    cell = layout.create_cell("lou_sa")
    sizes = netlist("lou_sa")
    height = 9.90
    y_n, y_p, y_t = 1.50, 5.00, 7.86          # NMOS, PMOS and precharge rows
    upper_n, lower_p = 2.85, 4.60             # gate contacts beside the middle band
    vss_y, sae_y, we_y, pchb_y, vdd_y = 0.32, 3.22, 3.67, 8.79, 9.23
    comb_y, bar_y, outb_y, sob_y = 7.33, 7.755, 4.60, 5.20

    def size(name):
        return sizes[name][4:]

    def wire(metal, x1, y1, x2, y2, half=0.08):
        box(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def drop(x, y_from, y_to):
        """Metal2 from a via1 at y_from to a via2 onto a Metal3 line at y_to."""
        via(cell, "via1", x, y_from, along_x=False, below="square", above="tight")
        wire("m2", x, y_from, x, y_to, 0.105)
        box(cell, "m2", x - 0.105, y_to - 0.175, x + 0.105, y_to + 0.175)
        via(cell, "via2", x, y_to, along_x=False, below="tight", above=None)
        box(cell, "m3", x - 0.145, y_to - 0.105, x + 0.145, y_to + 0.105)

    def contact(x, y, along_x=True):
        """Gate contact with Metal1 reaching 0.05 past the cut at both ends."""
        poly_contact(cell, x, y)
        if along_x:
            box(cell, "m1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)
        else:
            box(cell, "m1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)

    def place(model, name, x, y, flip=False, ng=1):
        """A device from the netlist, its source pad left (right when flipped)."""
        w, l = size(name)
        device = transistor(cell, model, w, l, x, y, ng)
        device["mid"] = sum(device["gate"]) / 2
        device["top"] = y + w / ng
        if flip:
            device["s"], device["d"] = device["d"], device["s"]
        return device

    def upper_contact(device, y):
        box(cell, "poly", device["gate"][0], device["poly"][1] - 0.01, device["gate"][1], y)
        contact(device["mid"], y)

    def lower_contact(device, y):
        box(cell, "poly", device["gate"][0], y, device["gate"][1], device["poly"][0] + 0.01)
        contact(device["mid"], y)

    # INPUT PAIR
    # OUTB | XIN0 | TAIL | XIN1 | DIO | XIN1 | TAIL | XIN0 | OUTB
    w_in, l_in = size("XIN0")
    assert size("XIN1") == (w_in, l_in)
    finger = w_in / 2
    pitch = l_in + 0.38
    pair = transistor(cell, "nmos", w_in * 2, l_in, SA_AXIS - 0.15 - 2 * pitch, y_n, ng=4)
    outb_left, tail_left, dio, tail_right, outb_right = pair["pads"]
    fingers = sorted(set(pair["gates"]))
    top_n = y_n + finger

    # DL on the inner fingers, DLB on the outer ones, both contacted below
    box(cell, "poly", fingers[1][0], 1.10, fingers[2][1], 1.40)
    for left, right in (fingers[0], fingers[3]):
        box(cell, "poly", left, 0.62, right, y_n)
    box(cell, "poly", fingers[0][0], 0.62, fingers[3][1], 0.92)
    # Both lines reach Metal2 at y = 1.00, so their stacks to the straps match.
    contact(STRAPS["DL"], 1.25, along_x=False)
    box(cell, "m1", STRAPS["DL"] - 0.08, 1.00, STRAPS["DL"] + 0.08, 1.25)
    stack(cell, STRAPS["DL"], 1.00, "m4", first="square")
    contact(STRAPS["DLB"], 0.77)
    via(cell, "via1", STRAPS["DLB"], 0.77, below="square", above="land")
    wire("m2", STRAPS["DLB"], 0.77, STRAPS["DLB"], 1.00, 0.105)
    via(cell, "via2", STRAPS["DLB"], 1.00, below="tight", above="land")
    via(cell, "via3", STRAPS["DLB"], 1.00, below=None)

    # tail, DIO and OUTB
    tail_y = y_n + 0.25
    for x in (tail_left, tail_right):
        via(cell, "via1", x, tail_y, below="square")
    via(cell, "via1", dio, top_n - 0.25, along_x=False, below="square")
    outb_bar = (2.70, 2.99)
    for x in (outb_left, outb_right):
        box(cell, "m1", x - 0.08, top_n - 0.10, x + 0.08, outb_bar[1])
    box(cell, "m1", outb_left - 0.08, outb_bar[0], outb_right + 0.08, outb_bar[1])

    # dummies on VSS
    dummy_x = (pair["pads"][0] - 0.15 - 0.21 - (l_in + 0.68), pair["pads"][-1] + 0.15 + 0.21)
    for x in dummy_x:
        dummy = transistor(cell, "nmos", finger, l_in, x, y_n)
        middle = sum(dummy["gate"]) / 2
        box(cell, "poly", dummy["gate"][0], 1.02, dummy["gate"][1], y_n)
        poly_contact(cell, middle, 1.17)
        for pad in (dummy["s"], dummy["d"], middle):
            box(cell, "m1", pad - 0.08, 0.43, pad + 0.08, y_n + 0.30 if pad != middle else 1.30)

    # MIRROR
    # OUTB | XMO | VDD | XMD | DIO | XMD | VDD | XMO | OUTB, one gate comb above
    w_mirror, l_mirror = size("XMD")
    assert size("XMO") == (w_mirror, l_mirror)
    finger_p = w_mirror / 2
    pitch_p = l_mirror + 0.38
    mirror = transistor(cell, "pmos", w_mirror * 2, l_mirror, SA_AXIS - 0.15 - 2 * pitch_p, y_p, ng=4)
    top_p = y_p + finger_p
    combs = sorted(set(mirror["gates"]))
    box(cell, "poly", combs[0][0], top_p + 0.17, combs[3][1], comb_y + 0.15)
    for x in (sum(combs[0]) / 2, SA_AXIS, sum(combs[3]) / 2):
        contact(x, comb_y)
    box(cell, "m1", SA_AXIS - 0.08, top_p - 0.10, SA_AXIS + 0.08, comb_y)
    outb_p = (mirror["pads"][0], mirror["pads"][4])
    for x in mirror["pads"][1::2]:
        box(cell, "m1", x - 0.08, 4.07, x + 0.08, y_p + 0.10)

    # DIO up the axis, OUTB on the outer columns
    via(cell, "via1", SA_AXIS, y_p + 0.25, along_x=False, below="square")
    wire("m2", SA_AXIS, top_n - 0.25, SA_AXIS, y_p + 0.25, 0.10)
    for x in outb_p:
        via(cell, "via1", x, outb_bar[0] + 0.145, below=None)
        via(cell, "via1", x, y_p + 0.25, along_x=False, below="square")
        wire("m2", x, outb_bar[0] + 0.145, x, y_p + 0.25, 0.10)
        via(cell, "via2", x, outb_y, below=None)

    # dummies on VDD
    for x in (mirror["pads"][0] - 0.15 - 0.21 - (l_mirror + 0.68), mirror["pads"][-1] + 0.15 + 0.21):
        dummy = transistor(cell, "pmos", finger_p, l_mirror, x, y_p)
        middle = sum(dummy["gate"]) / 2
        box(cell, "poly", dummy["gate"][0], lower_p - 0.15, dummy["gate"][1], y_p)
        poly_contact(cell, middle, lower_p)
        for pad in (dummy["s"], dummy["d"], middle):
            box(cell, "m1", pad - 0.08, 4.07, pad + 0.08, y_p + 0.30 if pad != middle else lower_p + 0.13)

    # PRECHARGE TRIO
    # VDD | XPC0 | DL, DL | XEQ | DLB, DLB | XPC1 | VDD, each its own diffusion
    w_pc, l_pc = size("XPC0")
    span = l_pc + 0.38
    eq = place("pmos", "XEQ", SA_AXIS - 0.15 - span / 2, y_t)
    pc0 = place("pmos", "XPC0", eq["s"] - 0.15 - 0.21 - span - 0.30, y_t)
    pc1 = place("pmos", "XPC1", eq["d"] + 0.15 + 0.21, y_t, flip=True)
    for device in (pc0, eq, pc1):
        box(cell, "poly", device["gate"][0], device["poly"][1] - 0.01, device["gate"][1], pchb_y + 0.15)
    box(cell, "poly", pc0["gate"][0], pchb_y - 0.15, pc1["gate"][1], pchb_y + 0.15)
    contact(SA_AXIS, pchb_y)
    stack(cell, SA_AXIS, pchb_y, "m3", first="square")
    for net, pads in (("DL", (pc0["d"], eq["s"])), ("DLB", (eq["d"], pc1["d"]))):
        for x in pads:
            box(cell, "m1", x - 0.08, bar_y, x + 0.08, y_t + 0.10)
        box(cell, "m1", pads[0] - 0.08, bar_y - 0.145, pads[1] + 0.08, bar_y + 0.145)
        stack(cell, STRAPS[net], bar_y, "m4", first="tight")
    for x in (pc0["s"], pc1["s"]):
        box(cell, "m1", x - 0.08, y_t + 0.30, x + 0.08, 9.20)

    # OUTPUT STAGE
    # NMOS: XTL | N1 XN1 VSS XN2 SOB | XSN, PMOS: XRS | XSP | N1 XP1 VDD XP2 SOB
    right_n = dummy_x[1] + l_in + 0.68 + 0.21
    tail = place("nmos", "XTL", right_n, y_n, flip=True)
    diodes = transistor(cell, "nmos", 2 * size("XN1")[0], size("XN1")[1], right_n + 1.89, y_n, ng=2)
    n1, vss_n, sob = diodes["pads"]
    switch_n = place("nmos", "XSN", diodes["pads"][-1] + 0.15 + 0.21, y_n)
    followers = transistor(cell, "pmos", 2 * size("XP1")[0], size("XP1")[1], right_n + 1.89, y_p, ng=2)
    reset = place("pmos", "XRS", right_n - 0.60, y_p, flip=True)
    switch_p = place("pmos", "XSP", right_n + 0.42, y_p)

    # tail to the pair on Metal2 over the row, SAE from the middle band
    via(cell, "via1", tail["d"], tail_y, below="square")
    upper_contact(tail, upper_n)
    drop(tail["mid"], upper_n, sae_y)
    box(cell, "m1", tail["s"] - 0.08, 0.43, tail["s"] + 0.08, y_n + 0.30)

    # N1 and SOB columns, diodes tied above. SOB rises right of the followers,
    # clear of XP2's gate stack.
    n1_gates = sorted(set(diodes["gates"]))
    box(cell, "poly", n1_gates[0][0], 2.08, n1_gates[1][1], 2.38)
    box(cell, "poly", n1_gates[0][0], diodes["poly"][1] - 0.01, n1_gates[1][1], 2.10)
    contact(sum(n1_gates[0]) / 2, 2.23)
    box(cell, "m1", n1 - 0.08, y_n + 0.20, n1 + 0.08, 2.31)
    box(cell, "m1", n1 - 0.08, 2.15, sum(n1_gates[0]) / 2 + 0.08, 2.31)
    box(cell, "m1", vss_n - 0.08, 0.43, vss_n + 0.08, y_n + 0.30)
    p_n1, p_vdd, p_sob = followers["pads"]
    for y in (y_n + 0.20, 5.75):
        via(cell, "via1", n1, y, along_x=False, below="square")
    wire("m2", n1, y_n + 0.20, n1, 5.75, 0.105)
    sob_x = sob + 0.39
    for y in (y_n + 0.20, sob_y):
        via(cell, "via1", sob, y, along_x=False, below="square")
        wire("m2", sob, y, sob_x, y, 0.145)
    wire("m2", sob_x, y_n + 0.20, sob_x, sob_y, 0.105)
    via(cell, "via2", sob_x, sob_y, below=None)

    # followers, XP1 on DIO above and XP2 on OUTB below
    p_gates = sorted(set(followers["gates"]))
    box(cell, "poly", p_gates[0][0], followers["poly"][1] - 0.01, p_gates[0][1], comb_y + 0.15)
    contact(sum(p_gates[0]) / 2, comb_y, along_x=False)
    box(cell, "poly", p_gates[1][0], lower_p - 0.15, p_gates[1][1], followers["poly"][0] + 0.01)
    contact(sum(p_gates[1]) / 2, lower_p)
    stack(cell, sum(p_gates[1]) / 2, lower_p, "m3", first="square")
    wire("m1", sum(combs[3]) / 2, comb_y, sum(p_gates[0]) / 2, comb_y)
    wire("m3", outb_p[1], outb_y, sum(p_gates[1]) / 2, outb_y, 0.105)
    box(cell, "m1", p_vdd - 0.08, top_p - 0.10, p_vdd + 0.08, 9.20)

    # output inverter and SO
    upper_contact(switch_n, upper_n)
    wire("m1", switch_n["mid"], upper_n, sob_x, upper_n)
    via(cell, "via1", sob_x, upper_n, below="square")
    box(cell, "m1", switch_n["s"] - 0.08, 0.43, switch_n["s"] + 0.08, y_n + 0.30)
    so_n = 1.70
    via(cell, "via1", switch_n["d"], so_n, along_x=False, below="square", above="land")
    via(cell, "via2", switch_n["d"], so_n, below=None)
    wire("m3", STRAPS["SO"], so_n, switch_n["d"], so_n, 0.105)
    sob_p = reset["s"] + 0.13
    upper_contact(switch_p, switch_p["top"] + 0.33)
    wire("m1", switch_p["mid"], switch_p["top"] + 0.33, sob_p, switch_p["top"] + 0.33)
    drop(sob_p, switch_p["top"] + 0.33, sob_y)
    so_p = switch_p["top"] - 0.15
    via(cell, "via1", switch_p["d"], so_p, along_x=False, below="square", above="land")
    via(cell, "via2", switch_p["d"], so_p, below=None)
    box(cell, "m3", STRAPS["SO"] - 0.15, so_p - 0.12, switch_p["d"] + 0.15, so_p + 0.12)
    box(cell, "m1", switch_p["s"] - 0.08, 4.07, switch_p["s"] + 0.08, y_p + 0.30)

    # SOB reset, its VDD through XSP's and its SAE straight down from below
    box(cell, "m1", reset["s"], y_p + 0.07, switch_p["s"], y_p + 0.23)
    lower_contact(reset, lower_p)
    via(cell, "via1", reset["mid"], lower_p, along_x=False, below="square")
    wire("m2", reset["mid"], lower_p, reset["mid"], sae_y, 0.105)
    via(cell, "via2", reset["mid"], sae_y, along_x=False, below="tight", above=None)
    via(cell, "via1", reset["d"], sob_y, along_x=False, below="square", above="land")
    via(cell, "via2", reset["d"], sob_y, below=None)
    wire("m3", reset["d"], sob_y, sob_x, sob_y, 0.105)

    # PRE-BIAS AND WRITE GATE
    # NMOS: XWN | XTW | XTB, PMOS: XWP above XWN, then XEO
    left = 1.20
    we_n = place("nmos", "XWN", left, y_n)
    gate_w = place("nmos", "XTW", left + 1.02, y_n)
    w_bias = size("XTB")[0]
    assert w_bias <= 1.00, "XTB is drawn for up to 1.00 um"
    bias = place("nmos", "XTB", left + 2.04, y_n)
    we_p = place("pmos", "XWP", left, y_p)

    # WE on a column left of the inverter, WEB on one right of it
    upper_contact(we_n, upper_n)
    lower_contact(we_p, lower_p)
    we_x = left - 0.07
    for y in (upper_n, lower_p):
        wire("m1", we_x, y, we_n["mid"], y)
        via(cell, "via1", we_x, y, below="square")
    wire("m2", we_x, upper_n, we_x, lower_p, 0.10)
    via(cell, "via2", we_x, we_y, below=None)
    web_y = (y_n + 0.15, y_p + 0.30)
    for y in web_y:
        via(cell, "via1", we_n["d"], y, along_x=False, below="square")
    wire("m2", we_n["d"], web_y[0], we_n["d"], web_y[1], 0.10)
    box(cell, "m1", 0.43, y_n + 0.07, we_n["s"] + 0.08, y_n + 0.23)
    box(cell, "m1", 0.78, y_p + 0.07, we_p["s"] + 0.08, y_p + 0.23)

    # WEB to XTW below, TBW between XTW and XTB, PCHB up to its line
    lower_contact(gate_w, 1.17)
    wire("m1", we_n["d"], 1.17, gate_w["mid"], 1.17)
    box(cell, "m1", we_n["d"] - 0.08, 1.17, we_n["d"] + 0.08, y_n + 0.10)
    box(cell, "m1", gate_w["s"] - 0.08, y_n + 0.30, gate_w["s"] + 0.08, 3.38)
    wire("m1", gate_w["d"], y_n + 0.30, bias["s"], y_n + 0.30)
    upper_contact(bias, upper_n)
    drop(bias["mid"], upper_n, pchb_y)
    via(cell, "via1", bias["d"], tail_y, below="square")
    wire("m2", bias["d"], tail_y, tail["s"], tail_y, 0.105)

    # equaliser between DIO and OUTB
    link = place("pmos", "XEO", dummy_x[0] - 1.40, top_p - size("XEO")[0], flip=True)
    lower_contact(link, link["poly"][0] - 0.15)
    wire("m1", link["mid"], link["poly"][0] - 0.15, link["mid"] + 0.60, link["poly"][0] - 0.15)
    drop(link["mid"] + 0.60, link["poly"][0] - 0.15, sae_y)
    box(cell, "m1", link["s"] - 0.08, top_p - 0.10, link["s"] + 0.08, comb_y)
    wire("m1", link["s"], comb_y, sum(combs[0]) / 2, comb_y)
    via(cell, "via1", link["d"], top_p - 0.15, along_x=False, below="square")
    wire("m2", link["d"], top_p - 0.15, link["d"], outb_y, 0.10)
    via(cell, "via2", link["d"], outb_y, along_x=False, below="tight")
    wire("m3", link["d"], outb_y, outb_p[0], outb_y, 0.105)

    # RINGS, LINES AND STRAPS
    ring(cell, "p", 0.20, 0.20, GROUP_WIDTH - 0.20, 3.45)
    ring(cell, "n", 0.55, 4.00, GROUP_WIDTH - 0.55, 9.35)
    box(cell, "nwell", 0.31, 3.76, GROUP_WIDTH - 0.31, 9.59)
    box(cell, "psd", 0.88, 4.33, GROUP_WIDTH - 0.88, 9.02)
    ring_tie(cell, (2.60, 5.20, 10.60, 13.20, 17.40), vss_y)
    ring_tie(cell, (2.60, 5.80, 7.40, 11.80, 14.20, 16.80), vdd_y)
    line(cell, "VSS", 0.20, 0.44)
    line(cell, "SAE", sae_y - 0.12, sae_y + 0.12)
    line(cell, "WE", we_y - 0.12, we_y + 0.12)
    line(cell, "PCHB", pchb_y - 0.105, pchb_y + 0.105)
    line(cell, "VDD", 9.11, 9.35)
    strap(cell, "VSS", height, [vss_y])
    strap(cell, "DL", height)
    strap(cell, "DLB", height)
    strap(cell, "SO", height, [so_n, so_p])
    strap(cell, "VDD", height, [vdd_y])
    return cell


# WRITE DRIVER
# Both pull-down stacks share one diffusion round a middle VSS column at 9.40, each
# device folded in two, with the data lines on the inner columns. The keepers share
# their VDD column above it and cross on Metal1 by point symmetry, so DL and DLB see
# the same wiring. The data inverter sits left of the rows, beside the D strap.

def draw_wdrv():
    cell = layout.create_cell("lou_wdrv")
    height = 5.74
    sizes = {name: values[4:] for name, values in netlist("lou_wdrv").items()}
    w_pull = sizes["XN0"][0]
    assert sizes["XE0"] == sizes["XN1"] == sizes["XE1"] == sizes["XN0"], "the four pull-downs share one diffusion"
    assert all(l == 0.13 for _, l in sizes.values()), "the rows are drawn for 0.13 um gates"
    gate_we, bottom_n, gate_top = 0.80, 1.09, 2.22     # NMOS gate rows and diffusion
    gate_low, bottom_p, gate_high = 3.82, 4.09, 4.66   # PMOS gate rows and diffusion

    # pull-down stacks
    # VSS | XE0 | S0 | XN0 | DL | XN0 | S0 | XE0 | VSS | XE1 | S1 | XN1 | DLB | ... | VSS
    pulls = transistor(cell, "nmos", 4 * w_pull, 0.13, 9.40 - 0.15 - 4 * 0.51, bottom_n, ng=8)
    pads, gates = pulls["pads"], spans(pulls)
    top_n = bottom_n + 0.80
    for x in pads[0::4]:
        box(cell, "m1", x - 0.08, top_n, x + 0.08, 2.60)
    for left, right in (pads[1:4:2], pads[5:8:2]):
        via(cell, "via1", left, 1.78, below="square")
        via(cell, "via1", right, 1.78, below="square")
        box(cell, "m2", left, 1.675, right, 1.885)

    # write enable below the diffusion
    for left, right in (gates[0], gates[3], gates[4], gates[7]):
        poly_contact(cell, (left + right) / 2, gate_we)
    box(cell, "m1", sum(gates[0]) / 2 - 0.13, gate_we - 0.08, sum(gates[7]) / 2 + 0.13, gate_we + 0.08)
    via(cell, "via1", 9.40, gate_we, above="land")
    via(cell, "via2", 9.40, gate_we, below=None, above=None)

    # DB and D above the diffusion, each on the finger pair round its data line
    for pair, net in ((gates[1:3], "DB"), (gates[5:7], "D")):
        centre = (pair[0][0] + pair[1][1]) / 2
        box(cell, "poly", pair[0][0], top_n + 0.16, pair[1][1], gate_top + 0.15)
        poly_contact(cell, centre, gate_top)
        if net == "D":
            via(cell, "via1", centre, gate_top, below="square", above="long")
            via(cell, "via2", centre, gate_top, below=None, above=None)
        else:
            via(cell, "via1", centre, gate_top, below="square")

    # data lines down to their straps
    for column, line_x in ((pads[2], STRAPS["DL"]), (pads[6], STRAPS["DLB"])):
        via(cell, "via1", column, 1.30, below="square")
        box(cell, "m2", min(column, line_x) - 0.145, 1.195, max(column, line_x) + 0.145, 1.405)
        via(cell, "via2", line_x, 1.30, below=None, above="land")

    # data inverter
    inverter = transistor(cell, "nmos", sizes["XIN"][0], 0.13, 4.295, 1.59)
    poly_contact(cell, sum(inverter["gate"]) / 2, 1.32)
    box(cell, "m1", STRAPS["D"], 1.24, sum(inverter["gate"]) / 2 + 0.13, 1.40)
    stack(cell, STRAPS["D"], 1.32, "m4", first="square")
    box(cell, "m1", inverter["s"] - 0.08, 1.89, inverter["s"] + 0.08, 2.60)
    via(cell, "via1", inverter["d"], 1.74, below="square")
    upper = transistor(cell, "pmos", sizes["XIP"][0], 0.13, 4.295, bottom_p, ng=2)
    box(cell, "poly", spans(upper)[0][0], gate_low - 0.15, spans(upper)[1][1], bottom_p - 0.12)
    poly_contact(cell, upper["pads"][1], gate_low)
    box(cell, "m1", STRAPS["D"], gate_low - 0.08, upper["pads"][1] + 0.13, gate_low + 0.08)
    stack(cell, STRAPS["D"], gate_low, "m4", first="square")
    for x in upper["pads"][0::2]:
        box(cell, "m1", x - 0.08, bottom_p + 0.30, x + 0.08, 5.00)
    via(cell, "via1", upper["pads"][1], bottom_p + 0.15, along_x=False, below="square")
    box(cell, "m2", inverter["d"] - 0.10, 1.74, inverter["d"] + 0.10, bottom_p + 0.15)
    box(cell, "m2", inverter["d"] - 0.10, gate_top - 0.105, 8.38 + 0.145, gate_top + 0.105)
    box(cell, "m3", STRAPS["D"] - 0.145, gate_top - 0.105, pads[6] + 0.145, gate_top + 0.105)

    # keepers
    # DL | XK0 | VDD | XK1 | DLB, XK0's gate contact above and XK1's below
    assert sizes["XK0"] == sizes["XK1"]
    keepers = transistor(cell, "pmos", 2 * sizes["XK0"][0], 0.13, 9.40 - 0.15 - 0.51, bottom_p, ng=2)
    dl, vdd, dlb = keepers["pads"]
    left, right = (sum(span) / 2 for span in spans(keepers))
    poly_contact(cell, left, gate_high)
    box(cell, "m1", left - 0.13, gate_high - 0.08, dlb + 0.08, gate_high + 0.08)
    box(cell, "m1", dlb - 0.08, bottom_p + 0.30, dlb + 0.08, gate_high)
    poly_contact(cell, right, gate_low)
    box(cell, "m1", dl - 0.08, gate_low - 0.08, right + 0.13, gate_low + 0.08)
    box(cell, "m1", dl - 0.08, gate_low, dl + 0.08, bottom_p)
    for x in (STRAPS["DL"], STRAPS["DLB"]):
        stack(cell, x, bottom_p + 0.15, "m4", along_x=False, first="square")
    via(cell, "via1", vdd, bottom_p + 0.15, along_x=False, below="square")
    box(cell, "m2", vdd - 0.105, bottom_p + 0.15, vdd + 0.105, 5.04)
    via(cell, "via2", vdd, 5.04, below="tight", above=None)

    # rings, lines and straps
    ring(cell, "p", 3.40, 0.20, 12.10, 2.78)
    ring(cell, "n", 3.40, 3.26, 10.75, 5.19)
    box(cell, "nwell", 3.16, 3.02, 10.99, 5.43)
    ring_tie(cell, (4.60, 6.60, 8.00, 10.80), 0.35)
    ring_tie(cell, (4.00, 6.50, 8.20, 10.40), 5.04)
    line(cell, "VSS", 0.20, 0.48)
    line(cell, "WE", gate_we - 0.105, gate_we + 0.105)
    line(cell, "VDD", 4.89, 5.19)
    strap(cell, "VSS", height, [0.34])
    strap(cell, "D", height, [gate_top])
    strap(cell, "DL", height, [1.30])
    strap(cell, "DLB", height, [1.30])
    strap(cell, "VDD", height, [5.04])
    return cell


# OUTPUT LATCH
# One NMOS row in a p+ ring under one PMOS row in an n-well, each NMOS and PMOS pair
# on the same pad columns. NMOS gates are contacted above their row and PMOS gates
# below it. Each gate jogs on Metal1 to its own rail pad or to a free column, so nets
# cross between the rows on Metal2 columns 0.51 um apart and meet on Metal3 tracks
# between the rings. Rails leave the rows outward on Metal1 to their rings.

def draw_dout():
    cell = layout.create_cell("lou_dout")
    height = 5.55
    origin = 7.90
    y_n, gate_n = 0.85, 1.55        # NMOS diffusion bottom and gate contacts
    gate_p, y_p = 3.20, 3.50        # PMOS gate contacts and diffusion bottom
    tracks = {"QLE": 1.80, "X": 2.22, "Y": 2.64, "QLEB": 3.06, "SO": 1.00, "Q": 1.00}

    # devices
    # pair: NMOS and PMOS left pad offsets, devices, fingers, gate columns
    sizes = {name: values[4:] for name, values in netlist("lou_dout").items()}
    assert all(l == 0.13 for _, l in sizes.values()), "the rows are drawn for 0.13 um gates"
    pairs = {
        "enable": (0.00, 0.00, "XEN", "XEP", 1, 0.00, 0.00),
        "input": (1.53, 1.53, "XGN", "XGP", 1, 1.02, 1.02),
        "feedback": (2.55, 2.61, "XFN", "XFP", 1, 3.63, 4.14),
        "keeper": (4.59, 4.65, "XB1N", "XB1P", 1, 5.16, 5.16),
        "storage": (5.67, 5.67, "XB0N", "XB0P", 1, 5.67, 5.67),
        "driver": (6.69, 6.69, "XDN", "XDP", 4, 6.69, 6.69),
    }
    for pad_n, pad_p, name_n, name_p, count, column_n, column_p in pairs.values():
        w_n, w_p = sizes[name_n][0], sizes[name_p][0]
        for model, pad, w, y, gate_y, column in (("nmos", pad_n, w_n, y_n, gate_n, column_n),
                                                  ("pmos", pad_p, w_p, y_p, gate_p, column_p)):
            place = transistor(cell, model, w, 0.13, origin + pad - 0.15, y, ng=count)
            gates = spans(place)
            reach = place["poly"][1] - 0.02 if model == "nmos" else place["poly"][0] + 0.02
            box(cell, "poly", gates[0][0], reach, gates[-1][1], gate_y)
            centre = sum(gates[0]) / 2
            poly_contact(cell, centre, gate_y)
            column += origin
            box(cell, "m1", min(centre, column) - 0.13, gate_y - 0.08, max(centre, column) + 0.13, gate_y + 0.08)
            via(cell, "via1", column, gate_y, below="tight", above=None)

    # rails out to the rings
    for pad in (0.00, 5.16, 5.67, 6.69, 7.71, 8.73):
        box(cell, "m1", origin + pad - 0.08, 0.30, origin + pad + 0.08, y_n + 0.10)
        box(cell, "m1", origin + pad - 0.08, y_p + 0.20, origin + pad + 0.08, 4.90)

    # X and XF joined on Metal1 in each row
    for left, right_n, right_p in ((2.04, 2.55, 2.61), (3.12, 4.59, 4.65)):
        box(cell, "m1", origin + left, y_n + 0.02, origin + right_n, y_n + 0.18)
        box(cell, "m1", origin + left, y_p, origin + right_p, y_p + 0.16)

    # Metal2 columns
    # (offset, bottom, top, Metal3 landings); pads get a via1 at each end
    crossings = [(0.51, ["QLEB"]), (1.53, ["SO"]), (2.04, ["X"]), (3.12, []), (6.18, ["Y"]),
                 (7.20, ["Q"]), (8.22, ["Q"])]
    for offset, nets in crossings:
        x = origin + offset
        for y in (y_n + 0.15, y_p + 0.15):
            via(cell, "via1", x, y, along_x=False, below="square")
        box(cell, "m2", x - 0.105, y_n + 0.005, x + 0.105, y_p + 0.295)
        for net in nets:
            via(cell, "via2", x, tracks[net], below=None)
    columns = [(0.00, gate_n, gate_p, ["QLE"]), (5.16, gate_n, gate_p, ["Y"]),
               (5.67, gate_n, gate_p, ["X"]), (6.69, gate_n, gate_p, ["Y"]),
               (1.02, 1.26, tracks["QLE"], ["QLE"]), (1.02, tracks["QLEB"], 3.60, ["QLEB"]),
               (3.63, gate_n, tracks["QLEB"], ["QLEB"]), (4.14, tracks["QLE"], gate_p, ["QLE"])]
    for offset, bottom, top, nets in columns:
        x = origin + offset
        box(cell, "m2", x - 0.105, bottom - 0.145, x + 0.105, top + 0.145)
        for net in nets:
            via(cell, "via2", x, tracks[net], below=None)

    # Metal3 tracks
    for net, left, right in (("X", 2.04, 5.67), ("Y", 5.16, 6.69), ("QLEB", 0.51, 3.63),
                             ("SO", 1.53, STRAPS["SO"] - origin), ("Q", 7.20, 8.22)):
        box(cell, "m3", origin + left - 0.145, tracks[net] - 0.105, origin + right + 0.145, tracks[net] + 0.105)

    # rings, lines and straps
    left, right = origin - 0.85, origin + 9.58
    ring(cell, "p", left, 0.20, right, 2.15)
    ring(cell, "n", left, 2.63, right, 5.00)
    box(cell, "nwell", left - 0.24, 2.39, right + 0.24, 5.24)
    ring_tie(cell, (8.40, 11.00, 13.00, 16.40), 0.35)
    ring_tie(cell, (8.40, 11.00, 13.00, 16.40), 4.85)
    line(cell, "VSS", 0.20, 0.48)
    line(cell, "QLE", tracks["QLE"] - 0.105, tracks["QLE"] + 0.105)
    line(cell, "VDD", 4.70, 5.00)
    strap(cell, "VSS", height, [0.34])
    strap(cell, "SO", height, [tracks["SO"]])
    strap(cell, "Q", height, [tracks["Q"]])
    strap(cell, "VDD", height, [4.85])
    return cell


# SLICE
# Column 15 is the group's fourth column, mirrored in x as every odd column is. From
# the bottom: amplifier and write driver across the group, the band of CS tracks, the
# precharge and mux leg, then the sixteen tiles. Row r sits in n-well r/2 and
# p-region (r+1)/2, and extra p+ strips close the bottom and top p-regions. Metal4
# drops join what the blocks leave on Metal3 at different heights; VSS takes the
# free Q position above the amplifier, since Q runs in the output latch alone.

GAP = 0.60
TILE_HEIGHT = TILE_Y[1] - TILE_Y[0]
RING_VIAS = (-0.45, 3.30)
MIRROR_X = 17.50                    # column 3's frame 13.80 to 18.40
DROPS = {"WE": 14.60, "VSS": 15.60, "PCHB": 16.80}
CS_TRACKS = [16.04 + 0.46 * index for index in range(8)]    # CS0 to CS3, then CSB0 to CSB3
PRE_LINES = {"VSS": 0.34, "DL": 1.35, "DLB": 2.05, "VDD": 3.06, "PCHB": 5.725}


def column_x(x):
    return MIRROR_X - x


def drop(cell, x, y1, y2, taps):
    """Metal4 from y1 to y2 with a via3 at each y in taps; a tap at y1 gets its end cap."""
    box(cell, "m4", x - 0.15, y1 - (0.145 if y1 in taps else 0.0), x + 0.15, y2)
    for y in taps:
        via(cell, "via3", x, y, below="tight", above=None)


def draw_slice(tile, pre, wdrv, sa):
    cell = layout.create_cell("lou_slice")
    cell.insert(pya.CellInstArray(sa.cell_index(), pya.Trans()))
    wdrv_y = sa.dbbox().top
    cell.insert(pya.CellInstArray(wdrv.cell_index(), pya.Trans(pya.Vector(0, um(wdrv_y)))))
    band_y = wdrv_y + wdrv.dbbox().top
    pre_y = CS_TRACKS[-1] + 0.40
    cell.insert(pya.CellInstArray(pre.cell_index(), pya.Trans(pya.Trans.M90, pya.Vector(um(MIRROR_X), um(pre_y)))))
    base = pre_y + pre.dbbox().top + GAP

    # tiles
    vss_taps, vdd_taps = [], []
    for row in range(16):
        if row % 2 == 0:
            origin = base + row * TILE_HEIGHT - TILE_Y[0]
            place = pya.Trans(pya.Trans.M90, pya.Vector(um(MIRROR_X), um(origin)))
            local = lambda value: origin + value
        else:
            origin = base + (row + 1) * TILE_HEIGHT + TILE_Y[0]
            place = pya.Trans(pya.Trans.R180, pya.Vector(um(MIRROR_X), um(origin)))
            local = lambda value: origin - value
        cell.insert(pya.CellInstArray(tile.cell_index(), place))
        label(cell, "m1", f"WL{row}", column_x(TILE_X[0] + 0.10), local(sum(WL_Y) / 2))
        for taps, rail in ((vss_taps, VSS_RAIL), (vdd_taps, VDD_RAIL)):
            rail_y = local(sum(rail) / 2)
            taps.append(rail_y)
            for strip_x in RING_VIAS:
                via(cell, "via1", column_x(strip_x), rail_y, along_x=False, above="long")
                via(cell, "via2", column_x(strip_x), rail_y, along_x=False, below=None)
    top = base + 16 * TILE_HEIGHT
    x1, x2 = column_x(EDGE_STRIPS[1][1]), column_x(EDGE_STRIPS[0][0])
    for strip_y in (base - 0.30, top):
        tap(cell, "p", x1, strip_y, x2, strip_y + 0.30, contacts=(x1 + 0.05, strip_y, x2 - 0.05, strip_y + 0.30))
        box(cell, "m1", x1 + 0.07, strip_y + 0.07, x2 - 0.07, strip_y + 0.23)

    # bitlines across the gap
    for net, x in (("BL", BL_X), ("BLB", BLB_X)):
        box(cell, "m2", column_x(x) - 0.10, base - GAP - 0.05, column_x(x) + 0.10, base + 0.05)
        label(cell, "m2", net, column_x(x), base - GAP / 2)

    # column selects into the band
    for net, x, track in (("CS", 1.01, CS_TRACKS[3]), ("CSB", 1.47, CS_TRACKS[7])):
        box(cell, "m3", 0.0, track - 0.105, GROUP_WIDTH, track + 0.105)
        box(cell, "m2", column_x(x) - 0.10, track - 0.10, column_x(x) + 0.10, pre_y + 0.05)
        via(cell, "via2", column_x(x), track, below="tight", above=None)
        label(cell, "m3", net, 1.0, track)

    # data lines from the group's straps to the column's mux leg
    for net in ("DL", "DLB"):
        y = pre_y + PRE_LINES[net]
        box(cell, "m3", STRAPS[net] - 0.24, y - 0.105, column_x(3.40) + 0.20, y + 0.105)
        drop(cell, STRAPS[net], band_y, y + 0.145, [y])
        label(cell, "m4", net, STRAPS[net], band_y - 1.0)

    # supplies and control lines between blocks
    sa_lines = {"WE": 3.67, "PCHB": 8.79}
    drop(cell, DROPS["WE"], sa_lines["WE"], wdrv_y + 0.80 + 0.145, [sa_lines["WE"], wdrv_y + 0.80])
    drop(cell, DROPS["PCHB"], sa_lines["PCHB"], pre_y + PRE_LINES["PCHB"] + 0.145,
         [sa_lines["PCHB"], pre_y + PRE_LINES["PCHB"]])
    drop(cell, DROPS["VSS"], wdrv_y + 0.34, vss_taps[-1] + 0.145,
         [wdrv_y + 0.34, pre_y + PRE_LINES["VSS"]] + vss_taps)
    drop(cell, STRAPS["VDD"], band_y, vdd_taps[-1] + 0.145, [pre_y + PRE_LINES["VDD"]] + vdd_taps)

    # ports
    for net, y in (("WE", sa_lines["WE"]), ("PCHB", sa_lines["PCHB"]), ("SAE", 3.22)):
        label(cell, "m3", net, 1.0, y)
    for net, y in (("VSS", 5.0), ("D", wdrv_y + 2.5), ("SO", 5.0), ("VDD", 5.0)):
        label(cell, "m4", net, STRAPS[net], y)
    return cell


# RING COST
# Without rings the strips' band between the NMOS and PMOS halves would close to a
# poly space, from PD1's upper gate contact to PU1's lower one, and the tile's sides
# would sit half an Activ space outside BL's pad and half a Metal2 space outside BLB.

STRIP_BAND = (1.08, 2.30)
BARE_TILE = ((BLB_X + 0.10 + 0.105) - (-0.06 - 0.105),
             TILE_HEIGHT - (STRIP_BAND[1] - STRIP_BAND[0] - 0.18))


def tap_area(cell):
    """Area of the tap strips under cell: Activ drawn outside the kit's devices."""
    strips = pya.Region()
    shapes = cell.begin_shapes_rec(layer["activ"])
    while not shapes.at_end():
        if not shapes.cell().is_proxy():
            strips.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return strips.merged().area() * layout.dbu ** 2


def report(tile, slice_cell):
    tile_area = (TILE_X[1] - TILE_X[0]) * TILE_HEIGHT
    bare = BARE_TILE[0] * BARE_TILE[1]
    column = (TILE_X[1] - TILE_X[0]) * (16 * TILE_HEIGHT + 0.60)
    size = slice_cell.dbbox()
    print(f"slice: {size.width():.2f} x {size.height():.2f} um, {size.area():.1f} um2, "
          f"ring strips {tap_area(slice_cell):.1f} um2")
    print(f"tile: {TILE_X[1] - TILE_X[0]:.2f} x {TILE_HEIGHT:.2f} um, {tile_area:.2f} um2 "
          f"with rings, {BARE_TILE[0]:.2f} x {BARE_TILE[1]:.2f} um, {bare:.2f} um2 without, "
          f"{tile_area / bare:.2f} times")
    print(f"column of 16 tiles: {column:.1f} um2 with rings, {16 * bare:.1f} um2 without, "
          f"{column / (16 * bare):.2f} times")


def main():
    os.makedirs(OUT, exist_ok=True)
    tile = draw_cell()
    column, height = draw_lou_pre()
    blocks = [draw_wdrv(), draw_sa(), draw_dout()]
    slice_cell = draw_slice(tile, column, blocks[0], blocks[1])
    for cell in [tile, column] + blocks + [slice_cell]:
        options = pya.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(os.path.join(OUT, f"{cell.name}.gds"), options)
    print(f"lou_pre: {TILE_X[1] - TILE_X[0]:.2f} x {height:.2f} um")
    for cell in blocks:
        size = cell.dbbox()
        print(f"{cell.name}: {size.width():.2f} x {size.height():.2f} um")
    report(tile, slice_cell)


main()
