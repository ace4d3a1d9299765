import os
import subprocess
import sys

import pytest

from measure import butterfly

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# SYNTHETIC HALF CELLS
# A piecewise-linear inverter that holds its input's complement rail below
# `knee` and above `foot`. With knee1 + foot2 = V the square of the lobe with Q
# low spans corner to corner and its side is knee1. The lobe with Q high has
# side knee2 when knee2 + foot1 = V.

def inverter(supply, knee, foot):
    def transfer(x):
        if x <= knee:
            return supply
        if x >= foot:
            return 0.0
        return supply * (foot - x) / (foot - knee)
    return transfer


def sweep(supply, points=241):
    return [supply * (-0.1 + 1.2 * i / (points - 1)) for i in range(points)]


def butterfly_curves(supply, first, second):
    """Curve with Q forced through `first`, curve with QB forced through `second`."""
    q = sweep(supply)
    q_forced = (q, [first(x) for x in q])
    qb = sweep(supply)
    qb_forced = ([second(y) for y in qb], qb)
    return q_forced, qb_forced


def symmetric(supply, gain):
    def transfer(x):
        return min(max(supply / 2 - gain * (x - supply / 2), 0.0), supply)
    return transfer


# SQUARES

def test_unequal_lobes_known_sides():
    curves = butterfly_curves(1.0, inverter(1.0, 0.3, 0.6), inverter(1.0, 0.4, 0.7))
    low, high = butterfly.lobes(*curves)
    assert low == pytest.approx(0.3, abs=1e-6)
    assert high == pytest.approx(0.4, abs=1e-6)


def test_unequal_lobes_other_order():
    curves = butterfly_curves(1.0, inverter(1.0, 0.4, 0.7), inverter(1.0, 0.3, 0.6))
    low, high = butterfly.lobes(*curves)
    assert low == pytest.approx(0.4, abs=1e-6)
    assert high == pytest.approx(0.3, abs=1e-6)


def test_lobes_scale_with_supply():
    curves = butterfly_curves(2.0, inverter(2.0, 0.6, 1.2), inverter(2.0, 0.8, 1.4))
    assert butterfly.lobes(*curves) == pytest.approx((0.6, 0.8), abs=1e-6)


def test_symmetric_high_gain_lobe():
    # gain 4 at 1 V puts the knees at 0.375 and 0.625
    curves = butterfly_curves(1.0, symmetric(1.0, 4.0), symmetric(1.0, 4.0))
    assert butterfly.lobes(*curves) == pytest.approx((0.375, 0.375), abs=1e-6)


def test_gain_below_one_has_no_lobes():
    curves = butterfly_curves(1.0, symmetric(1.0, 0.8), symmetric(1.0, 0.8))
    assert butterfly.lobes(*curves) == (0.0, 0.0)


def test_lost_state_closes_a_lobe():
    # the second inverter never pulls Q below 0.5 V, so only Q high survives
    def weak(y):
        return max(0.5, inverter(1.0, 0.4, 0.7)(y))
    curves = butterfly_curves(1.0, inverter(1.0, 0.3, 0.6), weak)
    assert butterfly.lobes(*curves) == (0.0, 0.0)


def test_curves_that_do_not_overlap_fail():
    q_forced = ([0.0, 0.1, 0.2], [1.0, 1.0, 1.0])
    qb_forced = ([5.0, 5.0, 5.0], [0.0, 0.1, 0.2])
    with pytest.raises(butterfly.CurveError):
        butterfly.lobes(q_forced, qb_forced)


# RETENTION VOLTAGE

def test_retention_interpolates_to_open_lobe():
    grid = [0.1, 0.2, 0.3, 0.4]
    margins = [0.0, 0.0005, 0.0025, 0.01]
    assert butterfly.retention_voltage(grid, margins) == pytest.approx(0.225, abs=1e-9)


def test_retention_takes_the_highest_closed_supply():
    grid = [0.1, 0.2, 0.3, 0.4]
    margins = [0.0, 0.002, 0.0, 0.005]
    assert butterfly.retention_voltage(grid, margins) == pytest.approx(0.32, abs=1e-9)


def test_retention_open_at_lowest_supply_fails():
    with pytest.raises(butterfly.CurveError):
        butterfly.retention_voltage([0.1, 0.2], [0.002, 0.004])


def test_retention_closed_at_highest_supply_fails():
    with pytest.raises(butterfly.CurveError):
        butterfly.retention_voltage([0.1, 0.2], [0.002, 0.0])


# POST ON FILES

def write_block(stream, supply, q, qb, forced):
    stream.write(" v-sweep v(xc.q) v(xc.qb) v(vdd)\n")
    sweep_values = q if forced == "q" else qb
    for s, x, y in zip(sweep_values, q, qb):
        stream.write(f" {s:.9e} {x:.9e} {y:.9e} {supply:.9e}\n")


def write_butterfly(folder, name, supply, first, second):
    q_forced, qb_forced = butterfly_curves(supply, first, second)
    with open(os.path.join(folder, f"{name}_q.dat"), "a") as stream:
        write_block(stream, supply, *q_forced, "q")
    with open(os.path.join(folder, f"{name}_qb.dat"), "a") as stream:
        write_block(stream, supply, *qb_forced, "qb")


def run_post(folder, kind):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.butterfly", kind], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_snm_post_prints_smaller_lobe(tmp_path):
    write_butterfly(tmp_path, "snm", 1.0, inverter(1.0, 0.4, 0.7), inverter(1.0, 0.3, 0.6))
    result = run_post(tmp_path, "snm")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "rsnm_mv = 300.00"


def test_snm_post_smaller_lobe_other_order(tmp_path):
    write_butterfly(tmp_path, "snm", 1.0, inverter(1.0, 0.3, 0.6), inverter(1.0, 0.4, 0.7))
    result = run_post(tmp_path, "snm")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "rsnm_mv = 300.00"


def test_snm_post_missing_file_fails(tmp_path):
    write_butterfly(tmp_path, "snm", 1.0, inverter(1.0, 0.3, 0.6), inverter(1.0, 0.4, 0.7))
    os.remove(tmp_path / "snm_qb.dat")
    result = run_post(tmp_path, "snm")
    assert result.returncode != 0
    assert "rsnm_mv" not in result.stdout


def test_snm_post_garbled_value_fails(tmp_path):
    write_butterfly(tmp_path, "snm", 1.0, inverter(1.0, 0.3, 0.6), inverter(1.0, 0.4, 0.7))
    path = tmp_path / "snm_q.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path, "snm")
    assert result.returncode != 0
    assert "rsnm_mv" not in result.stdout


def test_snm_post_cut_curve_fails(tmp_path):
    write_butterfly(tmp_path, "snm", 1.0, inverter(1.0, 0.3, 0.6), inverter(1.0, 0.4, 0.7))
    path = tmp_path / "snm_qb.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:150]) + "\n")
    result = run_post(tmp_path, "snm")
    assert result.returncode != 0
    assert "rsnm_mv" not in result.stdout


def test_snm_post_without_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.butterfly", "snm"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "rsnm_mv" not in result.stdout


def write_retention(folder, grid):
    # gain rises with supply as V / 0.205 V, so the lobes close below 205 mV
    (folder / "retention_grid.txt").write_text(" ".join(f"{v:g}" for v in grid) + "\n")
    for supply in grid:
        gain = supply / 0.205
        write_butterfly(folder, "retention", supply, symmetric(supply, gain), symmetric(supply, gain))


GRID = [0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4]


def test_retention_post_known_voltage(tmp_path):
    # at 250 mV the knee sits at 125 - 102.5 = 22.5 mV, so 1 mV is reached 1/22.5 of
    # the way from 200 to 250 mV
    write_retention(tmp_path, GRID)
    result = run_post(tmp_path, "retention")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"drv_mv = {200 + 50 / 22.5:.2f}"


def test_retention_post_missing_sweep_fails(tmp_path):
    write_retention(tmp_path, GRID)
    (tmp_path / "retention_grid.txt").write_text(" ".join(f"{v:g}" for v in GRID + [0.45]) + "\n")
    result = run_post(tmp_path, "retention")
    assert result.returncode != 0
    assert "drv_mv" not in result.stdout


def test_retention_post_missing_grid_fails(tmp_path):
    write_retention(tmp_path, GRID)
    os.remove(tmp_path / "retention_grid.txt")
    result = run_post(tmp_path, "retention")
    assert result.returncode != 0
    assert "drv_mv" not in result.stdout


def test_retention_post_wrong_supply_fails(tmp_path):
    write_retention(tmp_path, GRID)
    (tmp_path / "retention_grid.txt").write_text(" ".join(f"{v:g}" for v in GRID[:-1] + [0.5]) + "\n")
    result = run_post(tmp_path, "retention")
    assert result.returncode != 0
    assert "drv_mv" not in result.stdout


def test_unknown_figure_fails(tmp_path):
    result = run_post(tmp_path, "write")
    assert result.returncode != 0
    assert result.stdout == ""
