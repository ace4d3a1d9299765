import json
import os
import pathlib
import subprocess
import sys

import pytest

from measure import sense

ROOT = pathlib.Path(__file__).resolve().parents[1]

READ = "split_mv = 235.242\nbl_split_mv = 462.129\nqle_margin_ns = 0.261\nTotal analysis time (seconds) = 7.5\n"
OFFSET = "offset_mv = -12.104\nTotal analysis time (seconds) = 0.25\n"

# Stands in for ngspice: prints the case's text for the deck it is given, exits with
# the case's status, and notes where and with what it ran.
FAKE = """\
import json, os, pathlib, sys
deck = pathlib.Path(sys.argv[-1]).stem
case = json.loads(pathlib.Path(os.environ["FAKE_CASE"]).read_text())[deck]
seen = {"cwd": os.getcwd(), "flag": sys.argv[1], "deck": sys.argv[-1],
        "root": os.environ.get("ROOT"), "netlist": os.environ.get("SIGNOFF_NETLIST")}
pathlib.Path(os.environ["FAKE_CASE"]).with_name(deck + ".seen").write_text(json.dumps(seen))
sys.stdout.write(case["text"])
sys.exit(case["status"])
"""


def run(tmp_path, read=READ, offset=OFFSET, read_status=0, offset_status=0, env_extra=None, ngspice=None):
    run_dir = tmp_path / "run"
    run_dir.mkdir(exist_ok=True)
    (run_dir / "header.spice").write_text("* header\n")
    (run_dir / "cells.spice").write_text("* cells\n")
    case = tmp_path / "case.json"
    case.write_text(json.dumps({"sense_read": {"text": read, "status": read_status},
                                "sense_offset": {"text": offset, "status": offset_status}}))
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!{sys.executable}\n" + FAKE)
    fake.chmod(0o755)
    env = dict(os.environ, FAKE_CASE=str(case), SIGNOFF_DIR=str(run_dir),
               SIGNOFF_HEADER=str(run_dir / "header.spice"), SIGNOFF_NETLIST=str(run_dir / "cells.spice"))
    env.update(env_extra or {})
    env = {key: value for key, value in env.items() if value is not None}
    command = [sys.executable, "-m", "measure.sense", "--ngspice", str(ngspice or fake)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.rpartition(" = ")
        if equals and not name.startswith("Total analysis time"):
            assert name not in found
            found[name] = float(value)
    return found


# KNOWN ANSWERS

@pytest.mark.parametrize("split, offset, ratio", [(235.242, -12.104, -0.0514534), (487.0, 40.0, 0.0821355)])
def test_ratio_known_answer(tmp_path, split, offset, ratio):
    result = run(tmp_path, read=f"split_mv = {split}\nbl_split_mv = 600\nqle_margin_ns = 0.2\n", offset=f"offset_mv = {offset}\n")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["offset_per_split"] == pytest.approx(ratio, rel=1e-4)
    assert values["split_mv"] == pytest.approx(split) and values["offset_mv"] == pytest.approx(offset)


def test_all_figures_and_both_times(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures(result)) == ["split_mv", "bl_split_mv", "qle_margin_ns", "offset_mv", "offset_per_split"]
    assert figures(result)["bl_split_mv"] == pytest.approx(462.129)
    assert figures(result)["qle_margin_ns"] == pytest.approx(0.261)
    times = [line for line in result.stdout.splitlines() if line.startswith("Total analysis time")]
    assert times == ["Total analysis time (seconds) = 7.5", "Total analysis time (seconds) = 0.25"]


def test_decks_run_in_the_run_folder_with_signoff_files(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    for deck in ("sense_read", "sense_offset"):
        seen = json.loads((tmp_path / f"{deck}.seen").read_text())
        assert seen["cwd"] == str(tmp_path / "run") and seen["flag"] == "-b"
        assert seen["deck"] == str(ROOT / "benches" / f"{deck}.sp")
        assert seen["root"] == str(ROOT) and seen["netlist"] == str(tmp_path / "run" / "cells.spice")
        assert (tmp_path / "run" / f"{deck}.log").is_file()
    assert "split_mv = 235.242" in (tmp_path / "run" / "sense_read.log").read_text()


def test_decks_exist_with_a_title_line():
    for _, deck, names in sense.DECKS:
        lines = (ROOT / deck).read_text().splitlines()
        assert lines[0].startswith("* ")
        text = "\n".join(lines)
        assert ".include $SIGNOFF_HEADER" in text and ".include $SIGNOFF_NETLIST" in text
        for name in names:
            assert f"echo {name} = " in text


# WHAT WAS NOT MEASURED

@pytest.mark.parametrize("read", [
    "bl_split_mv = 462\n",                                  # split not printed
    "split_mv = 23x\nbl_split_mv = 462\n",
    "split_mv = nan\nbl_split_mv = 462\n",
    "split_mv = \nbl_split_mv = 462\n",
    "split_mv = 235 mV\nbl_split_mv = 462\n",
    "split_mv = 235\nsplit_mv = 236\nbl_split_mv = 462\n",
    "",
])
def test_garbled_split_fails(tmp_path, read):
    result = run(tmp_path, read=read)
    assert result.returncode != 0
    values = figures(result)
    assert "split_mv" not in values and "offset_per_split" not in values
    assert values["offset_mv"] == pytest.approx(-12.104)
    assert "sense:" in result.stderr


@pytest.mark.parametrize("offset", [
    "sense offset: SO never crosses VDD/2 rising between the rails\n",
    "offset_mv = inf\n",
    "offset_mv = -1.2e\n",
])
def test_missing_offset_fails(tmp_path, offset):
    result = run(tmp_path, offset=offset)
    assert result.returncode != 0
    values = figures(result)
    assert "offset_mv" not in values and "offset_per_split" not in values
    assert values["split_mv"] == pytest.approx(235.242)


@pytest.mark.parametrize("split", ["-235.242", "0"])
def test_split_of_the_wrong_sign_gives_no_ratio(tmp_path, split):
    result = run(tmp_path, read=f"split_mv = {split}\nbl_split_mv = 1\n")
    assert result.returncode != 0
    assert "offset_per_split" not in figures(result)
    assert "not positive" in result.stderr


@pytest.mark.parametrize("which", ["read", "offset"])
def test_failed_ngspice_run_fails(tmp_path, which):
    status = {"read_status": 1} if which == "read" else {"offset_status": 1}
    result = run(tmp_path, **status)
    assert result.returncode != 0
    values = figures(result)
    assert "offset_per_split" not in values
    if which == "read":
        assert "split_mv" not in values and "bl_split_mv" not in values and "offset_mv" in values
    else:
        assert "offset_mv" not in values and "split_mv" in values
    assert "exited with status 1" in result.stderr


def test_missing_ngspice_fails(tmp_path):
    result = run(tmp_path, ngspice=tmp_path / "no-such-ngspice")
    assert result.returncode != 0 and figures(result) == {}


@pytest.mark.parametrize("env", [{"SIGNOFF_DIR": None}, {"SIGNOFF_NETLIST": None}, {"SIGNOFF_HEADER": "/nonexistent/header.spice"}])
def test_missing_environment_fails(tmp_path, env):
    result = run(tmp_path, env_extra=env)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("read", [
    "split_mv = 235\nbl_split_mv = 462\n",                  # margin not printed
    "split_mv = 235\nbl_split_mv = 462\nqle_margin_ns = 0.2.1\n",
    "sense read: SO never rose after SAE\nsplit_mv = 235\nbl_split_mv = 462\n",
])
def test_missing_qle_margin_fails(tmp_path, read):
    result = run(tmp_path, read=read)
    assert result.returncode != 0
    assert "qle_margin_ns" not in figures(result)
    assert "sense:" in result.stderr
