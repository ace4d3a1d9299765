"""Drawing primitives of LOURAM's layout: the kit's PCells, boxes, vias, taps and
rings on one layout that every region module draws into. `layout/build.py` runs the
regions and writes each block's GDS."""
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

def diffusion_width(model, w, l, ng=1):
    variant = pcell(model, w, l, ng)[0]
    return layout.cell(variant).bbox_per_layer(layer["activ"]).width() * layout.dbu

def spans(place):
    """Each finger's gate span once, left to right: the PMOS PCell draws its first
    finger's poly twice."""
    return sorted(set(place["gates"]))

def ring_tie(cell, xs, y, top="m3"):
    """Stacks from a ring's Metal1 up to the supply line over it."""
    for x in xs:
        stack(cell, x, y, top, first="square")



def tap_area(cell):
    """Area of the tap strips under cell: Activ drawn outside the kit's devices."""
    strips = pya.Region()
    shapes = cell.begin_shapes_rec(layer["activ"])
    while not shapes.at_end():
        if not shapes.cell().is_proxy():
            strips.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return strips.merged().area() * layout.dbu ** 2
