import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def post(mode, folder):
    return subprocess.run(
        [sys.executable, "-m", "measure.supply", mode],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
        env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def simulate(deck, folder):
    shutil.copy(CASES / deck, folder / deck)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (folder / "supply.txt").is_file() and (folder / "supply_window.txt").is_file()


def figure(output, name):
    values = [line.split("=")[1] for line in output.splitlines() if line.split("=")[0].strip() == name]
    assert len(values) == 1, output
    return float(values[0])


def test_resistor_known_answer(tmp_path):
    simulate("supply_resistor.sp", tmp_path)
    result = post("power", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "i_supply_ua") == pytest.approx(100, rel=0.01)


def test_standby_name(tmp_path):
    simulate("supply_resistor.sp", tmp_path)
    window = tmp_path / "supply_window.txt"
    window.write_text(window.read_text().splitlines()[0] + "\n")
    result = post("standby", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "i_standby_ua") == pytest.approx(100, rel=0.01)
    assert "i_supply_ua" not in result.stdout and "q_read_pc" not in result.stdout


def test_standby_takes_the_window_alone(tmp_path):
    shutil.copy(CASES / "supply_good.txt", tmp_path / "supply.txt")
    shutil.copy(CASES / "supply_window_no_cycles.txt", tmp_path / "supply_window.txt")
    result = post("standby", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "i_standby_ua") == pytest.approx(100, rel=1e-6)


def test_reversed_source_prints_nothing(tmp_path):
    simulate("supply_reversed.sp", tmp_path)
    result = post("power", tmp_path)
    assert result.returncode != 0
    assert "i_supply_ua" not in result.stdout


def test_window_and_uneven_steps(tmp_path):
    # 100 uA for 20 ns then 300 uA for 20 ns: 200 uA. The 10 ns steps and the
    # breakpoint at 40 ns make a plain mean of the samples read otherwise. The
    # 20 ns write cycle draws 2 pC and the read after it 6 pC.
    simulate("supply_step.sp", tmp_path)
    result = post("power", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "i_supply_ua") == pytest.approx(200, rel=0.01)
    assert figure(result.stdout, "q_write_pc") == pytest.approx(2.0, rel=0.01)
    assert figure(result.stdout, "q_read_pc") == pytest.approx(6.0, rel=0.01)


def test_resistor_charge_per_cycle(tmp_path):
    simulate("supply_resistor.sp", tmp_path)
    result = post("power", tmp_path)
    assert figure(result.stdout, "q_write_pc") == pytest.approx(1.0, rel=0.01)
    assert figure(result.stdout, "q_read_pc") == pytest.approx(1.0, rel=0.01)


def test_good_case_files(tmp_path):
    shutil.copy(CASES / "supply_good.txt", tmp_path / "supply.txt")
    shutil.copy(CASES / "supply_window_good.txt", tmp_path / "supply_window.txt")
    result = post("power", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "i_supply_ua") == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("data, window", [
    ("supply_extra_field.txt", "supply_window_good.txt"),
    ("supply_bad_number.txt", "supply_window_good.txt"),
    ("supply_wrong_vector.txt", "supply_window_good.txt"),
    ("supply_no_header.txt", "supply_window_good.txt"),
    ("supply_good.txt", "supply_window_short.txt"),
    ("supply_good.txt", "supply_window_reversed.txt"),
    ("supply_good.txt", "supply_window_outside.txt"),
    ("supply_good.txt", "supply_window_no_cycles.txt"),
    ("supply_good.txt", "supply_window_ragged.txt"),
    ("supply_good.txt", "supply_window_bad_period.txt"),
    ("supply_good.txt", None),
    (None, "supply_window_good.txt"),
])
def test_bad_input_fails(tmp_path, data, window):
    if data:
        shutil.copy(CASES / data, tmp_path / "supply.txt")
    if window:
        shutil.copy(CASES / window, tmp_path / "supply_window.txt")
    result = post("power", tmp_path)
    assert result.returncode != 0
    assert "i_supply_ua" not in result.stdout and "q_read_pc" not in result.stdout


def test_empty_data_fails(tmp_path):
    (tmp_path / "supply.txt").write_text("")
    shutil.copy(CASES / "supply_window_good.txt", tmp_path / "supply_window.txt")
    result = post("power", tmp_path)
    assert result.returncode != 0
    assert "i_supply_ua" not in result.stdout


def test_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.supply", "power"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60, env=env)
    assert result.returncode != 0
    assert "i_supply_ua" not in result.stdout


def test_unknown_mode_fails(tmp_path):
    simulate("supply_resistor.sp", tmp_path)
    result = post("nokit", tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
