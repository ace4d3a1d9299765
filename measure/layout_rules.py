import argparse
import math
import os
import sys

import klayout.db as db

# GDS layer and datatype of the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"     # first record of every GDSII stream

# LU.b
TIE_DISTANCE_MAX_UM = 20.0
CIRCLE_POINTS = 256     # inscribed, so the distance reads at most 8e-5 relative high

# Wide-line spacing: rule, layer, width above, parallel run above, space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# A ring cut by a gap below twice this still bounds its own p-region when the
# regions are counted, so one gap does not merge two regions into one.
GAP_BRIDGE_UM = 0.3


class LayoutError(Exception):
    pass


# READING

def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None

    if cell_name is not None:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise LayoutError(f"{path}: several top cells ({names}), choose one with --cell")
        top = tops[0]

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise LayoutError(f"{path}: cell {top.name} holds none of the layers measured here")
    return layout.dbu, regions


class Derived:
    """The kit's derived layers (general derivations of its DRC deck)."""

    def __init__(self, regions):
        self.layers = regions
        activ = regions["Activ"]
        nwell = regions["NWell"]
        self.frame = db.Region()
        for region in regions.values():
            self.frame += db.Region(region.bbox())
        self.frame = db.Region(self.frame.bbox().enlarged(1000, 1000))
        pwell = self.frame - regions["PWell.block"] - nwell

        nactiv = activ - (regions["pSD"] + regions["nSD.block"])
        pactiv = activ & regions["pSD"]
        self.nplus = (nactiv & pwell).merged()          # nact_fet
        self.pplus = (pactiv & nwell).merged()          # pact_fet
        self.ptap = (pactiv & pwell).merged()           # substrate ties of LU.b
        self.ntap = (nactiv & nwell).merged()

        # taps count as ring strips only where Metal1 lands on a contact
        landed = regions["Cont"] & regions["Metal1"]
        self.ptap_contacted = self.ptap.interacting(landed)
        self.ntap_contacted = self.ntap.interacting(landed)


def um(dbu, value):
    return round(value * dbu, 4)


def where(dbu, box):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


# LU.B TIE DISTANCE

def circle(radius):
    return [
        (round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
         round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]


def counterclockwise(points):
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    points = points if area > 0 else points[::-1]
    start = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
    return points[start:] + points[:start]


def convex_sum(first, second):
    """Minkowski sum of two convex polygons, merging their edges by angle."""
    first = counterclockwise(first)
    second = counterclockwise(second)
    first += first[:2]
    second += second[:2]
    points = []
    i = j = 0
    while i < len(first) - 2 or j < len(second) - 2:
        points.append(db.Point(first[i][0] + second[j][0], first[i][1] + second[j][1]))
        ax, ay = first[i + 1][0] - first[i][0], first[i + 1][1] - first[i][1]
        bx, by = second[j + 1][0] - second[j][0], second[j + 1][1] - second[j][1]
        cross = ax * by - ay * bx
        if cross >= 0 and i < len(first) - 2:
            i += 1
        if cross <= 0 and j < len(second) - 2:
            j += 1
    return db.Polygon(points)


def tie_distance(derived, dbu, report):
    """Largest distance in um from any point of N+ outside NWell to the nearest substrate tie."""
    nplus, ties = derived.nplus, derived.ptap
    if nplus.is_empty():
        report("LU.b: no N+ diffusion outside NWell")
        return 0.0
    if ties.is_empty():
        report("LU.b: N+ diffusion outside NWell and no substrate tie")
        return math.inf

    # Bisect on the radius that grows the ties over every N+ point. The ties are
    # grown piece by piece because the Region's own Minkowski sum is about a
    # hundred times slower on rings.
    pieces = [[(point.x, point.y) for point in piece.each_point_hull()]
              for piece in ties.decompose_convex_to_region().each()]

    def uncovered(radius):
        disk = circle(radius)
        grown = db.Region()
        for piece in pieces:
            grown.insert(convex_sum(piece, disk))
        return nplus - grown.merged()

    low = 0
    high = math.ceil(math.hypot((nplus + ties).bbox().width(), (nplus + ties).bbox().height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    farthest = uncovered(low)
    if not farthest.is_empty():
        report(f"LU.b: farthest N+ point near {where(dbu, farthest.bbox())}, "
               f"{high * dbu:.3f} um from a substrate tie")
    return um(dbu, high)


# WIDE-LINE SPACING

def wide_violations(metal, dbu, width_um, run_um, space_um, wide_source=None):
    """Markers where a line wider than width_um faces metal closer than space_um over a run above run_um."""
    half = round(width_um / dbu) // 2
    run = round(run_um / dbu)
    space = round(space_um / dbu)
    source = metal if wide_source is None else wide_source
    wide = source.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.Region()

    # Use the shielded space check of the layer itself and keep the pairs that run
    # along a wide line. A separation check of the metal against its wide part, as
    # the kit writes M1.e, misses two wide lines facing each other, because each
    # wide part's edges lie on the metal's and shield them.
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(space, False, db.Region.Euclidian, None, run + 1, None)
    markers = db.Region()
    for pair in pairs.each():
        along = max(
            sum(edge.length() for edge in (db.Edges(side) & wide_edges).each())
            for side in (pair.first, pair.second)
        )
        if along > run:
            markers.insert(pair.polygon(1))
    return markers.merged()


def wide_metal(derived, dbu, report):
    count = 0
    for rule, layer, width_um, run_um, space_um in WIDE_RULES:
        metal = derived.layers[layer]
        wide_source = None
        if rule == "TM2.bR":
            wide_source = metal - derived.layers["IND"]      # inductors are left out
        markers = wide_violations(metal, dbu, width_um, run_um, space_um, wide_source)
        for marker in markers.each():
            report(f"{rule}: {layer} space below {space_um} um beside a wide line at {where(dbu, marker.bbox())}")
        count += markers.count()
    return count


# GUARD RINGS

# A ring is a hole in the merged, contacted taps of one carrier: n+ tap inside
# the NWell for a well, p+ tap outside NWell for a p-region. A well's devices
# are its p+ diffusion, a region's are its N+ diffusion, and they are enclosed
# when every part of them lies inside such a hole. Only a hole that is the
# carrier's own counts: a well's hole must lie inside that well, and a p-region's
# hole must not overlap NWell, so a p+ loop drawn round a whole block does not
# stand in for the rings inside it. A well without devices is enclosed when it
# holds any closed ring.
#
# NWell polygons are the wells. A p-region is a connected piece of the substrate
# left after taking away NWell and the p+ taps, counted when it holds N+
# diffusion. Gaps narrower than twice GAP_BRIDGE_UM are bridged for that count
# only, so a ring with such a gap still bounds its own region and is reported
# open. Wider gaps let a region run into its neighbour, and two open rings that
# meet that way are reported once.

def holes(taps):
    inner = db.Region()
    for polygon in taps.each():
        for index in range(polygon.holes()):
            inner.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return inner.merged()


def enclosed(devices, inner):
    if devices.is_empty():
        return not inner.is_empty()
    return (devices - inner).is_empty()


def rings(derived, dbu, report):
    open_count = 0

    wells = derived.layers["NWell"]
    for well in wells.each():
        well_region = db.Region(well)
        inner = holes(derived.ntap_contacted & well_region).inside(well_region)
        if not enclosed(derived.pplus & well_region, inner):
            report(f"ring: n-well at {where(dbu, well.bbox())} has no closed n+ tap ring around its devices")
            open_count += 1

    bridge = round(GAP_BRIDGE_UM / dbu)
    bridged = (derived.ptap_contacted.sized(bridge).sized(-bridge) + derived.ptap_contacted) - derived.nplus
    substrate = (derived.frame - wells - bridged).merged()
    inner = holes(derived.ptap_contacted).not_overlapping(wells)
    regions = 0
    for piece in substrate.each():
        devices = derived.nplus & db.Region(piece)
        if devices.is_empty():
            continue
        regions += 1
        if not enclosed(devices, inner):
            report(f"ring: p-region at {where(dbu, devices.bbox())} has no closed p+ tap ring around its devices")
            open_count += 1

    return open_count, wells.count(), regions


# DRIVER

def netlist_devices(path, cell_name):
    """MOS devices of the subcircuit cell_name in an extracted SPICE netlist."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    count, inside, found = 0, False, False
    for line in open(path, errors="replace"):
        words = line.split()
        if words[:2] == [".subckt", cell_name]:
            inside = found = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Xx" and any(
                word.startswith("sg13_lv_") for word in words):
            count += 1
    if not found:
        raise LayoutError(f"{path}: no subcircuit {cell_name}")
    return count


def measure(path, cell_name=None, report=None, netlist=None):
    """The figures of one GDS. With an extracted netlist, the GDS must hold as many
    transistor channels as the netlist has MOS devices, or it is not the layout
    that the netlist came from."""
    report = report or (lambda line: None)
    dbu, regions = load(path, cell_name)
    gates = (regions["GatPoly"] & regions["Activ"]).merged().count()
    if netlist is not None:
        devices = netlist_devices(netlist, cell_name)
        if devices != gates:
            raise LayoutError(f"{path}: {gates} transistor channels against {devices} "
                              f"devices of {cell_name} in {netlist}")
    derived = Derived(regions)
    open_rings, nwells, pregions = rings(derived, dbu, report)
    return {
        "gates": gates,
        "lub_max_um": tie_distance(derived, dbu, report),
        "wide_metal_violations": wide_metal(derived, dbu, report),
        "open_rings": open_rings,
        "nwells": nwells,
        "pregions": pregions,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.layout_rules")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, when the GDS has several")
    parser.add_argument("--figures-only", action="store_true",
                        help="the default: figures on stdout, diagnostics on stderr")
    parser.add_argument("--netlist", help="the cell's extracted SPICE netlist, whose MOS "
                        "devices must match the GDS's transistor channels (needs --cell)")
    arguments = parser.parse_args(argv)

    def report(line):
        print(line, file=sys.stderr)

    try:
        if arguments.netlist and not arguments.cell:
            raise LayoutError("--netlist needs --cell")
        figures = measure(arguments.gds, arguments.cell, report, arguments.netlist)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
