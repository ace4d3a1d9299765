"""Row decoder: one decoder row per array row at the tile's 4.33 um pitch, with the
predecoders below row 0."""

from primitives import *


# ROW DECODER
# Each row is a NAND and its driver, drawn once and mirrored in y for odd rows, so
# facing rows share an n-well or a p-region as the tiles do. NMOS sit at the row's
# bottom edge, PMOS under its top edge, with a p+ and an n+ strip between them that
# vertical strips at both sides close into rings. Gate columns cross the strips on
# Metal1, so the strips are contacted only left of the devices and at the sides.
# The predecoders are rows of the same kind below row 0, P0 at row -1 down to P7 at
# row -8. Inputs rise on Metal2 columns at the left, predecoded lines and WLEN on
# Metal4 columns over the rows, and they reach the gates on Metal3 tracks between
# the rails.

PITCH = 4.33
NMOS_Y, GATE_N = 0.27, 1.755    # gate ends a poly space from the mirrored row's
P_STRIP = (1.825, 2.125)
NWELL_Y = 2.365
N_STRIP = (2.605, 2.905)
NARROW = 0.15                   # strip width between the gate contacts
GATE_P, PMOS_Y = 2.975, 3.46
PAD_Y = 3.76                    # Metal2 jogs over the PMOS
VDD_BAR = 4.24                  # shared with the mirrored row
WL_Y = (0.16, 0.32)
VSS_RAIL = (0.94, 1.32)
VDD_RAIL = (3.49, 3.87)
TRACKS = (1.80, 2.22, 2.64, 3.06)
ROW_STACKS = (1.80, 2.22, 2.43)     # WLEN's stack clear of the tracks passing it
VSS_VIA, G_VIA = 1.05, 0.70

BUS = ["A2", "A2B", "A3", "A3B", "A4", "A4B", "A5", "A5B"]
BUS_X = [0.35 + 0.44 * index for index in range(len(BUS))]
RING_LEFT = 5.80
X0 = RING_LEFT + 1.00           # first pad of every row
RING_RIGHT = X0 + 4.10
EDGE = RING_RIGHT + 0.54

# METAL4 COLUMNS
# The predecoded lines and WLEN run on Metal4 far apart, because their coupling to
# each other set most of their load when they shared a Metal2 bus. WLEN sits over
# its own gates. P4..P7 reach the second gate column from the left, the shortest
# next to WLEN, and P0, P1 lie beyond them. P2 and P3 reach the first gate column
# from the right. No track passes beside WLEN's via.
WLEN_X = X0 + 0.255 + 0.51 * 2
COLUMNS = {"WLEN": WLEN_X,
           "P4": WLEN_X - 1.475, "P5": WLEN_X - 2.275, "P6": WLEN_X - 3.075, "P7": WLEN_X - 3.875,
           "P0": WLEN_X - 4.775, "P1": WLEN_X - 5.675, "P2": WLEN_X + 2.125, "P3": WLEN_X + 3.22}
STRAPS = {"VDD": (BUS_X[0] + BUS_X[1]) / 2, "VSS": (BUS_X[2] + BUS_X[3]) / 2}   # between inputs


def snap(x1, y1, x2, y2):
    """A contact span shortened to whole hundredths along its length, so that the
    contacts tap() centres on it stay on the 5 nm grid."""
    if x2 - x1 > y2 - y1:
        x2 = x1 + int(round((x2 - x1) * 1000)) // 10 / 100
    else:
        y2 = y1 + int(round((y2 - y1) * 1000)) // 10 / 100
    return x1, y1, x2, y2


def gate_stack(cell, x, y):
    """Metal1 gate column up to a Metal3 track: a land pad along the column, the
    track's pad across it."""
    via(cell, "via1", x, y, along_x=False, below="tight", above="land")
    via(cell, "via2", x, y, below=None)


def draw_row(name, count, w_n, w_p, w_dn, w_dp, out_track, stacks):
    """One row, local to its bottom edge: a NAND of count inputs, top of the stack
    first, and its driver. Each input's via stack sits at its height in stacks. The
    output leaves on the wordline, or on track out_track when given. Returns the x of each input's gate column and of the output column."""
    cell = layout.create_cell(name)
    gates = [X0 + 0.255 + 0.51 * index for index in range(count)]

    # NMOS
    # G | in0 | .. | VSS, the driver sharing VSS when its width matches
    for index in range(count):
        transistor(cell, "nmos", w_n, 0.13, X0 - 0.15 + 0.51 * index, NMOS_Y)
    vss = [X0 + 0.51 * count]
    source = vss[0] if w_dn == w_n else vss[0] + 0.51
    vss.append(source)
    transistor(cell, "nmos", w_dn, 0.13, source - 0.15, NMOS_Y)
    drive = source + 0.255
    out_n = source + 0.51
    out_x = out_n + 0.51
    for x in set(vss):
        box(cell, "m1", x - 0.08, NMOS_Y, x + 0.08, VSS_VIA)
        via(cell, "via1", x, VSS_VIA, below="square", above="land")
        via(cell, "via2", x, VSS_VIA, below=None, above=None)
    box(cell, "m2", min(vss) - 0.24, VSS_VIA - 0.15, max(vss) + 0.24, VSS_VIA + 0.15)

    # PMOS
    # NAND fingers end on VDD, the driver's fingers start on it
    finger = w_p
    assert w_dp / finger == round(w_dp / finger), "the driver is drawn in NAND-wide fingers"
    fingers = round(w_dp / finger)
    assert fingers % 2 == 0, "the driver's fingers end on VDD"
    transistor(cell, "pmos", count * finger, 0.13, X0 - 0.15, PMOS_Y, ng=count)
    driver = transistor(cell, "pmos", w_dp, 0.13, source - 0.15, PMOS_Y, ng=fingers)
    nand_pads = [X0 + 0.51 * index for index in range(count + 1)]
    g_pads = [x for index, x in enumerate(nand_pads) if (count - index) % 2]
    vdd_pads = [x for index, x in enumerate(nand_pads) if not (count - index) % 2]
    vdd_pads += driver["pads"][0::2]
    out_pads = driver["pads"][1::2]
    top_p = PMOS_Y + finger
    for x in vdd_pads:
        box(cell, "m1", x - 0.08, top_p - 0.10, x + 0.08, PITCH)

    # GATE COLUMNS
    # Metal1 from the NMOS gate's contact to the PMOS gate's, across both strips
    for x in gates + [drive]:
        box(cell, "m1", x - 0.08, GATE_N - 0.13, x + 0.08, max(GATE_P + 0.13, TRACKS[3] + 0.145))
        poly_contact(cell, x, GATE_N)
    for x in gates:
        box(cell, "poly", x - 0.065, NMOS_Y + w_n + 0.17, x + 0.065, GATE_N)
        box(cell, "poly", x - 0.065, GATE_P, x + 0.065, PMOS_Y - 0.17)
        poly_contact(cell, x, GATE_P)
    box(cell, "poly", drive - 0.065, NMOS_Y + w_dn + 0.17, drive + 0.065, GATE_N)
    last = sorted(set(driver["gates"]))[-1]
    box(cell, "poly", drive - 0.065, GATE_P - 0.15, last[1], PMOS_Y - 0.16)
    poly_contact(cell, drive, GATE_P)
    for x, y in zip(gates, stacks):
        gate_stack(cell, x, y)

    # NAND OUTPUT
    # A Metal2 column left of the rows joins the G pads and meets the driver's gate on
    # the top track.
    g_x = X0 - 0.255
    box(cell, "m1", g_x, G_VIA - 0.16, X0, G_VIA + 0.16)
    via(cell, "via1", g_x, G_VIA, along_x=False, below="square")
    box(cell, "m2", g_x - 0.105, G_VIA, g_x + 0.105, PAD_Y)
    for x in g_pads:
        via(cell, "via1", x, PAD_Y, along_x=False, below="square")
    box(cell, "m2", g_x - 0.105, PAD_Y - 0.145, g_pads[-1] + 0.145, PAD_Y + 0.145)
    via(cell, "via2", g_x, TRACKS[3], below=None)
    gate_stack(cell, drive, TRACKS[3])
    box(cell, "m3", g_x - 0.145, TRACKS[3] - 0.105, drive + 0.145, TRACKS[3] + 0.105)

    # DRIVER OUTPUT
    # On Metal1 along the bottom edge, up a Metal2 column to the PMOS pads
    box(cell, "m1", out_n - 0.08, WL_Y[0], EDGE if out_track is None else out_x, WL_Y[1])
    via(cell, "via1", out_x, sum(WL_Y) / 2, below="tight")
    box(cell, "m2", out_x - 0.105, sum(WL_Y) / 2, out_x + 0.105, PAD_Y)
    for x in out_pads:
        via(cell, "via1", x, PAD_Y, along_x=False, below="square")
    box(cell, "m2", out_pads[0] - 0.145, PAD_Y - 0.145, max(out_pads[-1], out_x) + 0.145, PAD_Y + 0.145)
    if out_track is not None:
        via(cell, "via2", out_x, TRACKS[out_track], below=None)

    # STRIPS
    # Full width and contacted left of the devices, narrow under the gate columns so
    # the gate contacts keep their Metal1 end caps. The p+ strip's pSD widens away
    # from the NMOS gates.
    left, right = RING_LEFT, RING_RIGHT + 0.30
    full = X0 - 0.40
    for carrier, (y1, y2), (n1, n2) in (("p", P_STRIP, (P_STRIP[1] - NARROW, P_STRIP[1])),
                                        ("n", N_STRIP, (N_STRIP[0], N_STRIP[0] + NARROW))):
        tap(cell, carrier, left, y1, full, y2, contacts=snap(full - 0.28, y1, full - 0.12, y2))
        box(cell, "m1", left + 0.07, y1 + 0.07, full - 0.07, y2 - 0.07)
        box(cell, "activ", full - 0.10, n1, right, n2)
    box(cell, "psd", full - 0.10, P_STRIP[1] - 0.32, right, P_STRIP[1] + 0.13)

    # vertical strips, the right p+ one clear of the wordline
    for x in (left, RING_RIGHT):
        bottom = 0.0 if x == left else WL_Y[1] + 0.18
        tap(cell, "p", x, 0.0, x + 0.30, P_STRIP[1], contacts=snap(x, bottom + 0.05, x + 0.30, P_STRIP[0] - 0.11))
        box(cell, "m1", x + 0.07, bottom, x + 0.23, P_STRIP[1] - 0.07)
        tap(cell, "n", x, N_STRIP[0], x + 0.30, PITCH, contacts=snap(x, N_STRIP[1] + 0.11, x + 0.30, PITCH - 0.05))
        box(cell, "m1", x + 0.07, N_STRIP[0] + 0.07, x + 0.23, PITCH)
        ring_tie(cell, [x + 0.15], sum(VSS_RAIL) / 2)
        ring_tie(cell, [x + 0.15], sum(VDD_RAIL) / 2)
    box(cell, "nwell", left - 0.24, NWELL_Y, right + 0.24, PITCH)
    box(cell, "m1", left + 0.07, VDD_BAR, right - 0.07, PITCH)

    # rails
    box(cell, "m3", 0.0, VSS_RAIL[0], EDGE, VSS_RAIL[1])
    box(cell, "m3", 0.0, VDD_RAIL[0], EDGE, VDD_RAIL[1])
    return cell, gates, out_x


def draw_rowdec():
    cell = layout.create_cell("lou_rowdec")
    devices = netlist("lou_rowdec")

    def size(name):
        return devices[name][4]

    def gate(name):
        return devices[name][1]

    # row and predecoder cells, sizes alike in every row
    rows = [[gate(f"XR{row}N{stage}") for stage in "ABC"] for row in range(16)]
    predecoders = [[gate(f"XQ{index}N{stage}") for stage in "AB"] for index in range(8)]
    for prefix, count, groups in (("XR", 16, ("NA NB NC", "PA PB PC", "DN", "DP")),
                                  ("XQ", 8, ("NA NB", "PA PB", "IN", "IP"))):
        for group in groups:
            widths = {size(f"{prefix}{index}{suffix}") for index in range(count) for suffix in group.split()}
            assert len(widths) == 1, f"{prefix} {group} differ"
    for index, nets in enumerate(rows):
        assert {gate(f"XR{index}P{stage}") for stage in "ABC"} == set(nets)
    for index, nets in enumerate(predecoders):
        assert {gate(f"XQ{index}P{stage}") for stage in "AB"} == set(nets)
    assert all(values[5] == 0.13 for values in devices.values()), "the rows are drawn for 0.13 um gates"
    row_cell, row_gates, _ = draw_row("lou_rowdec_row", len(rows[0]), size("XR0NA"), size("XR0PA"),
                                      size("XR0DN"), size("XR0DP"), None, ROW_STACKS)
    pre_cell, pre_gates, pre_out = draw_row("lou_rowdec_predecoder", len(predecoders[0]), size("XQ0NA"),
                                            size("XQ0PA"), size("XQ0IN"), size("XQ0IP"), 2, TRACKS[:2])

    # ROWS
    # Row r spans r * PITCH up, predecoder P_i is row -1 - i.
    taps = {}

    def place(kind, row):
        if row % 2 == 0:
            trans = pya.Trans(pya.Vector(0, um(row * PITCH)))
            local = lambda y: row * PITCH + y
        else:
            trans = pya.Trans(pya.Trans.M0, pya.Vector(0, um((row + 1) * PITCH)))
            local = lambda y: (row + 1) * PITCH - y
        cell.insert(pya.CellInstArray(kind.cell_index(), trans))
        return local

    def track(net, x, y):
        taps.setdefault(net, []).append((x, y))

    for row, nets in enumerate(rows):
        local = place(row_cell, row)
        for net, x, y in zip(nets, row_gates, ROW_STACKS):
            track(net, x, local(y))
        label(cell, "m1", f"WL{row}", EDGE - 0.10, local(sum(WL_Y) / 2))
    for index, nets in enumerate(predecoders):
        local = place(pre_cell, -1 - index)
        for net, x, y in zip(nets, pre_gates, TRACKS):
            track(net, x, local(y))
        track(f"P{index}", pre_out, local(TRACKS[2]))

    # closing strips below the lowest and above the highest row
    bottom, top = -8 * PITCH, 16 * PITCH
    left, right = RING_LEFT, RING_RIGHT + 0.30
    for edge, sign in ((bottom, -1), (top, 1)):
        y1, y2 = sorted((edge + sign * 0.24, edge + sign * 0.54))
        tap(cell, "p", left, y1, right, y2, contacts=snap(left + 0.05, y1, right - 0.05, y2))
        box(cell, "m1", left + 0.07, y1 + 0.07, right - 0.07, y2 - 0.07)
        for x in (left, RING_RIGHT):
            box(cell, "activ", x, min(edge, y1), x + 0.30, max(edge, y2))
            box(cell, "psd", x - 0.03, min(edge, y1), x + 0.33, max(edge, y2))
        box(cell, "m1", left + 0.07, min(edge, y1 + 0.07), left + 0.23, max(edge, y2 - 0.07))

    # BUS
    # Inputs rise on Metal2 from the bottom edge to their predecoders
    y_bottom, y_top = bottom - 0.60, top + 0.60
    for x, net in zip(BUS_X, BUS):
        ys = [y for _, y in taps[net]]
        box(cell, "m2", x - 0.10, y_bottom, x + 0.10, max(ys) + 0.145)
        for column, y in taps[net]:
            via(cell, "via2", x, y, along_x=False, below=None, above=None)
            box(cell, "m3", x - 0.145, y - 0.105, column + 0.145, y + 0.105)
        label(cell, "m2", net, x, y_bottom + 0.20)

    # COLUMNS
    # WLEN enters at the bottom edge, each predecoded line rises from its predecoder.
    # A short track is drawn at least 0.69 um long for the Metal3 minimum area.
    assert max(COLUMNS.values()) + 0.145 < EDGE + 0.001
    for net, x in COLUMNS.items():
        ys = [y for _, y in taps[net]]
        low = y_bottom if net == "WLEN" else min(ys) - 0.145
        box(cell, "m4", x - 0.10, low, x + 0.10, max(ys) + 0.145)
        for column, y in taps[net]:
            via(cell, "via3", x, y, below=None, above=None)
            left = min(x, column) - 0.145
            box(cell, "m3", left, y - 0.105, max(x, column, left + 0.545) + 0.145, y + 0.105)
    label(cell, "m4", "WLEN", WLEN_X, y_bottom + 0.20)

    # SUPPLIES
    # Metal4 straps join the rails of every row
    for net, rail in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL)):
        x = STRAPS[net]
        box(cell, "m4", x - 0.10, y_bottom, x + 0.10, y_top)
        for row in range(-8, 16):
            y = row * PITCH + (sum(rail) / 2 if row % 2 == 0 else PITCH - sum(rail) / 2)
            via(cell, "via3", x, y, below=None, above=None)
        label(cell, "m4", net, x, 0.5 * PITCH)
        label(cell, "m3", net, 0.50, sum(rail) / 2)
    return cell
