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

CTRL_PAIRS = [
    # clock and sense delays, mode, latch enable, the first half of the QLE delay
    ["XD1AN", "XD1BN", "XD2AN", "XD2BN", "XD3AN", "XD3BN", "XLEN", "XLEN2",
     "XS1N", "XS2N", "XS3N", "XS4N", "XS5N", "XS6N", "XS7N", "XS8N",
     "XRDNA", "XRDNB", "XWRNA", "XWRNB", "XQD1N", "XQD2N"],
    # sense enable, output latch enable and read end
    ["XSEN", "XSEN2", "XSEN3", "XSEN4", "XSEIN", "XQD3N", "XQD4N",
     "XQLN", "XQLN2", "XQLN3", "XQLN4", "XQLIN", "XKD1N", "XKD2N",
     "XDLN", "XDLN2", "XDLN3", "XDIN", "XDD1N", "XDD2N"],
    # wordline, precharge and write enables
    ["XWLN", "XWLN2", "XWLN3", "XWB1N", "XWB2N",
     "XWD1N", "XWD2N", "XWD3N", "XWON", "XWON2",
     "XPON", "XPON2", "XPON3", "XPAN", "XPAN2", "XPB1N", "XPB2N",
     "XWEN", "XWEN2", "XWEIN", "XWIN"],
]
CTRL_INPUTS = ("CLK", "CENL", "WENL", "LE")      # on Metal3 at the left edge
CTRL_OUTPUTS = ("PCHB", "WE", "SAE", "QLE")      # on Metal3 at the right edge
CTRL_FINGER = {"nmos": 0.80, "pmos": 1.20}       # widest finger of each row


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
    # the tracks on both rows between them, 0.50 clear of either. Those sit 0.50 clear
    # of series nodes' pins where they can, so gates may share the nodes' columns.
    base = 0.0
    for index, (tracks, counts, bands) in enumerate(plans):
        low, middle, high = [0.42 * (count - 1) if count else -0.50 for count in counts]
        height = max(5.48, 0.66 + low + middle + high + 1.00 + 0.66)
        start = min(max((1.55 + height - 1.95 - middle) / 2, 0.66 + low + 0.50),
                    height - 0.66 - high - 0.50 - middle)
        levels = ([0.66 + 0.42 * track for track in range(counts[0])],
                  [start + 0.42 * track for track in range(counts[1])],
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


# INPUT LATCH
