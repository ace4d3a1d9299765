import pathlib
import shutil

import pytest

from measure import bist

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def bench(name):
    return bist.parse_bench((CASES / name).read_text(), name)


def reset(name):
    return bist.parse_reset((CASES / name).read_text(), name)


# BENCH LOG
# The first clean case's counts differ from every other pattern's, so a count read
# under the wrong name or from the wrong case shows.
def test_bench_known_answer():
    result = bench("bist_bench_good.log")
    assert result["failures"] == 0
    assert result["cycles"] == {"march_cycles": 641, "zero_cycles": 129, "one_cycles": 130,
                                "checker_cycles": 131, "inverse_cycles": 132, "total_cycles": 1167}
    assert result["notes"][0] == "model T_ACCESS_NS 4.000 ns"


def test_bench_cycles_by_name_not_position():
    assert bench("bist_bench_reordered.log")["cycles"] == bench("bist_bench_good.log")["cycles"]


def test_bench_counts_a_fault_that_passes():
    assert bench("bist_bench_one_wrong.log")["failures"] == 1


@pytest.mark.parametrize("name", [
    "bist_bench_miscount.log",
    "bist_bench_no_failures.log",
    "bist_bench_cut.log",
    "bist_bench_garbled.log",
    "bist_bench_no_access.log",
])
def test_bench_bad_log_fails(name):
    with pytest.raises(bist.BistError):
        bench(name)


def test_bench_empty_log_fails():
    with pytest.raises(bist.BistError):
        bist.parse_bench("", "empty")


def test_bench_without_fault_case_fails():
    lines = [line for line in (CASES / "bist_bench_good.log").read_text().splitlines()
             if not line.startswith("case stuck_at_0")]
    text = "\n".join(lines).replace("cases = 3", "cases = 2")
    with pytest.raises(bist.BistError, match="no fault case"):
        bist.parse_bench(text, "no fault")


# RESET LOG
def test_reset_known_answers():
    assert reset("bist_reset_good.log")["unknown_outputs"] == 0
    assert reset("bist_reset_unknown.log")["unknown_outputs"] == 1


@pytest.mark.parametrize("name", [
    "bist_reset_missing.log",
    "bist_reset_miscount.log",
    "bist_reset_known_at_power_up.log",
])
def test_reset_bad_log_fails(name):
    with pytest.raises(bist.BistError):
        reset(name)


def test_reset_empty_log_fails():
    with pytest.raises(bist.BistError):
        bist.parse_reset("", "empty")


# RUNNER
def test_runner_on_the_project(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bist.main(["bench", "reset"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    assert "march_cycles = 640" in lines
    assert "zero_cycles = 128" in lines
    assert "model T_ACCESS_NS 4.000 ns" in lines


def test_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    root = tmp_path / "project"
    for source in set(bist.SOURCES["bench"] + bist.SOURCES["reset"]):
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, root / source)
    bench_source = root / "tests" / "bist" / "lou_bist_tb.sv"
    bench_source.write_text(bench_source.read_text().replace("endmodule", ""))

    monkeypatch.setattr(bist, "ROOT", root)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bist.main(["bench", "reset"]) != 0
    output = capsys.readouterr().out
    assert "failures" not in output
    assert "unknown_outputs = 0" in output


def test_missing_source_fails(tmp_path):
    with pytest.raises(bist.BistError, match="missing"):
        bist.simulate("bench", tmp_path, root=tmp_path)
