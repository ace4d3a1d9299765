"""Column periphery: the precharge trio and mux leg at the tile's pitch."""

from primitives import *
from tile_array import BL_X, BLB_X, TILE_X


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
