"""Group periphery: write driver, sense amplifier and output latch across a bit group's 18.40 um."""

from primitives import *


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
