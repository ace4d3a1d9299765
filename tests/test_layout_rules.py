import math
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from measure import layout_rules

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOLERANCE_UM = 0.005


# GDS BUILDER

class Drawing:
    def __init__(self, name="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layout_rules.LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def boxes(self, layers, x1, y1, x2, y2):
        for layer in layers:
            self.box(layer, x1, y1, x2, y2)

    def nplus(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)

    def pplus(self, x1, y1, x2, y2):
        self.boxes(["Activ", "pSD"], x1, y1, x2, y2)

    def ring(self, carrier, x1, y1, x2, y2, width=0.5, gap=0.0):
        """Tap ring of Activ (with pSD for p+), contacted on its bottom strip; a gap cuts the top strip."""
        layers = ["Activ", "pSD"] if carrier == "p" else ["Activ"]
        middle = (x1 + x2) / 2
        strips = [
            (x1, y1, x2, y1 + width),
            (x1, y1, x1 + width, y2),
            (x2 - width, y1, x2, y2),
        ]
        if gap:
            strips += [(x1, y2 - width, middle - gap / 2, y2), (middle + gap / 2, y2 - width, x2, y2)]
        else:
            strips.append((x1, y2 - width, x2, y2))
        for strip in strips:
            self.boxes(layers, *strip)
        contact_x = x1 + 1.0
        self.box("Cont", contact_x, y1 + 0.17, contact_x + 0.16, y1 + 0.33)
        self.box("Metal1", contact_x - 0.1, y1 + 0.05, contact_x + 0.26, y1 + 0.45)

    def write(self, folder, name="case.gds"):
        path = pathlib.Path(folder) / name
        self.layout.write(str(path))
        return str(path)


def figures(drawing, folder, **options):
    return layout_rules.measure(drawing.write(folder), **options)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "measure.layout_rules", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


# LU.B TIE DISTANCE

@pytest.mark.parametrize("far_edge, expected", [(20.0, 19.0), (22.0, 21.0)])
def test_tie_distance_from_far_edge(tmp_path, far_edge, expected):
    drawing = Drawing()
    drawing.pplus(0, 0, 1, 1)
    drawing.nplus(far_edge - 2.0, 0, far_edge, 1)
    value = figures(drawing, tmp_path)["lub_max_um"]
    assert value == pytest.approx(expected, abs=TOLERANCE_UM)
    assert (value <= layout_rules.TIE_DISTANCE_MAX_UM) == (expected < 20)


def test_tie_distance_is_euclidean(tmp_path):
    drawing = Drawing()
    drawing.pplus(0, 0, 1, 1)
    drawing.nplus(11.4, 15.2, 12.4, 16.2)       # far corner 11.4 and 15.2 um off the tie's corner
    value = figures(drawing, tmp_path)["lub_max_um"]
    assert value == pytest.approx(math.hypot(11.4, 15.2), abs=TOLERANCE_UM)


def test_tie_distance_peaks_between_ties(tmp_path):
    drawing = Drawing()
    drawing.pplus(-1, 0, 0, 1)
    drawing.pplus(38, 0, 39, 1)
    drawing.nplus(0.3, 0, 37.7, 1)
    assert figures(drawing, tmp_path)["lub_max_um"] == pytest.approx(19.0, abs=TOLERANCE_UM)


@pytest.mark.parametrize("far_first", [False, True])
def test_tie_distance_takes_worst_area(tmp_path, far_first):
    drawing = Drawing()
    areas = [((0, 0, 1, 1), (4, 0, 6, 1)), ((0, 50, 1, 51), (18, 50, 20, 51))]
    if far_first:
        areas.reverse()
    for tie, area in areas:
        drawing.pplus(*tie)
        drawing.nplus(*area)
    assert figures(drawing, tmp_path)["lub_max_um"] == pytest.approx(19.0, abs=TOLERANCE_UM)


def test_tie_distance_skips_nplus_in_nwell(tmp_path):
    drawing = Drawing()
    drawing.pplus(0, 0, 1, 1)
    drawing.nplus(4, 0, 6, 1)
    drawing.box("NWell", 28, -2, 36, 3)
    drawing.nplus(30, 0, 34, 1)
    assert figures(drawing, tmp_path)["lub_max_um"] == pytest.approx(5.0, abs=TOLERANCE_UM)


def test_tie_distance_without_tie(tmp_path):
    drawing = Drawing()
    drawing.nplus(0, 0, 1, 1)
    assert figures(drawing, tmp_path)["lub_max_um"] == math.inf


# WIDE-LINE SPACING

def pair(drawing, layer, wide, narrow, space, length, wide_first=True, wide_left=True):
    """A wide and a narrow line, side by side over their whole length."""
    left_width, right_width = (wide, narrow) if wide_left else (narrow, wide)
    left = (0, 0, left_width, length)
    right = (left_width + space, 0, left_width + space + right_width, length)
    shapes = [left, right] if wide_left == wide_first else [right, left]
    for shape in shapes:
        drawing.box(layer, *shape)


def violations(tmp_path, *lines):
    drawing = Drawing()
    for line in lines:
        pair(drawing, *line)
    return figures(drawing, tmp_path)["wide_metal_violations"]


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("wide_left", [True, False])
def test_metal1_wide_space(tmp_path, space, expected, wide_first, wide_left):
    assert violations(tmp_path, ("Metal1", 0.5, 0.2, space, 5.0, wide_first, wide_left)) == expected


@pytest.mark.parametrize("width, expected", [(0.30, 0), (0.32, 1)])
def test_metal1_width_threshold(tmp_path, width, expected):
    assert violations(tmp_path, ("Metal1", width, 0.2, 0.21, 5.0)) == expected


@pytest.mark.parametrize("overlap, expected", [(1.0, 0), (1.2, 1)])
def test_metal1_run_threshold(tmp_path, overlap, expected):
    drawing = Drawing()
    drawing.box("Metal1", 0, 0, 0.5, 5.0)
    drawing.box("Metal1", 0.71, 5.0 - overlap, 0.91, 10.0)
    assert figures(drawing, tmp_path)["wide_metal_violations"] == expected


def test_narrow_lines_pass(tmp_path):
    assert violations(tmp_path, ("Metal1", 0.3, 0.2, 0.19, 5.0)) == 0


@pytest.mark.parametrize("pad, expected", [(0.8, 0), (1.2, 1)])
def test_wide_part_needs_long_run(tmp_path, pad, expected):
    # a narrow line, wide only along a pad on its far side, 0.21 um from a narrow neighbour
    drawing = Drawing()
    drawing.box("Metal1", 0, 0, 0.2, 5.0)
    drawing.box("Metal1", -0.5, 2.0, 0, 2.0 + pad)
    drawing.box("Metal1", 0.41, 0, 0.61, 5.0)
    assert figures(drawing, tmp_path)["wide_metal_violations"] == expected


def test_two_wide_lines_count_once(tmp_path):
    assert violations(tmp_path, ("Metal1", 0.5, 0.5, 0.21, 5.0)) == 1


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_metaln_wide_space(tmp_path, layer, space, expected):
    assert violations(tmp_path, (layer, 0.5, 0.2, space, 5.0)) == expected


def test_metal1_limit_on_metal2_width(tmp_path):
    # 0.35 um is wide on Metal1 and not on Metal2
    assert violations(tmp_path, ("Metal1", 0.35, 0.2, 0.21, 5.0), ("Metal2", 0.35, 0.2, 0.23, 5.0)) == 1


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
@pytest.mark.parametrize("space, expected", [(0.59, 1), (0.61, 0)])
@pytest.mark.parametrize("wide_left", [True, False])
def test_very_wide_space(tmp_path, layer, space, expected, wide_left):
    assert violations(tmp_path, (layer, 12.0, 1.0, space, 15.0, True, wide_left)) == expected


def test_very_wide_needs_long_run(tmp_path):
    assert violations(tmp_path, ("Metal1", 12.0, 1.0, 0.59, 9.0)) == 0


@pytest.mark.parametrize("space, expected", [(4.9, 1), (5.1, 0)])
@pytest.mark.parametrize("wide_first", [True, False])
def test_topmetal2_wide_space(tmp_path, space, expected, wide_first):
    assert violations(tmp_path, ("TopMetal2", 6.0, 2.0, space, 60.0, wide_first)) == expected


def test_topmetal2_short_run(tmp_path):
    assert violations(tmp_path, ("TopMetal2", 6.0, 2.0, 4.9, 45.0)) == 0


# GUARD RINGS

def nwell_cell(drawing, y=0.0, gap=0.0):
    drawing.box("NWell", 0, y, 10, y + 6)
    drawing.ring("n", 0.5, y + 0.5, 9.5, y + 5.5, gap=gap)
    drawing.pplus(3, y + 2, 7, y + 4)


def pregion_cell(drawing, y=0.0, gap=0.0):
    drawing.ring("p", 0, y, 10, y + 6, gap=gap)
    drawing.nplus(3, y + 2, 7, y + 4)


@pytest.mark.parametrize("gap, expected", [(0.0, 0), (0.5, 1)])
def test_nwell_ring(tmp_path, gap, expected):
    drawing = Drawing()
    nwell_cell(drawing, gap=gap)
    result = figures(drawing, tmp_path)
    assert (result["open_rings"], result["nwells"], result["pregions"]) == (expected, 1, 0)


@pytest.mark.parametrize("gap, expected", [(0.0, 0), (0.5, 1)])
def test_pregion_ring(tmp_path, gap, expected):
    drawing = Drawing()
    pregion_cell(drawing, gap=gap)
    result = figures(drawing, tmp_path)
    assert (result["open_rings"], result["nwells"], result["pregions"]) == (expected, 0, 1)


@pytest.mark.parametrize("with_ring, expected", [(True, 0), (False, 1)])
def test_well_without_devices(tmp_path, with_ring, expected):
    drawing = Drawing()
    drawing.box("NWell", 0, 0, 10, 6)
    if with_ring:
        drawing.ring("n", 0.5, 0.5, 9.5, 5.5)
    assert figures(drawing, tmp_path)["open_rings"] == expected


def test_ring_must_hold_devices(tmp_path):
    drawing = Drawing()
    drawing.box("NWell", 0, 0, 16, 6)
    drawing.ring("n", 0.5, 0.5, 9.5, 5.5)
    drawing.pplus(11, 2, 14, 4)
    assert figures(drawing, tmp_path)["open_rings"] == 1


def test_ring_of_other_carrier(tmp_path):
    drawing = Drawing()
    drawing.ring("p", 0, 0, 12, 8)
    drawing.box("NWell", 1, 1, 11, 7)
    drawing.pplus(4, 3, 8, 5)
    result = figures(drawing, tmp_path)
    assert (result["open_rings"], result["nwells"]) == (1, 1)


def test_block_loop_is_not_own_ring(tmp_path):
    # a p+ loop round a p-region and an n-well does not close the region's cut ring
    drawing = Drawing()
    pregion_cell(drawing, gap=0.5)
    nwell_cell(drawing, y=7.0)
    drawing.ring("p", -3, -3, 13, 16)
    result = figures(drawing, tmp_path)
    assert (result["open_rings"], result["nwells"], result["pregions"]) == (1, 1, 1)


@pytest.mark.parametrize("carrier", ["n", "p"])
def test_uncontacted_ring(tmp_path, carrier):
    drawing = Drawing()
    if carrier == "n":
        nwell_cell(drawing)
    else:
        pregion_cell(drawing)
    drawing.layout.clear_layer(drawing.layout.layer(*layout_rules.LAYERS["Cont"]))
    assert figures(drawing, tmp_path)["open_rings"] == 1


def stack(drawing, pregion_gaps=(0.0, 0.0, 0.0), nwell_gaps=(0.0, 0.0)):
    """Mirrored rows: p-region, n-well, p-region, n-well, p-region."""
    for index, gap in enumerate(pregion_gaps):
        pregion_cell(drawing, y=14.0 * index, gap=gap)
    for index, gap in enumerate(nwell_gaps):
        nwell_cell(drawing, y=14.0 * index + 7.0, gap=gap)


@pytest.mark.parametrize("pregion_gaps, nwell_gaps, expected", [
    ((0.0, 0.0, 0.0), (0.0, 0.0), 0),
    ((0.5, 0.0, 0.0), (0.0, 0.0), 1),
    ((0.5, 0.0, 0.5), (0.0, 0.0), 2),
    ((0.0, 0.0, 0.0), (0.0, 0.5), 1),
    ((0.0, 0.5, 0.0), (0.5, 0.0), 2),
])
def test_stack_counts(tmp_path, pregion_gaps, nwell_gaps, expected):
    drawing = Drawing()
    stack(drawing, pregion_gaps, nwell_gaps)
    result = figures(drawing, tmp_path)
    assert (result["open_rings"], result["nwells"], result["pregions"]) == (expected, 2, 3)


# COMMAND LINE

def test_cli_prints_figures_only(tmp_path):
    drawing = Drawing()
    stack(drawing)
    drawing.box("Metal1", 20, 0, 20.5, 5)
    drawing.box("Metal1", 20.71, 0, 20.91, 5)
    result = run_cli(drawing.write(tmp_path), "--figures-only")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "gates", "lub_max_um", "wide_metal_violations", "open_rings", "nwells", "pregions"]
    values = dict(line.split(" = ") for line in lines)
    # the middle of each N+ device lies 2.5 um from the ring strips above and below
    assert float(values["lub_max_um"]) == pytest.approx(2.5, abs=TOLERANCE_UM)
    assert (values["wide_metal_violations"], values["open_rings"]) == ("1", "0")
    assert (values["nwells"], values["pregions"]) == ("2", "3")
    assert "M1.e" in result.stderr


def test_cli_picks_cell(tmp_path):
    drawing = Drawing()
    other = drawing.layout.create_cell("OTHER")
    drawing.box("Metal1", 0, 0, 1, 1, cell=other)
    pregion_cell(drawing)
    path = drawing.write(tmp_path)
    assert run_cli(path).returncode != 0
    result = run_cli(path, "--cell", "TOP")
    assert result.returncode == 0, result.stderr
    assert "pregions = 1" in result.stdout.splitlines()


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "layout_rules:" in result.stderr


def test_missing_file(tmp_path):
    assert_fails(run_cli(str(tmp_path / "absent.gds")))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n" * 20)
    assert_fails(run_cli(str(path)))


def test_truncated_gds(tmp_path):
    drawing = Drawing()
    stack(drawing)
    path = pathlib.Path(drawing.write(tmp_path))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert_fails(run_cli(str(path)))


def test_no_layers_of_interest(tmp_path):
    drawing = Drawing()
    drawing.top.shapes(drawing.layout.layer(63, 0)).insert(db.DBox(0, 0, 1, 1))
    assert_fails(run_cli(drawing.write(tmp_path)))


def test_unknown_cell(tmp_path):
    drawing = Drawing()
    pregion_cell(drawing)
    assert_fails(run_cli(drawing.write(tmp_path), "--cell", "nocell"))


# EXTRACTED NETLIST

def two_gates(drawing):
    """Two channels: one poly line across two separate diffusions."""
    drawing.nplus(0, 0, 1, 0.5)
    drawing.nplus(0, 1, 1, 1.5)
    drawing.box("GatPoly", 0.4, -0.2, 0.53, 1.7)


NETLIST = """* TOP, extracted
.subckt TOP A B VSS
X0 A G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
{extra}.ends TOP
.subckt OTHER A
X9 A A A A sg13_lv_nmos w=1u l=1u
.ends OTHER
"""


@pytest.mark.parametrize("extra, passes", [
    ("X1 B G VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n", True),
    ("", False),
    ("X1 B G VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nX2 B G VSS VSS sg13_lv_pmos w=1u l=0.13u\n", False),
])
def test_netlist_devices_match_gates(tmp_path, extra, passes):
    drawing = Drawing()
    two_gates(drawing)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.format(extra=extra))
    result = run_cli(drawing.write(tmp_path), "--cell", "TOP", "--netlist", str(netlist))
    if passes:
        assert result.returncode == 0, result.stderr
        assert "gates = 2" in result.stdout.splitlines()
    else:
        assert_fails(result)


def test_netlist_missing_or_without_cell(tmp_path):
    drawing = Drawing()
    two_gates(drawing)
    path = drawing.write(tmp_path)
    assert_fails(run_cli(path, "--cell", "TOP", "--netlist", str(tmp_path / "absent.spice")))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.format(extra="").replace("TOP", "ELSE"))
    assert_fails(run_cli(path, "--cell", "TOP", "--netlist", str(netlist)))
    assert_fails(run_cli(path, "--netlist", str(netlist)))
