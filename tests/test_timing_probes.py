import pathlib
import re

import pytest

from measure import readback, stimulus, timing
from sweeps import setup_hold, shmoo

CASES = pathlib.Path(__file__).parent / "cases"


# POST SCRIPT OUTPUT

def test_post_figures_and_notes():
    text = (CASES / "post_good.log").read_text()
    assert timing.parse_post(text) == {"bits_ok": 40, "hold_errors": 0, "wordline_glitch_mv": 12.7664}


@pytest.mark.parametrize("name", ["post_garbled.log", "post_twice.log", "post_nan.log", "post_notes_only.log"])
def test_bad_post_fails(name):
    with pytest.raises(timing.ProbeError):
        timing.parse_post((CASES / name).read_text())


def test_one_point_needs_exactly_one():
    assert timing.one_point({"tt": {"x": 1.0}}) == {"x": 1.0}
    for found in ({}, {"tt": {}, "ss": {}}):
        with pytest.raises(timing.ProbeError):
            timing.one_point(found)


# PROBE FOLDERS

def change_times(inc, pin):
    body = re.search(rf"^VIN_{pin.upper()} in_{pin} 0 PWL\((.*?)\)$", inc.replace("\n+", " "), re.M)[1].split()
    points = [(float(time.rstrip("n")), level) for time, level in zip(body[::2], body[1::2])]
    return [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def test_probe_at_another_period(tmp_path):
    cycles = stimulus.sequence()
    timing.write_probe(tmp_path, "sequence", cycles, 6.0, 0.2)
    assert (tmp_path / "timing.sp").read_text() == timing.TEMPLATE.read_text()
    ops = readback.read_ops(tmp_path / "cycles.ops")
    assert ops.period == pytest.approx(6e-9)
    assert [cycle.edge for cycle in ops.cycles] == pytest.approx([(10 + 6 * k) * 1e-9 for k in range(len(cycles))])
    inc = (tmp_path / "stim.inc").read_text()
    assert f".csparam stop_time={10 + 6 * len(cycles) + timing.TAIL_NS:g}n" in inc
    rises = change_times(inc, "clk")[::2]
    assert rises == pytest.approx([10 + 6 * k for k in range(len(cycles))])
    for time in change_times(inc, "wen"):
        assert (time - 10 - 0.2) / 6 == pytest.approx(round((time - 10 - 0.2) / 6))


def test_setup_probe_changes_before_the_edge(tmp_path):
    # 0.3 ns setup: every change 0.3 ns before a rising edge, none after one
    timing.write_probe(tmp_path, "setup_hold", setup_hold.cycles(), 10.0,
                       setup_hold.change_after_edge("setup", 0.3))
    times = change_times((tmp_path / "stim.inc").read_text(), "a0")
    assert times and all((time + 0.3 - 10) % 10 == pytest.approx(0, abs=1e-9) for time in times)


def test_hold_probe_changes_after_the_edge(tmp_path):
    timing.write_probe(tmp_path, "setup_hold", setup_hold.cycles(), 10.0,
                       setup_hold.change_after_edge("hold", 0.15))
    times = change_times((tmp_path / "stim.inc").read_text(), "wen")
    assert times and all((time - 0.15 - 10) % 10 == pytest.approx(0, abs=1e-9) for time in times)


def test_negative_setup_changes_after_the_edge(tmp_path):
    timing.write_probe(tmp_path, "setup_hold", setup_hold.cycles(), 10.0,
                       setup_hold.change_after_edge("setup", -1.0))
    times = change_times((tmp_path / "stim.inc").read_text(), "a0")
    assert times and all((time - 1.0 - 10) % 10 == pytest.approx(0, abs=1e-9) for time in times)


@pytest.mark.parametrize("period, hold", [(10.0, -10.0), (10.0, 20.0), (0.0, 0.2), (10.0, float("nan"))])
def test_bad_probe_timing_fails(tmp_path, period, hold):
    with pytest.raises(timing.ProbeError):
        timing.write_probe(tmp_path, "sequence", stimulus.sequence(), period, hold)


# SHMOO VERDICT

LIMITS = {"bits_ok": (72, None), "hold_errors": (None, 0), "wordline_glitch_mv": (-100, 100)}


def test_limits_come_from_the_sequence_rows():
    assert shmoo.read_limits() == LIMITS


@pytest.mark.parametrize("name", ["shmoo_no_glitch_row.toml", "shmoo_other_bench.toml"])
def test_bad_limits_fail(name):
    with pytest.raises(shmoo.ShmooError):
        shmoo.read_limits(CASES / name)


@pytest.mark.parametrize("figures, missed", [
    ({"bits_ok": 72, "hold_errors": 0, "wordline_glitch_mv": 99}, []),
    ({"bits_ok": 72, "hold_errors": 0, "wordline_glitch_mv": -99}, []),
    ({"bits_ok": 20, "hold_errors": 0, "wordline_glitch_mv": 12}, ["bits_ok = 20"]),
    ({"bits_ok": 72, "hold_errors": 1, "wordline_glitch_mv": 12}, ["hold_errors = 1"]),
    ({"bits_ok": 72, "hold_errors": 0, "wordline_glitch_mv": 200}, ["wordline_glitch_mv = 200"]),
    ({"bits_ok": 72, "hold_errors": 0, "wordline_glitch_mv": -101}, ["wordline_glitch_mv = -101"]),
    ({"bits_ok": 72, "hold_errors": 0}, ["wordline_glitch_mv absent"]),
])
def test_verdict(figures, missed):
    assert shmoo.verdict(figures, LIMITS) == missed


def test_a_run_that_failed_fails():
    assert shmoo.verdict("no post.log", LIMITS) == ["run: no post.log"]


def test_table_marks_the_failing_point():
    results = {shmoo.key(corner, temp, period, supply): {"bits_ok": 72, "hold_errors": 0, "wordline_glitch_mv": 10}
               for corner, temp in shmoo.CORNERS for period in shmoo.PERIODS_NS for supply in shmoo.SUPPLIES_V}
    results[shmoo.key("tt", None, 2, 1.0)] = {"bits_ok": 68, "hold_errors": 0, "wordline_glitch_mv": 10}
    del results[shmoo.key("ss", 125, 10, 1.4)]
    grid = shmoo.grid(results, LIMITS, "tt", None)
    assert not grid[(2, 1.0)] and grid[(3, 1.0)] and grid[(2, 1.2)]
    assert not shmoo.grid(results, LIMITS, "ss", 125)[(10, 1.4)]
    table = shmoo.render(results, LIMITS, "make shmoo")
    others = len(shmoo.PERIODS_NS) - 1
    assert "| 1.0 V | fail | " + "pass | " * others + "3 ns |" in table
    assert "| 1.4 V | " + "pass | " * others + "fail | none |" in table
    assert "| ss_temp_125 | 10 ns | 1.4 V | - | - | - | run: not run |" in table


# SETUP AND HOLD

def test_bisection_finds_a_known_boundary():
    tried = []

    def passes(offset):
        tried.append(offset)
        return offset >= 0.437

    low, high = setup_hold.bisect(passes, -1.0, 2.0, 0.025)
    assert low < 0.437 <= high and high - low <= 0.025
    assert tried[:2] == [-1.0, 2.0] and len(tried) == 2 + 7


@pytest.mark.parametrize("passes", [lambda offset: offset < 0.4, lambda offset: True, lambda offset: False])
def test_bisection_needs_a_boundary_the_right_way_round(passes):
    with pytest.raises(setup_hold.SearchError):
        setup_hold.bisect(passes, -1.0, 2.0, 0.025)


def test_offsets_to_change_times():
    assert setup_hold.change_after_edge("setup", 0.5) == pytest.approx(9.5)
    assert setup_hold.change_after_edge("hold", 0.2) == pytest.approx(0.2)
    with pytest.raises(setup_hold.SearchError):
        setup_hold.change_after_edge("skew", 0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(order):
    items = [(("ss", "setup"), (0.30, 0.32)), (("ff", "setup"), (0.10, 0.12)),
             (("ss", "hold"), (0.05, 0.07)), (("ff", "hold"), (0.14, 0.16))][::order]
    results = dict(items)
    assert setup_hold.worst(results, "setup") == ("ss", 0.32)
    assert setup_hold.worst(results, "hold") == ("ff", 0.16)


def test_worst_without_results_fails():
    with pytest.raises(setup_hold.SearchError):
        setup_hold.worst({("ss", "setup"): (0.1, 0.2)}, "hold")


def test_table_judges_the_architecture_numbers():
    results = {("ss", "setup"): (0.48, 0.5), ("ff", "setup"): (0.1, 0.12),
               ("ss", "hold"): (0.2, 0.22), ("ff", "hold"): (0.0, 0.02)}
    table = setup_hold.render(results, "make setup-hold")
    assert "0.500 ns at ss, met" in table
    assert "0.220 ns at ss, missed" in table


# THE SETUP AND HOLD CYCLES AGAINST LATE AND EARLY INPUTS

def behaviour(cycles, taken, cen_taken=None):
    """Q after each cycle of a memory whose cycle i acts on the pins of cycle taken(i),
    and on CEN of cycle cen_taken(i) where that is given."""
    memory, q, trace = {}, None, []
    for index in range(len(cycles)):
        source = taken(index)
        pins = cycles[source].pins() if 0 <= source < len(cycles) else cycles[index].pins()
        if cen_taken is not None:
            pins = dict(pins, cen=cycles[cen_taken(index)].pins()["cen"])
        address = sum(pins[f"a{bit}"] << bit for bit in range(6))
        data = sum(pins[f"d{bit}"] << bit for bit in range(4))
        if not pins["cen"]:
            if pins["wen"]:
                q = memory.get(address)
            else:
                memory[address] = data
        trace.append(q)
    return trace


def test_cycles_read_back_in_order():
    cycles = setup_hold.cycles()
    assert behaviour(cycles, lambda index: index) == stimulus.expected_q(cycles)


# A late idle cycle takes the previous read's pins and repeats it, which leaves Q and the
# array as they were. The setup of CEN's rise is therefore not checked while every input
# moves together; this case stays as a listed miss.
LATE_IDLE = pytest.param(-1, 8, marks=pytest.mark.xfail(
    strict=True, reason="a late idle cycle repeats the read before it and shows nothing"))


@pytest.mark.parametrize("shift, victim", [LATE_IDLE] + [
    (shift, victim) for shift in (-1, 1) for victim in range(1, len(setup_hold.cycles()) - 1)
    if (shift, victim) != (-1, 8)])
def test_one_late_or_early_cycle_shows(shift, victim):
    # late inputs (setup) give a cycle the previous cycle's pins, early ones (hold) the next's
    cycles = setup_hold.cycles()
    trace = behaviour(cycles, lambda index: index + shift if index == victim else index)
    assert trace != stimulus.expected_q(cycles)


def test_cen_cycles_read_back_in_order():
    cycles = setup_hold.cen_cycles()
    assert behaviour(cycles, lambda index: index) == stimulus.expected_q(cycles)


@pytest.mark.parametrize("victim", [3, 4])
def test_a_late_cen_alone_shows(victim):
    # CEN's rise into the idle cycle and its fall out of it
    cycles = setup_hold.cen_cycles()
    trace = behaviour(cycles, lambda index: index, lambda index: index - 1 if index == victim else index)
    assert trace != stimulus.expected_q(cycles)


def test_cen_probe_moves_cen_alone(tmp_path):
    cycles = setup_hold.cen_cycles()
    timing.write_probe(tmp_path, "setup_hold", cycles, 10.0, 0.2, {"cen": 9.6})
    text = (tmp_path / "stim.inc").read_text()
    cen = text[text.index("VIN_CEN"):text.index("VIN_WEN")]
    wen = text[text.index("VIN_WEN"):text.index("VIN_A0")]
    # CEN rises 9.6 ns after the edge of cycle 2, the others 0.2 ns after it
    assert "39.55n 0 39.65n {vdd}" in cen and "30.15n" not in cen
    assert "30.15n {vdd} 30.25n 0" in wen


def test_cen_probe_with_an_unknown_pin_fails(tmp_path):
    with pytest.raises(ValueError):
        timing.write_probe(tmp_path, "setup_hold", setup_hold.cen_cycles(), 10.0, 0.2, {"nokit": 9.6})


def test_shmoo_boundary_from_the_longest_period():
    limits = {"bits_ok": (1, None)}
    good, bad = {"bits_ok": 1}, {"bits_ok": 0}
    results = {shmoo.key("tt", None, period, supply): good
               for period in shmoo.PERIODS_NS for supply in shmoo.SUPPLIES_V}
    for period in (2, 3):
        results[shmoo.key("tt", None, period, 1.2)] = bad
    results[shmoo.key("tt", None, 6, 1.0)] = bad
    results[shmoo.key("tt", None, 10, 0.8)] = "no run folder"
    edges = shmoo.boundary(results, limits, "tt", None)
    assert edges[1.2] == 4
    assert edges[1.0] == 10
    assert edges[0.8] is None
    assert edges[1.4] == 2
    assert shmoo.boundary(results, limits, "ss", 125)[1.2] is None
