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
# Each well holds two rows. Next to LE's track sit the input and feedback gates in one
# diffusion Q | feedback | X | input | D, with the enable inverter VSS/VDD | LE | LEB
# beside them, so LE, LEB and X cross between the wells on short straight columns.
# The output inverters sit in the far rows, their supply pads at the outer ends.
# LE, VDD and VSS run on Metal3 across the width, so copies abut side by side,
# plain or mirrored. D enters at the bottom and Q and QB leave at the top on Metal2.

LATCH_WIDTH = 4.60


def draw_latch():
    cell = layout.create_cell("lou_latch")
    sizes = {name: values[4:] for name, values in netlist("lou_latch").items()}
    assert all(l == 0.13 for _, l in sizes.values()), "the rows are drawn for 0.13 um gates"
    assert sizes["XB0N"] == sizes["XB1N"] and sizes["XB0P"] == sizes["XB1P"]
    assert sizes["XFN"][0] == sizes["XFP"][0] == 0.20, "the feedback gates sit between wider pads"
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

    # pads of the gate rows, and the columns between the wells
    rail_x, leb_x, q_x, x_x, d_x = 1.03, 1.54, 2.05, 2.62, 3.13
    le_x, qb_x = 0.87, 3.80
    leb_column, x_column, d_column, qb_column = 1.45, 2.76, 3.60, 4.25
    left, right = 0.47, 4.13                     # inner edges of the rings' Metal1

    # GATE ROWS
    # VSS | XEN | LEB beside Q | XFN | X | XGN | D, and the same in the well with XEP,
    # XFP and XGP. The PCell draws a 0.20 um device with a longer drain pad, which
    # keeps the feedback gate's poly clear of the input gate's wider pad.
    y_n, y_p = 2.20, 4.78
    xgn = place("nmos", "XGN", x_x - 0.15, y_n)
    xfn = place("nmos", "XFN", q_x - 0.15, y_n + 0.05)
    xen = place("nmos", "XEN", rail_x - 0.15, y_n + 0.05)
    xgp = place("pmos", "XGP", x_x - 0.15, y_p)
    xfp = place("pmos", "XFP", q_x - 0.15, y_p + 0.15)
    xep = place("pmos", "XEP", rail_x - 0.15, y_p + 0.05)
    assert abs(xfn["d"] - x_x) < 1e-6 and abs(xgn["d"] - d_x) < 1e-6 and abs(xen["d"] - leb_x) < 1e-6
    assert abs(xfp["d"] - x_x) < 1e-6 and abs(xgp["d"] - d_x) < 1e-6 and abs(xep["d"] - leb_x) < 1e-6

    # OUTPUT ROWS
    # VSS | XB1N | Q and QB | XB0N | VSS, the PMOS pair the same, with XB0's gate
    # beyond XG's so its contact clears XG's poly
    y_low, y_high = 1.00, 5.90
    out_x = 1.995
    xb1n = place("nmos", "XB1N", out_x - 0.15, y_low)
    xb0n = place("nmos", "XB0N", xb1n["d"] + 0.36, y_low)
    xb1p = place("pmos", "XB1P", out_x - 0.15, y_high)
    xb0p = place("pmos", "XB0P", xb1p["d"] + 0.36, y_high)
    low_q, low_qb, low_rail = xb1n["d"], xb0n["s"], xb0n["d"]

    # LE: one poly line over each gate row, tied to the track by one column
    le_n, le_p = 2.96, 4.52
    for device, y in ((xen, le_n), (xgn, le_n), (xep, le_p), (xfp, le_p)):
        box(cell, "poly", device["gate"][0], min(y, device["poly"][1]), device["gate"][1], max(y, device["poly"][0]))
    box(cell, "poly", le_x, le_n - 0.08, xgn["gate"][1], le_n + 0.08)
    box(cell, "poly", le_x, le_p - 0.08, xfp["gate"][1], le_p + 0.08)
    for y in (le_n, le_p):
        contact(le_x, y)
        via(cell, "via1", le_x, y, below="land")
    wire("m2", le_x, le_n, le_x, le_p, 0.105)
    via(cell, "via2", le_x, 3.76, below="tight", above=None)

    # LEB: XFN's gate under its row to XEN's drain, XGP's under its own to XEP's
    leb_n = 2.03
    box(cell, "poly", leb_x + 0.21, leb_n - 0.065, xfn["gate"][1], leb_n + 0.065)
    box(cell, "poly", xfn["gate"][0], leb_n - 0.065, xfn["gate"][1], xfn["poly"][0])
    contact(leb_x + 0.21, leb_n)
    wire("m1", leb_x, leb_n, leb_x + 0.21, leb_n)
    box(cell, "m1", leb_x - 0.08, leb_n, leb_x + 0.145, xen["bottom"] + 0.15)
    gate_to(xgp, le_p)
    wire("m1", leb_x, le_p, sum(xgp["gate"]) / 2, le_p)
    box(cell, "m1", leb_x - 0.08, le_p, leb_x + 0.08, xep["bottom"] + 0.10)
    pad_via(leb_column, xen["bottom"] + 0.15)
    via(cell, "via1", leb_column, le_p)
    wire("m2", leb_column, xen["bottom"] + 0.15, leb_column, le_p, 0.105)

    # X: pads to the output gates between the rows, and across on one column
    x_n, x_p = 1.86, 5.64
    gate_x = gate_to(xb0n, x_n)
    wire("m1", x_x, x_n, gate_x, x_n)
    box(cell, "m1", x_x - 0.08, x_n, x_x + 0.08, y_n + 0.10)
    gate_to(xb0p, x_p)
    wire("m1", x_x, x_p, gate_x, x_p)
    box(cell, "m1", x_x - 0.08, y_p + 0.50, x_x + 0.08, x_p)
    for y in (y_n + 0.20, y_p + 0.30):
        via(cell, "via1", x_column, y, along_x=False)
        wire("m1", x_x, y, x_column, y)
    wire("m2", x_column, y_n + 0.20, x_column, y_p + 0.30, 0.105)

    # QB: XB1's gates on the far sides of the output rows, up beside the ring
    # because D must pass left of the via on the NMOS side
    qb_n, qb_p = 0.72, 7.40
    for device, row, y in ((xb1n, y_low, qb_n), (xb1p, y_high, qb_p)):
        gate_to(device, y)
        wire("m1", sum(device["gate"]) / 2, y, qb_x, y)
        box(cell, "m1", low_qb - 0.08, min(y, row + 0.30), low_qb + 0.08, max(y, row + 0.30))
        via(cell, "via1", qb_x, y)
        wire("m2", qb_x, y, qb_column, y, 0.105)
    box(cell, "m2", qb_column - 0.105, qb_n, qb_column + 0.105, height)

    # Q: from the top through both pads of each well
    pad_via(q_x, y_n + 0.25)
    pad_via(q_x, y_p + 0.30)
    pad_via(low_q, y_low + 0.30)
    pad_via(low_q, y_high + 0.60)
    wire("m2", low_q, y_low + 0.30, q_x, y_low + 0.30, 0.105)
    wire("m2", q_x, y_low + 0.30, q_x, y_high + 0.20, 0.105)
    wire("m2", q_x, y_high + 0.20, low_q, y_high + 0.20, 0.105)
    box(cell, "m2", low_q - 0.105, y_high + 0.20, low_q + 0.105, height)

    # D: up the row's edge to the input pad, then across on its own column
    d_entry = d_x + 0.12
    pad_via(d_entry, y_n + 0.20)
    pad_via(d_column, y_p + 0.30)
    wire("m1", d_x, y_p + 0.30, d_column, y_p + 0.30)
    box(cell, "m2", d_entry - 0.105, 0.0, d_entry + 0.105, y_n + 0.20)
    wire("m2", d_entry, y_n + 0.20, d_column, y_n + 0.20, 0.145)
    wire("m2", d_column, y_n + 0.20, d_column, y_p + 0.30, 0.105)

    # rails: every supply pad to its ring's side
    for x, y in ((rail_x, y_n + 0.20), (out_x, y_low + 0.30), (rail_x, y_p + 0.30), (out_x, y_high + 0.60)):
        wire("m1", left, y, x, y)
    for y in (y_low + 0.30, y_high + 0.60):
        wire("m1", low_rail, y, right, y)

    # RINGS AND LINES
    ring(cell, "p", 0.24, 0.20, LATCH_WIDTH - 0.24, 3.52)
    ring(cell, "n", 0.24, 4.00, LATCH_WIDTH - 0.24, 8.78)
    box(cell, "psd", 0.57, 4.33, LATCH_WIDTH - 0.57, 8.45)
    box(cell, "nwell", 0.0, 3.76, LATCH_WIDTH, height)
    ring_tie(cell, (0.85, 1.60), 0.35)
    ring_tie(cell, (0.85, 1.60), 8.63)
    for net, y1, y2 in (("VSS", 0.20, 0.44), ("LE", 3.655, 3.865), ("VDD", 8.51, 8.75)):
        box(cell, "m3", 0.0, y1, LATCH_WIDTH, y2)
        label(cell, "m3", net, 0.60, (y1 + y2) / 2)
    label(cell, "m2", "D", d_entry, 0.10)
    label(cell, "m2", "Q", low_q, height - 0.10)
    label(cell, "m2", "QB", qb_column, height - 0.10)
    return cell
