"""Control region, lower left under the row decoder: the control's timing, the column
decoder and the input latches."""

from primitives import *


# CONTROL
# Every NMOS sits under a PMOS with the same gate net, in three row pairs stacked
# with the middle pair mirrored, so facing wells share their ring bars. A pair's
# columns are its pads at their pitch plus a gate column, Metal2 from each signal
# pin to its net's Metal3 track. Gates are contacted on the channel side of each row
# and jog on Metal1 to a column free of signal pads. Rails leave the rows outward on
# Metal1. Nets between pairs rise on Metal4.
#
# The order below keeps each net's pins close together and in as few pairs as it
# can, so the nets that switch every cycle carry little wire. That interleaves the
# logic groups.

CTRL_PAIRS = [
    # latch enable and the third clock stage beside CLK's port, mode, read end
    ["XS1N", "XLEN", "XWLN", "XD3AN", "XD3BN", "XLEN2", "XWRNA", "XWRNB", "XWIN",
     "XRDNB", "XRDNA", "XDLN3", "XPAN", "XQLN4", "XDLN", "XDIN", "XDLN2", "XQLIN",
     "XKD1N", "XKD2N"],
    # wordline enable, WOFF's delay, DND, SAE's driver, the start of the QLE delay
    ["XWB2N", "XWB1N", "XWLN2", "XD2BN", "XPON2", "XS5N", "XS6N", "XWLN3", "XWEN",
     "XPON3", "XPAN2", "XWON", "XWON2", "XDD1N", "XDD2N", "XSEN4", "XS7N", "XSEIN",
     "XWD1N", "XQD1N", "XQD2N", "XWD2N", "XWD3N"],
    # clock and sense delays, precharge and write enables, SAE's and QLE's gates
    ["XS2N", "XS3N", "XD1BN", "XD1AN", "XD2AN", "XS4N", "XPON", "XQLN3", "XWEN2",
     "XQLN2", "XQLN", "XSEN", "XSEN2", "XSEN3", "XS8N", "XPB1N", "XWEIN", "XPB2N",
     "XQD3N", "XQD4N"],
]
CTRL_INPUTS = ("CLK", "CENL", "WENL", "LE")      # on Metal3 at the left edge
CTRL_OUTPUTS = ("PCHB", "WE", "SAE", "QLE")      # on Metal3 at the right edge
CTRL_FINGER = {"nmos": 0.80, "pmos": 1.20}       # widest finger of each row
CTRL_HEIGHT = 5.48                               # least height of a row pair
CTRL_SPREAD = 0.84                               # widest pitch of the middle tracks


def ctrl_partner(devices, name, used):
    """The PMOS named like the NMOS, or else a free one on its gate net."""
    head, _, tail = name.rpartition("N")
    named = head + "P" + tail
    if named in devices and named not in used and devices[named][1] == devices[name][1]:
        return named
    return next(other for other, values in devices.items() if values[3] == "sg13_lv_pmos"
                and values[1] == devices[name][1] and other not in used)


def ctrl_fingers(model, w):
    for count in (1, 2, 3, 4):
        finger = round(w / count, 3)
        if finger <= CTRL_FINGER[model] and abs(finger * 200 - round(finger * 200)) < 1e-6:
            return count
    raise ValueError(f"no finger count for {model} w={w}")


def draw_ctrl():
    """Drawn again with a slot's gate on a column of its own wherever, on a column
    shared with a series node, its Metal2 would meet the node's."""
    own = set()
    while True:
        try:
            return draw_ctrl_once(own)
        except CtrlCrossing as crossing:
            layout.delete_cell(crossing.cell.cell_index())
            own.add(crossing.slot)


class CtrlCrossing(Exception):
    def __init__(self, cell, slot):
        super().__init__(slot)
        self.cell, self.slot = cell, slot


def draw_ctrl_once(own):
    cell = layout.create_cell("lou_ctrl")
    devices = netlist("lou_ctrl")
    rails = ("VSS", "VDD")
    used = set()

    # nets on NMOS pads alone and on PMOS pads alone, which may share a gate column
    pads = {model: set() for model in ("sg13_lv_nmos", "sg13_lv_pmos")}
    for drain, gate, source, model, w, l in devices.values():
        pads[model] |= {drain, source}
    gates = {values[1] for values in devices.values()}
    only_n = pads["sg13_lv_nmos"] - pads["sg13_lv_pmos"] - gates
    only_p = pads["sg13_lv_pmos"] - pads["sg13_lv_nmos"] - gates

    # SLOTS
    # each NMOS with its PMOS, pads aligned from the left, the orientation with no
    # column holding two signal nets and, if it can, a column free for the gate
    pairs = []
    for names in CTRL_PAIRS:
        slots = []
        for name_n in names:
            name_p = ctrl_partner(devices, name_n, used)
            used |= {name_n, name_p}
            slot = {"names": (name_n, name_p), "gate": devices[name_n][1]}
            l = devices[name_n][5]
            assert devices[name_p][5] == l
            slot["step"] = l + 0.38
            options = []
            for flip_n, flip_p, shift in [(a, b, c) for a in (False, True) for b in (False, True) for c in range(-3, 4)]:
                rows = []
                for name, flip, offset in ((name_n, flip_n, max(-shift, 0)), (name_p, flip_p, max(shift, 0))):
                    drain, _, source, model, w, _ = devices[name]
                    count = ctrl_fingers(model[8:], w)
                    ends = (drain, source) if flip else (source, drain)
                    rows.append((name, count, [None] * offset + [ends[index % 2] for index in range(count + 1)]))
                size = max(len(rows[0][2]), len(rows[1][2]))
                columns = [[row[2][index] if index < len(row[2]) else None for row in rows]
                           for index in range(size)]
                clash = sum(1 for a, b in columns if a not in (None, *rails)
                            and b not in (None, *rails) and a != b)
                shared = () if name_n in own else (*only_n, *only_p)
                free = [index for index, (a, b) in enumerate(columns)
                        if a in (None, *rails, *shared) and b in (None, *rails, *shared)]
                options.append((clash, size + (0 if free else 1), abs(shift), rows, columns, free))
            clash, _, _, rows, columns, free = min(options, key=lambda option: option[:3])
            assert clash == 0, f"{name_n}/{name_p}: two signal nets on one column"
            slot["rows"], slot["columns"] = rows, columns
            slot["gate_column"] = free[0] if free else len(columns)
            slots.append(slot)
        pairs.append(slots)

    # COLUMNS
    # pads at their pitch, a gate column 0.51 past the last pad if none is free
    left = 1.30
    for slots in pairs:
        x = left
        for slot in slots:
            slot["x"] = [x + index * slot["step"] for index in range(len(slot["columns"]))]
            if slot["gate_column"] == len(slot["columns"]):
                slot["x"].append(slot["x"][-1] + 0.51)
            x = slot["x"][-1] + 0.51
    ring_left, ring_right = left - 0.75, max(slot["x"][-1] for slots in pairs for slot in slots) + 0.75

    # PINS
    # (net, x, row), the NMOS row first
    pins = []
    for slots in pairs:
        found = []
        for slot in slots:
            x_gate = slot["x"][slot["gate_column"]]
            found += [(slot["gate"], x_gate, 0), (slot["gate"], x_gate, 1)]
            for row, (name, count, nets) in enumerate(slot["rows"]):
                found += [(net, slot["x"][index], row) for index, net in enumerate(nets)
                          if net not in (None, *rails)]
        pins.append(found)
    homes = {}
    for index, found in enumerate(pins):
        for net, *_ in found:
            homes.setdefault(net, set()).add(index)
    spread = sorted(net for net, found in homes.items() if len(found) > 1 or net == "WLEN")

    # Metal4 feeds 0.51 apart, each near its net's middle pin and clear of its vias
    feeds = {}
    for net in spread:
        xs = sorted(x for found in pins for other, x, _ in found if other == net)
        candidates = sorted((round(ring_left + 1.2 + step * 0.05, 3) for step in
                             range(int((ring_right - ring_left - 1.8) / 0.05))),
                            key=lambda x: abs(x - xs[len(xs) // 2]))
        feeds[net] = next(x for x in candidates if all(abs(x - other) >= 0.51 for other in feeds.values())
                          and all(abs(x - pin) >= 0.30 for pin in xs))
    width = ring_right + 0.55

    # TRACKS
    # left edge first in three bands: nets on NMOS pins alone, on both rows, on PMOS
    # pins alone, so a column's NMOS and PMOS nets never overlap
    plans = []
    for index, found in enumerate(pins):
        places, bands = {}, {}
        for net, x, row in found:
            places.setdefault(net, set()).add(round(x, 3))
            bands.setdefault(net, set()).add(row)
        tracks = {}
        counts = [0, 0, 0]
        for band in (0, 1, 2):
            ends = []
            nets = [net for net in places if {0: {0}, 1: {0, 1}, 2: {1}}[band] == bands[net]]
            intervals = []
            for net in nets:
                xs = set(places[net])
                if net in feeds:
                    xs.add(feeds[net])
                if net in CTRL_INPUTS and min(homes[net]) == index:
                    xs.add(0.0)
                if net in CTRL_OUTPUTS and min(homes[net]) == index:
                    xs.add(width)
                if len(xs) > 1:
                    start, end = max(min(xs) - 0.145, 0.0), min(max(xs) + 0.145, width)
                    grow = max(0.70 - (end - start), 0.0) / 2
                    intervals.append((start - grow, end + grow, net))
            for start, end, net in sorted(intervals):
                for track, last in enumerate(ends):
                    if start >= last + 0.21:
                        break
                else:
                    track = len(ends)
                    ends.append(0.0)
                ends[track] = end
                tracks[net] = (band, track, start, end)
            counts[band] = len(ends)
        plans.append((tracks, counts, bands))

    # HEIGHTS
    # NMOS-only tracks from 0.66 up, PMOS-only ones from the top down, 0.42 apart, and
    # the tracks on both rows between them, 0.50 clear of either and spread apart as
    # far as the pair allows, which cuts their coupling. Those sit 0.50 clear of series
    # nodes' pins where they can, so gates may share the nodes' columns.
    base = 0.0
    for index, (tracks, counts, bands) in enumerate(plans):
        low, middle, high = [0.42 * (count - 1) if count else -0.50 for count in counts]
        height = max(CTRL_HEIGHT, 0.66 + low + middle + high + 1.00 + 0.66)
        room = height - 0.66 - high - 0.50 - (0.66 + low + 0.50)
        pitch = min(CTRL_SPREAD, int(room / (counts[1] - 1) * 100) / 100) if counts[1] > 1 else 0.42
        middle = pitch * (counts[1] - 1) if counts[1] else -0.50
        start = min(max(round((1.55 + height - 1.95 - middle) * 100) / 200, 0.66 + low + 0.50),
                    height - 0.66 - high - 0.50 - middle)
        levels = ([0.66 + 0.42 * track for track in range(counts[0])],
                  [start + pitch * track for track in range(counts[1])],
                  [height - 0.66 - high + 0.42 * track for track in range(counts[2])])
        frame = {"base": base, "height": height, "mirror": index % 2 == 1,
                "y": {net: levels[band][track] for net, (band, track, *_) in tracks.items()}, "global": {}}
        plans[index] = (tracks, frame)
        base += height - 0.30
    top = base + 0.30

    # ROWS
    rails_at, drops = {}, set()
    for slots, (tracks, frame) in zip(pairs, plans):
        height, mirror = frame["height"], frame["mirror"]
        y_n, y_gn, p_top = 0.65, 1.75, 2.30          # NMOS row, its gate contacts, p+ ring top
        y_p = height - 1.85                           # PMOS row
        y_gp, n_bottom = y_p - 0.30, y_p - 0.85
        assert n_bottom - p_top >= 0.48 - 1e-6

        def at(y):
            return frame["base"] + (height - y if mirror else y)

        def put(name, x1, y1, x2, y2):
            box(cell, name, x1, at(y1), x2, at(y2))

        points = {}
        for slot in slots:
            x_gate = slot["x"][slot["gate_column"]]
            for row, (name, count, nets) in enumerate(slot["rows"]):
                _, gate, _, model, w, l = devices[name]
                finger = w / count
                first = next(index for index, net in enumerate(nets) if net is not None)
                bottom = (y_n, y_p)[row]
                device = transistor(cell, model[8:], w, l, slot["x"][first] - 0.15,
                                    at(bottom + finger) if mirror else at(bottom), count)
                assert abs(device["pads"][0] - slot["x"][first]) < 1e-6

                # gate contact on the channel side, jogged to the gate column
                fingers = spans(device)
                contact = (y_gn, y_gp)[row]
                reach = bottom + finger + 0.16 if row == 0 else bottom - 0.16
                put("poly", fingers[0][0], reach, fingers[-1][1], contact)
                centre = min((sum(span) / 2 for span in fingers), key=lambda x: abs(x - x_gate))
                poly_contact(cell, centre, at(contact))
                put("m1", min(centre, x_gate) - 0.13, contact - 0.08, max(centre, x_gate) + 0.13, contact + 0.08)
                via(cell, "via1", x_gate, at(contact), below="tight", above=None)
                points.setdefault((x_gate, gate), []).append(contact)

                # rails out to the rings, signal pads up to Metal2
                for index, net in enumerate(nets):
                    x = slot["x"][index]
                    if net in rails:
                        drops.add(round(x, 3))
                        if row == 0:
                            put("m1", x - 0.08, 0.07, x + 0.08, bottom + 0.10)
                        else:
                            put("m1", x - 0.08, bottom + finger - 0.10, x + 0.08, height - 0.07)
                    elif net is not None:
                        via(cell, "via1", x, at(bottom + finger / 2), along_x=False, below="square", above=None)
                        points.setdefault((x, net), []).append(bottom + finger / 2)

        # Metal2 columns to the tracks, checked for overlap in each column
        columns = {}
        for (x, net), ys in points.items():
            if net in tracks:
                ys = ys + [frame["y"][net]]
                via(cell, "via2", x, at(frame["y"][net]), below=None, above=None)
            assert len(ys) > 1, f"{net} has one pin"
            low, high = min(ys) - 0.145, max(ys) + 0.145
            if high - low < 0.70:
                # lengthened outward for the minimum area, clear of the ring ties
                if low < height / 2:
                    low = max(high - 0.70, 0.51)
                    high = low + 0.70
                else:
                    high = min(low + 0.70, height - 0.51)
                    low = high - 0.70
            put("m2", x - 0.105, low, x + 0.105, high)
            columns.setdefault(round(x, 3), []).append((low, high, net))
        for x, found in columns.items():
            found.sort()
            for (_, high, net), (low, _, other) in zip(found, found[1:]):
                if low - high < 0.21 - 1e-6:
                    sharing = [slot["names"][0] for slot in slots if slot["gate"] in (net, other)
                               and round(slot["x"][slot["gate_column"]], 3) == x]
                    assert sharing, f"{net} and {other} overlap at x={x}"
                    raise CtrlCrossing(cell, sharing[0])

        # Metal3 tracks
        for net, (band, track, start, end) in tracks.items():
            y = frame["y"][net]
            put("m3", start, y - 0.105, end, y + 0.105)
            frame["global"][net] = at(y)

        # rings
        ring(cell, "p", ring_left, min(at(0.0), at(p_top)), ring_right, max(at(0.0), at(p_top)))
        ring(cell, "n", ring_left, min(at(n_bottom), at(height)), ring_right, max(at(n_bottom), at(height)))
        put("nwell", ring_left - 0.24, n_bottom - 0.24, ring_right + 0.24, height + 0.24)
        put("psd", ring_left + 0.33, n_bottom + 0.33, ring_right - 0.33, height - 0.33)
        rails_at[round(at(0.15), 3)] = "VSS"
        rails_at[round(at(height - 0.15), 3)] = "VDD"

    # FEEDS AND PORTS
    for net, x in feeds.items():
        ys = [frame["global"][net] for _, frame in plans if net in frame["global"]]
        for y in ys:
            via(cell, "via3", x, y, below=None, above=None)
        box(cell, "m4", x - 0.105, min(ys) - 0.145, x + 0.105, top + 0.24 if net == "WLEN" else max(ys) + 0.145)
    label(cell, "m4", "WLEN", feeds["WLEN"], top + 0.09)
    for net in CTRL_INPUTS + CTRL_OUTPUTS:
        frame = plans[min(homes[net])][1]
        label(cell, "m3", net, 0.15 if net in CTRL_INPUTS else width - 0.15, frame["global"][net])

    # SUPPLIES
    # a Metal3 line over every outer ring bar, VSS and VDD joined on Metal4 at the left
    # ties about 2.5 um apart, clear of the rails' drops to the rings
    ties = []
    for step in range(int((ring_right - ring_left - 1.0) / 0.05)):
        x = ring_left + 0.6 + step * 0.05
        if all(abs(x - drop) >= 0.45 for drop in drops) and (not ties or x - ties[-1] >= 2.5):
            ties.append(x)
    for y, net in rails_at.items():
        ring_tie(cell, ties, y)
        box(cell, "m3", 0.0, y - 0.12, width, y + 0.12)
        label(cell, "m3", net, 0.15, y)
    for net, x in (("VSS", ring_left + 0.15), ("VDD", ring_left + 0.60)):
        ys = [y for y, found in rails_at.items() if found == net]
        for y in ys:
            via(cell, "via3", x, y, below=None, above=None)
        box(cell, "m4", x - 0.105, min(ys) - 0.145, x + 0.105, max(ys) + 0.145)
    return cell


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
