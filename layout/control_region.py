"""Control region, lower left under the row decoder: the control's timing, the column
decoder and the input latches."""

from primitives import *


# CONTROL


# COLUMN DECODER
# Four select slices side by side, each a NAND2 chain N | A1x | M | A0x | VSS and an
# inverter pair CS | N | VSS | CS | CSB over the same columns in both rows. The
# address lines cross the middle on Metal3, N, CS and CSB on Metal2 columns, and
# CS and CSB leave at the top edge on Metal2.

CODER_WIDTH = 14.40
SLICE_PITCH = 3.27
ADDRESS_TRACKS = {"A0": 4.04, "A0B": 3.60, "A1": 3.16, "A1B": 2.72}


def draw_coldec():
    cell = layout.create_cell("lou_coldec")
    devices = netlist("lou_coldec")
    sizes = {name: values[4:] for name, values in devices.items()}
    assert all(l == 0.13 for _, l in sizes.values()), "the rows are drawn for 0.13 um gates"
    for select in range(4):
        assert sizes[f"XN{select}A"] == sizes[f"XN{select}B"] == sizes["XN0A"]
        assert sizes[f"XP{select}A"] == sizes[f"XP{select}B"] == sizes["XP0A"]
        assert sizes[f"XS{select}N"] == sizes[f"XB{select}N"] == sizes["XS0N"]
        assert sizes[f"XS{select}P"] == sizes[f"XB{select}P"] == sizes["XS0P"]
    height = 7.66
    y_n, y_p = 0.85, 4.79                     # NMOS and PMOS diffusion bottoms
    near_n, far_n = 2.11, 2.52                # NMOS gate contacts, N and the rest
    far_p, near_p = 4.12, 4.53                # PMOS gate contacts
    w_nand, w_pull = sizes["XN0A"][0], sizes["XP0A"][0]
    w_n, w_p = sizes["XS0N"][0], sizes["XS0P"][0]

    def wire(metal, x1, y1, x2, y2, half=0.08):
        box(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def gate_to(device, index, y):
        """Poly from finger index to a contact at y, returning its x."""
        left, right = spans(device)[index]
        ends = device["poly"]
        box(cell, "poly", left, min(y, ends[1]), right, max(y, ends[0]))
        x = (left + right) / 2
        poly_contact(cell, x, y)
        box(cell, "m1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)
        return x

    def column_via(x, y):
        via(cell, "via1", x, y, along_x=False, below="square")

    # address lines
    for net, y in ADDRESS_TRACKS.items():
        box(cell, "m3", 0.60, y - 0.105, CODER_WIDTH - 0.60, y + 0.105)
        label(cell, "m3", net, 0.80, y)

    for select in range(4):
        origin = 0.90 + select * SLICE_PITCH
        nand_n = transistor(cell, "nmos", 2 * w_nand, 0.13, origin - 0.15, y_n, ng=2)
        nand_p = transistor(cell, "pmos", 2 * w_pull, 0.13, origin - 0.15, y_p, ng=2)
        inverters_n = transistor(cell, "nmos", 2 * w_n, 0.13, origin + 1.59, y_n, ng=2)
        inverters_p = transistor(cell, "pmos", 2 * w_p, 0.13, origin + 1.59, y_p, ng=2)
        n_x, m_x, vss_x = nand_n["pads"]
        cs_x, rail_x, csb_x = inverters_n["pads"]
        link_x = vss_x + 0.255                # N column between the chains

        # NAND inputs, the series device next to N on the first finger
        for index, device in enumerate((f"XN{select}A", f"XN{select}B")):
            net = devices[device][1]
            x = gate_to(nand_n, index, far_n)
            assert gate_to(nand_p, index, far_p) == x
            for y in (far_n, far_p):
                via(cell, "via1", x, y, below="square")
            track = ADDRESS_TRACKS[net]
            box(cell, "m2", x - 0.105, far_n, x + 0.105, far_p)
            via(cell, "via2", x, track, below=None)

        # N on the near lines of both rows and the column between the chains
        gate_to(inverters_n, 0, near_n)
        gate_to(inverters_p, 0, near_p)
        wire("m1", n_x, near_n, sum(spans(inverters_n)[0]) / 2, near_n)
        box(cell, "m1", n_x - 0.08, y_n + w_nand - 0.10, n_x + 0.08, near_n)
        wire("m1", n_x, near_p, sum(spans(inverters_p)[0]) / 2, near_p)
        box(cell, "m1", vss_x - 0.08, near_p, link_x + 0.105, near_p + 0.145)
        for x in (n_x, vss_x):
            box(cell, "m1", x - 0.08, near_p, x + 0.08, y_p + 0.10)
        for y in (near_n, near_p):
            via(cell, "via1", link_x, y, along_x=False)
        wire("m2", link_x, near_n, link_x, near_p, 0.105)

        # CS to the second inverter on the far lines, CS and CSB up to the top
        for device, y in ((inverters_n, far_n), (inverters_p, far_p)):
            x = gate_to(device, 1, y)
            wire("m1", cs_x, y, x, y)
            via(cell, "via1", cs_x, y)
        for x in (cs_x, csb_x):
            column_via(x, y_n + 0.50)
            column_via(x, y_p + 0.50)
            box(cell, "m2", x - 0.105, y_n + 0.35, x + 0.105, height)
        label(cell, "m2", f"CS{select}", cs_x, height - 0.10)
        label(cell, "m2", f"CSB{select}", csb_x, height - 0.10)

        # one address input per slice, up from the bottom edge
        net = list(ADDRESS_TRACKS)[select]
        track = ADDRESS_TRACKS[net]
        box(cell, "m2", rail_x - 0.105, 0.0, rail_x + 0.105, track + 0.145)
        via(cell, "via2", rail_x, track, below=None)
        label(cell, "m2", net, rail_x, 0.10)

        # rails
        for x in (vss_x, rail_x):
            box(cell, "m1", x - 0.08, 0.43, x + 0.08, y_n + 0.10)
        for x, top in ((m_x, y_p + w_pull), (rail_x, y_p + w_p)):
            box(cell, "m1", x - 0.08, top - 0.10, x + 0.08, 7.25)
        ring_tie(cell, (origin + 1.00,), 0.35)
        ring_tie(cell, (origin + 0.75,), 7.27)

    # RINGS AND LINES
    ring(cell, "p", 0.24, 0.20, CODER_WIDTH - 0.24, 3.08)
    ring(cell, "n", 0.24, 3.56, CODER_WIDTH - 0.24, 7.42)
    box(cell, "nwell", 0.0, 3.32, CODER_WIDTH, height)
    box(cell, "psd", 0.57, 3.89, CODER_WIDTH - 0.57, 7.09)
    for net, y1, y2 in (("VSS", 0.20, 0.44), ("VDD", 7.15, 7.39)):
        box(cell, "m3", 0.0, y1, CODER_WIDTH, y2)
        label(cell, "m3", net, 0.60, (y1 + y2) / 2)
    return cell


# INPUT LATCH
# One NMOS diffusion and the PMOS devices above it share the pad columns. XFP and
# the enable inverter are stacked outside the rows on the gate lines they share.
# LE, VDD and VSS run on Metal3 across the width, so copies abut side by side,
# plain or mirrored. D enters at the bottom and Q and QB leave at the top on Metal2.

LATCH_WIDTH = 4.60


def draw_latch():
    cell = layout.create_cell("lou_latch")
    sizes = {name: values[4:] for name, values in netlist("lou_latch").items()}
    assert all(l == 0.13 for _, l in sizes.values()), "the rows are drawn for 0.13 um gates"
    assert sizes["XB0N"] == sizes["XB1N"] and sizes["XB0P"] == sizes["XB1P"]
    height = 9.02

    def wire(metal, x1, y1, x2, y2, half=0.08):
        box(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def contact(x, y):
        poly_contact(cell, x, y)
        box(cell, "m1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)

    def gate_to(device, y):
        """Poly from the gate's end nearest y to a contact at y, returning its x."""
        middle = sum(device["gate"]) / 2
        box(cell, "poly", device["gate"][0], min(y, device["poly"][1]), device["gate"][1], max(y, device["poly"][0]))
        contact(middle, y)
        return middle

    def place(model, name, x, y):
        w, l = sizes[name]
        device = transistor(cell, model, w, l, x, y)
        device["bottom"], device["top"] = y, y + w
        return device

    def pad_via(x, y):
        via(cell, "via1", x, y, along_x=False, below="square")

    # NMOS ROW
    # D | XGN | X | XFN | Q | XB1N | VSS | XB0N | QB in one diffusion. The PCells'
    # contacts sit at heights that depend on w, so XGN and XFN are raised to line
    # theirs up with XB1N's on the shared pads.
    y_n = 2.14
    xgn = place("nmos", "XGN", 1.28 - 0.15, y_n + 0.10)
    xfn = place("nmos", "XFN", xgn["d"] - 0.15, y_n + 0.15)
    xb1n = place("nmos", "XB1N", xfn["d"] - 0.15, y_n)
    xb0n = place("nmos", "XB0N", xb1n["d"] - 0.15, y_n)
    d_x, x_x, q_x, vss_x, qb_x = xgn["s"], xgn["d"], xfn["d"], xb1n["d"], xb0n["d"]
    le_x, leb_x = d_x - 0.48, qb_x + 0.42          # LE and LEB columns
    pad_n = y_n + 0.30

    # PMOS ROW
    # D | XGP | X and Q | XB1P | VDD | XB0P | QB 0.03 off the NMOS pads; XFP sits
    # above between X and Q, because a 0.30 um device between the wider pads would
    # bring its poly ends too close to their diffusion.
    y_p = 5.26
    xgp = place("pmos", "XGP", d_x + 0.03 - 0.15, y_p)
    xb1p = place("pmos", "XB1P", xgp["d"] + 0.51 - 0.15, y_p)
    xb0p = place("pmos", "XB0P", xb1p["d"] - 0.15, y_p)
    xfp = place("pmos", "XFP", xgp["d"] - 0.15, 6.71)
    pad_p = y_p + 0.30

    # ENABLE INVERTER
    # XEN under XGN and XEP over XFP, each on its neighbour's gate line
    xen = place("nmos", "XEN", d_x - 0.15, 0.85)
    xep = place("pmos", "XEP", xgp["d"] - 0.15, 7.55)
    box(cell, "poly", xen["gate"][0], xen["poly"][1] - 0.01, xen["gate"][1], xgn["poly"][0] + 0.01)
    box(cell, "poly", xfp["gate"][0], xfp["poly"][1] - 0.01, xfp["gate"][1], xep["poly"][0] + 0.01)

    # LE from both gate lines to its column
    y_low, y_high = 1.40, 7.28
    box(cell, "poly", le_x - 0.15, y_low - 0.15, sum(xen["gate"]) / 2, y_low + 0.15)
    poly_contact(cell, le_x, y_low)
    pad_via(le_x, y_low)
    contact(sum(xfp["gate"]) / 2, y_high)
    wire("m1", le_x, y_high, sum(xfp["gate"]) / 2, y_high)
    via(cell, "via1", le_x, y_high, along_x=False)
    wire("m2", le_x, y_low, le_x, y_high, 0.105)

    # LEB from XEN under the row to XFN and over to its column
    box(cell, "m1", x_x - 0.08, xen["top"] - 0.10, x_x + 0.08, y_low)
    gate_to(xfn, y_low)
    wire("m1", x_x, y_low, leb_x, y_low)
    via(cell, "via1", leb_x, y_low, along_x=False)

    # LEB to XGP above its row and to XEP, back on a Metal3 track
    leb_y, track_y = 6.15, xep["bottom"] + 0.30
    gate_to(xgp, leb_y)
    wire("m1", d_x, leb_y, sum(xgp["gate"]) / 2, leb_y)
    via(cell, "via1", d_x, leb_y)
    wire("m1", d_x, track_y, xep["s"], track_y)
    via(cell, "via1", d_x, track_y, along_x=False)
    via(cell, "via2", d_x, track_y, below=None)
    wire("m2", d_x, leb_y, d_x, track_y, 0.105)
    wire("m2", leb_x, y_low, leb_x, track_y, 0.105)
    via(cell, "via2", leb_x, track_y, along_x=False, below="tight", above="tight")
    wire("m3", d_x, track_y, leb_x, track_y, 0.105)

    # QB gates, XB1N below its row and XB1P below its own
    qb_n, qb_p = 1.81, 4.93
    gate_to(xb1n, qb_n)
    wire("m1", sum(xb1n["gate"]) / 2, qb_n, qb_x, qb_n)
    via(cell, "via1", qb_x, qb_n, along_x=False)
    gate_to(xb1p, qb_p)
    wire("m1", sum(xb1p["gate"]) / 2, qb_p, qb_x, qb_p)
    via(cell, "via1", qb_x, qb_p, along_x=False)

    # X gates, XB0N above its row and XB0P below its own, and XFP
    x_n, x_p = 3.00, 4.52
    gate_to(xb0n, x_n)
    wire("m1", x_x, x_n, sum(xb0n["gate"]) / 2, x_n)
    box(cell, "m1", x_x - 0.08, xgn["top"] - 0.10, x_x + 0.08, x_n)
    via(cell, "via1", x_x, x_n)
    gate_to(xb0p, x_p)
    wire("m1", x_x, x_p, sum(xb0p["gate"]) / 2, x_p)
    box(cell, "m1", x_x - 0.08, x_p, x_x + 0.08, y_p + 0.10)
    via(cell, "via1", x_x, x_p)
    pad_via(x_x, xfp["bottom"] + 0.15)
    wire("m2", x_x, x_n, x_x, xfp["bottom"] + 0.15, 0.105)

    # D, Q and QB columns
    for x in (d_x, q_x, qb_x):
        pad_via(x, pad_n)
        pad_via(x, pad_p)
    pad_via(q_x, xfp["bottom"] + 0.15)
    box(cell, "m2", d_x - 0.105, 0.0, d_x + 0.105, pad_p + 0.10)
    box(cell, "m2", q_x - 0.105, pad_n, q_x + 0.105, height)
    box(cell, "m2", qb_x - 0.105, qb_n, qb_x + 0.105, height)

    # rails
    pad_via(vss_x, pad_n)
    wire("m2", vss_x, 0.32, vss_x, pad_n, 0.105)
    via(cell, "via2", vss_x, 0.32, along_x=False, below="tight", above=None)
    box(cell, "m1", xen["s"] - 0.08, 0.43, xen["s"] + 0.08, xen["bottom"] + 0.10)
    for x, bottom in ((xb1p["d"], xb1p["top"]), (xep["d"], xep["top"])):
        box(cell, "m1", x - 0.08, bottom - 0.10, x + 0.08, 8.55)

    # RINGS AND LINES
    ring(cell, "p", 0.24, 0.20, LATCH_WIDTH - 0.24, 3.52)
    ring(cell, "n", 0.24, 4.00, LATCH_WIDTH - 0.24, 8.78)
    box(cell, "psd", 0.57, 4.33, LATCH_WIDTH - 0.57, 8.45)
    box(cell, "nwell", 0.0, 3.76, LATCH_WIDTH, height)
    ring_tie(cell, (2.08, 3.60), 0.35)
    ring_tie(cell, (0.85, 1.60), 8.63)
    for net, y1, y2 in (("VSS", 0.20, 0.44), ("LE", 3.655, 3.865), ("VDD", 8.51, 8.75)):
        box(cell, "m3", 0.0, y1, LATCH_WIDTH, y2)
        label(cell, "m3", net, 0.60, (y1 + y2) / 2)
    via(cell, "via2", le_x, 3.76, below="tight", above=None)
    label(cell, "m2", "D", d_x, 0.10)
    label(cell, "m2", "Q", q_x, height - 0.10)
    label(cell, "m2", "QB", qb_x, height - 0.10)
    return cell
