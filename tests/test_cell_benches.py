import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.path.join(ROOT, "cells", "lou_cell.sp")


# HARNESS
# Each run gets its own folder with the kit's .spiceinit and a deck made of the
# typical models, the cell under test and the bench's body.

def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    assert os.path.isfile(os.path.join(models, ".spiceinit")), f"no IHP kit under {root}"
    return models


def shifted_cell(device, volts):
    """The cell with `volts` in series with one device's gate, lowering its drive."""
    text = open(CELL).read()
    pattern = re.compile(rf"^({device}) (\S+) (\S+) (.*)$", re.M)
    found = pattern.findall(text)
    assert len(found) == 1, f"{device} not found once in {CELL}"
    name, drain, gate, rest = found[0]
    text = pattern.sub(f"{name} {drain} {gate}_shifted {rest}", text)
    source = f"V{name}_shift {gate} {gate}_shifted {volts}\n"
    text = text.replace(".ends lou_cell", source + ".ends lou_cell")
    return f"* known-answer variant: {device} gate lowered by {volts} V\n" + text


def run_bench(folder, bench, cell_text):
    models = kit()
    folder.mkdir()
    shutil.copy(os.path.join(models, ".spiceinit"), folder)
    (folder / "cell.sp").write_text(cell_text)
    title, body = open(os.path.join(ROOT, "benches", f"{bench}.sp")).read().split("\n", 1)
    deck = "\n".join([
        title,
        f".lib {models}/models/cornerMOSlv.lib mos_tt",
        ".option seed=1 method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
        ".include cell.sp",
        body,
    ])
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", SIGNOFF_DIR=str(folder))
    spice = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                           capture_output=True, text=True)
    output = spice.stdout
    if bench in ("snm", "retention"):
        post = subprocess.run([sys.executable, "-m", "measure.butterfly", bench], cwd=ROOT,
                              env=environment, capture_output=True, text=True)
        output += post.stdout
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.M)}


@pytest.fixture(scope="module")
def symmetric(tmp_path_factory):
    folder = tmp_path_factory.mktemp("symmetric")
    cell = open(CELL).read()
    return {bench: run_bench(folder / bench, bench, cell) for bench in ("snm", "write", "retention")}


# RETENTION
# A pull-down with its threshold raised by 50 mV weakens one half-cell, so the
# hold butterfly closes one lobe at a higher supply, whichever side it is on.

@pytest.mark.parametrize("device", ["XPD0", "XPD1"])
def test_weak_pull_down_raises_retention_voltage(tmp_path, symmetric, device):
    shifted = run_bench(tmp_path / "shifted", "retention", shifted_cell(device, 0.05))
    assert "drv_mv" in symmetric["retention"] and "drv_mv" in shifted
    assert shifted["drv_mv"] > symmetric["retention"]["drv_mv"] + 10


def test_retention_sides_agree(tmp_path):
    left = run_bench(tmp_path / "left", "retention", shifted_cell("XPD0", 0.05))
    right = run_bench(tmp_path / "right", "retention", shifted_cell("XPD1", 0.05))
    assert left["drv_mv"] == pytest.approx(right["drv_mv"], abs=1.0)


# WRITE MARGIN
# A pass gate driven 100 mV below the wordline writes its own node worse, and the
# figure must follow that side in either order.

def test_symmetric_write_sides_agree(symmetric):
    figures = symmetric["write"]
    assert figures["wm_q_mv"] == pytest.approx(figures["wm_qb_mv"], abs=1.0)
    assert figures["wm_mv"] == pytest.approx(figures["wm_q_mv"], abs=1e-3)


@pytest.mark.parametrize("device, weak, strong", [("XPG0", "wm_q_mv", "wm_qb_mv"),
                                                  ("XPG1", "wm_qb_mv", "wm_q_mv")])
def test_write_margin_takes_weaker_side(tmp_path, symmetric, device, weak, strong):
    figures = run_bench(tmp_path / "shifted", "write", shifted_cell(device, 0.1))
    assert figures[weak] < figures[strong] - 20
    assert figures["wm_mv"] == pytest.approx(figures[weak], abs=1e-3)
    assert figures["wm_mv"] < symmetric["write"]["wm_mv"] - 20


def test_unwritable_cell_prints_no_margin(tmp_path):
    figures = run_bench(tmp_path / "dead", "write", shifted_cell("XPG0", 1.2))
    assert "wm_mv" not in figures


# READ NOISE MARGIN

def test_symmetric_read_margin_in_range(symmetric):
    assert 150 < symmetric["snm"]["rsnm_mv"] < 400


@pytest.mark.parametrize("device", ["XPD0", "XPD1"])
def test_weak_pull_down_lowers_read_margin(tmp_path, symmetric, device):
    shifted = run_bench(tmp_path / "shifted", "snm", shifted_cell(device, 0.05))
    assert shifted["rsnm_mv"] < symmetric["snm"]["rsnm_mv"] - 10
