import bisect
import os
import pathlib
import subprocess
import sys

import pytest

from measure import readback

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "readback_short.ops"
VDD = 1.2
NS = 1e-9
STEP = 0.01 * NS
EDGE = 0.1 * NS
CLOCK_DELAY = 0.08 * NS
WORDLINE_DELAY = 0.5 * NS
SAE_DELAY = 1.0 * NS
SO_DELAY = 0.6 * NS
QLE_DELAY = 0.2 * NS
SELECT_MOVE = 6.0 * NS
SPLIT_CASE = ROOT / "tests" / "cases" / "readback_split.ops"


# SYNTHETIC WAVEFORMS

def interpolate(points, time):
    times = [point[0] for point in points]
    index = bisect.bisect_right(times, time)
    if index == 0:
        return points[0][1]
    if index == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def step_to(points, time, level):
    points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, level)]


class Bench:
    """Ideal macro behaviour on the case's cycles, with hooks to break it."""

    def __init__(self, ops_path=CASE, access=1.0, q_moves=None, splits=None, no_sae=(), sae_shift=0.0):
        self.ops = readback.read_ops(ops_path)
        self.end = self.ops.stop
        self.signals = {}
        clock = [(0.0, 0.0)]
        for cycle in self.ops.cycles:
            step_to(clock, cycle.edge + CLOCK_DELAY, VDD)
            step_to(clock, cycle.edge + CLOCK_DELAY + 5 * NS, 0.0)
        self.signals["v(clk)"] = clock

        # Q moves in reads only, access ns after the clock at the pin
        q_moves = q_moves or {}
        for bit in range(4):
            points = [(0.0, 0.0)]
            for cycle in self.ops.cycles:
                if cycle.op != "R":
                    continue
                delay = access[cycle.index] if isinstance(access, dict) else access
                level = VDD if cycle.q[3 - bit] == "1" else 0.0
                level = q_moves.get((cycle.index, bit), level)
                if level != points[-1][1]:
                    step_to(points, cycle.edge + CLOCK_DELAY + delay * NS, level)
            self.signals[f"v(q{bit})"] = points

        for row in range(16):
            points = [(0.0, 0.0)]
            for cycle in self.ops.cycles:
                if cycle.op != "N" and cycle.row == row:
                    rise = cycle.edge + CLOCK_DELAY + WORDLINE_DELAY
                    step_to(points, rise, VDD)
                    step_to(points, rise + 5 * NS, 0.0)
            self.signals[f"v(xdut.wl{row})"] = points

        # column selects are static, moving in the low phase before their cycle
        for column in range(4):
            points = [(0.0, VDD if self.ops.cycles[0].column == column else 0.0)]
            for before, after in zip(self.ops.cycles, self.ops.cycles[1:]):
                level = VDD if after.column == column else 0.0
                if level != points[-1][1]:
                    step_to(points, before.edge + SELECT_MOVE, level)
            self.signals[f"v(xdut.cs{column})"] = points

        # Bit group 3's data lines: precharged to VDD, the low side falls from the
        # wordline's rise, by splits[cycle] mV (200 by default) at SAE, and on to 0 V.
        # Writes drive them rail to rail; SAE rises in reads only.
        splits = splits or {}
        sae = [(0.0, 0.0)]
        lines = {"v(xdut.xbit3.dl)": [(0.0, VDD)], "v(xdut.xbit3.dlb)": [(0.0, VDD)]}
        for cycle in self.ops.cycles:
            if cycle.op == "N":
                continue
            start = cycle.edge + CLOCK_DELAY + WORDLINE_DELAY
            fire = cycle.edge + CLOCK_DELAY + SAE_DELAY
            bit = (cycle.q if cycle.op == "R" else cycle.data)[0]
            low = "v(xdut.xbit3.dlb)" if bit == "1" else "v(xdut.xbit3.dl)"
            points = lines[low]
            if cycle.op == "R":
                if cycle.index not in no_sae:
                    step_to(sae, fire + sae_shift * NS, VDD)
                    step_to(sae, fire + 3 * NS, 0.0)
                split = splits.get(cycle.index, 200.0) * 1e-3
                points += [(start, VDD), (fire, VDD - split), (fire + 1 * NS, 0.0)]
            else:
                points += [(start, VDD), (start + 0.2 * NS, 0.0)]
            points += [(cycle.edge + 5 * NS, 0.0), (cycle.edge + 5.5 * NS, VDD)]
        self.signals["v(xdut.sae)"] = sae
        self.signals.update(lines)

        # SO of a bit that reads 1 rises SO_DELAY after SAE and QLE follows it by
        # QLE_DELAY; both fall at mid-cycle.
        qle = [(0.0, 0.0)]
        outputs = {bit: [(0.0, 0.0)] for bit in range(4)}
        for cycle in self.ops.cycles:
            if cycle.op != "R":
                continue
            fire = cycle.edge + CLOCK_DELAY + SAE_DELAY
            step_to(qle, fire + SO_DELAY + QLE_DELAY, VDD)
            step_to(qle, cycle.edge + 5 * NS, 0.0)
            for bit in range(4):
                if cycle.q[3 - bit] == "1":
                    step_to(outputs[bit], fire + SO_DELAY, VDD)
                    step_to(outputs[bit], cycle.edge + 5 * NS, 0.0)
        self.signals["v(xdut.qle)"] = qle
        for bit in range(4):
            self.signals[f"v(xdut.so{bit})"] = outputs[bit]

    def pulse(self, name, start_ns, stop_ns, level):
        """Replace a signal by level between two times."""
        old = self.signals[name]
        start, stop = start_ns * NS, stop_ns * NS
        before = [point for point in old if point[0] < start - EDGE / 2]
        after = [point for point in old if point[0] > stop + EDGE / 2]
        middle = [(start - EDGE / 2, interpolate(old, start - EDGE / 2)),
                  (start + EDGE / 2, level), (stop - EDGE / 2, level),
                  (stop + EDGE / 2, interpolate(old, stop + EDGE / 2))]
        self.signals[name] = before + middle + after

    def write(self, folder, kinds=("pins", "wl", "cs", "split", "stages"), single_scale=True, end=None, drop=()):
        folder = pathlib.Path(folder)
        end = self.end if end is None else end
        count = int(round(end / STEP))
        times = [index * STEP for index in range(count + 1)]
        for kind in kinds:
            names = [name for name in readback.VECTORS[kind] if name not in drop]
            columns = [[interpolate(self.signals[name], time) for time in times] for name in names]
            if single_scale:
                header = ["time"] + names
                rows = [[time] + [column[index] for column in columns] for index, time in enumerate(times)]
            else:
                header = sum((["time", name] for name in names), [])
                rows = [sum(([time, column[index]] for column in columns), []) for index, time in enumerate(times)]
            lines = [" " + " ".join(f"{word:<15}" for word in header)]
            lines += [" " + " ".join(f"{value:.8e}" for value in row) for row in rows]
            (folder / f"{kind}.txt").write_text("\n".join(lines) + "\n")
        return folder


def figures(bench, tmp_path, name, ops=CASE, **options):
    bench.write(tmp_path, **options)
    values, _ = readback.measure(name, tmp_path, ops, VDD)
    return dict(values)


def run_cli(tmp_path, name="access", env_extra=None, ops=CASE):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    env.update(env_extra or {})
    env = {key: value for key, value in env.items() if value is not None}
    command = [sys.executable, "-m", "measure.readback", name, "--ops", str(ops)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


# ACCESS TIME

def test_access_known_answer(tmp_path):
    result = figures(Bench(access=1.234), tmp_path, "access")
    assert result["t_access_ns"] == pytest.approx(1.234, abs=0.005)


def test_access_from_rising_edge_not_falling(tmp_path):
    # Q settles 1 ns after the falling edge, 6 ns after the rising one.
    result = figures(Bench(access=6.0), tmp_path, "access")
    assert result["t_access_ns"] == pytest.approx(6.0, abs=0.005)


@pytest.mark.parametrize("times", [{2: 1.1, 3: 2.6, 6: 1.1}, {2: 2.6, 3: 1.1, 6: 1.1}, {2: 1.1, 3: 1.1, 6: 2.6}])
def test_access_worst_read(tmp_path, times):
    result = figures(Bench(access=times), tmp_path, "access")
    assert result["t_access_ns"] == pytest.approx(2.6, abs=0.005)


@pytest.mark.parametrize("times", [{2: 2.0, 3: 2.5, 6: 2.2}, {2: 2.2, 3: 2.5, 6: 2.0}])
def test_stages_of_the_slowest_read_of_a_one(tmp_path, times):
    # cycle 3 reads 0000 and is slowest, but its SO does not rise
    result = figures(Bench(access=times), tmp_path, "access")
    assert result["t_access_ns"] == pytest.approx(2.5, abs=0.005)
    assert result["stage_clk_sae_ns"] == pytest.approx(1.0, abs=0.005)
    assert result["stage_sae_so_ns"] == pytest.approx(0.6, abs=0.005)
    assert result["stage_so_qle_ns"] == pytest.approx(0.2, abs=0.005)
    assert result["stage_qle_q_ns"] == pytest.approx(0.4, abs=0.005)


def test_stage_of_qle_before_so_is_negative(tmp_path):
    bench = Bench(access=2.0)
    bench.pulse("v(xdut.qle)", 31.5, 34.0, VDD)
    result = figures(bench, tmp_path, "access")
    assert result["stage_so_qle_ns"] < -0.1
    assert result["stage_qle_q_ns"] > 0.4


def test_missing_stages_file_fails(tmp_path):
    Bench().write(tmp_path, kinds=("pins",))
    with pytest.raises(readback.ReadbackError):
        readback.measure("access", tmp_path, CASE, VDD)


def test_checker_figures(tmp_path):
    result = figures(Bench(access={2: 1.1, 3: 1.7, 6: 1.3}), tmp_path, "checker")
    assert result == {"bits_ok": 12, "t_access_max_ns": pytest.approx(1.7, abs=0.005),
                      "split_mv": pytest.approx(200.0, abs=0.5)}


def test_glitch_on_read_bit_counts_toward_access(tmp_path):
    bench = Bench(access=1.0)
    bench.pulse("v(q2)", 42.0, 43.0, VDD)       # read of 0000 in cycle 3 bounces back
    result = figures(bench, tmp_path, "access")
    assert result["t_access_ns"] == pytest.approx(43.0 - 40.0 - CLOCK_DELAY / NS, abs=0.005)


# READ DATA

def test_wrong_bit_counted(tmp_path):
    bench = Bench(q_moves={(3, 2): VDD})
    assert figures(bench, tmp_path, "checker")["bits_ok"] == 11
    assert figures(bench, tmp_path, "access") == {}


@pytest.mark.parametrize("move", [{(3, 2): 0.4 * VDD}, {(2, 1): 0.6 * VDD}])
def test_mid_level_bit_counted_wrong(tmp_path, move):
    bench = Bench(q_moves=move)
    assert figures(bench, tmp_path, "checker")["bits_ok"] == 11


def test_late_bit_counted_wrong(tmp_path):
    # bit settles after the sampling point, just before the next edge
    bench = Bench(access={2: 1.0, 3: 9.95, 6: 1.0})
    assert figures(bench, tmp_path, "checker")["bits_ok"] == 8


def test_q_moving_in_write_is_a_hold_error(tmp_path):
    bench = Bench()
    bench.pulse("v(q3)", 52.0, 53.0, VDD)
    result = figures(bench, tmp_path, "sequence")
    assert result["hold_errors"] == 1
    bench.pulse("v(q3)", 52.0, 72.0, VDD)
    result = figures(bench, tmp_path, "sequence")
    assert result["hold_errors"] == 2 and result["bits_ok"] == 12


def test_both_wrdata_layouts(tmp_path):
    bench = Bench(access=1.5)
    single = figures(bench, tmp_path, "sequence")
    repeated = figures(bench, tmp_path, "sequence", single_scale=False)
    assert single == repeated


# SPLIT AT SAE

@pytest.mark.parametrize("splits, least", [
    ({2: 300.0, 4: 210.0, 6: 250.0}, 210.0),
    ({2: 300.0, 4: 260.0, 6: 180.0}, 180.0),     # a read of 0: DL falls, DLB stays
    ({2: 150.0, 3: 90.0, 4: 260.0, 6: 170.0}, 150.0),   # column 12's read is not column 15's
])
def test_split_known_answer(tmp_path, splits, least):
    bench = Bench(SPLIT_CASE, splits=splits)
    result = figures(bench, tmp_path, "checker", ops=SPLIT_CASE)
    assert result["bits_ok"] == 16
    assert result["split_mv"] == pytest.approx(least, abs=0.5)


@pytest.mark.parametrize("shift, split", [(0.3, 500.0), (-0.25, 100.0)])
def test_split_is_taken_at_the_sae_rise(tmp_path, shift, split):
    # SAE moves, the data lines do not: the low line is 1.2 V at the wordline's rise,
    # 1.0 V at the nominal SAE and falls on at 1 V/ns
    bench = Bench(SPLIT_CASE, sae_shift=shift)
    result = figures(bench, tmp_path, "checker", ops=SPLIT_CASE)
    assert result["split_mv"] == pytest.approx(split, abs=0.5)


def test_split_file_missing_fails(tmp_path):
    Bench().write(tmp_path)
    (tmp_path / "split.txt").unlink()
    result = run_cli(tmp_path, "checker")
    assert result.returncode != 0 and result.stdout == ""
    assert "split.txt: missing" in result.stderr


@pytest.mark.parametrize("damage", [
    lambda path: corrupt(path, "split", lambda lines: lines[:1]),
    lambda path: corrupt(path, "split", lambda lines: lines[: len(lines) // 2]),
    lambda path: corrupt(path, "split", lambda lines: lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:]),
])
def test_bad_split_file_fails(tmp_path, damage):
    Bench().write(tmp_path)
    damage(tmp_path)
    result = run_cli(tmp_path, "checker")
    assert result.returncode != 0 and result.stdout == ""


def test_split_vector_missing_fails(tmp_path):
    Bench().write(tmp_path, drop=("v(xdut.xbit3.dlb)",))
    result = run_cli(tmp_path, "checker")
    assert result.returncode != 0 and result.stdout == ""


def test_no_sae_rise_gives_no_split(tmp_path):
    bench = Bench(SPLIT_CASE, no_sae=(4,))
    bench.write(tmp_path)
    result = run_cli(tmp_path, "checker", ops=SPLIT_CASE)
    assert result.returncode == 0
    assert "split_mv" not in result.stdout and "bits_ok = 16" in result.stdout
    assert "SAE does not rise in read cycle 4" in result.stderr


def test_cli_prints_split(tmp_path):
    Bench(SPLIT_CASE, splits={2: 321.0, 4: 321.0, 6: 321.0}).write(tmp_path)
    result = run_cli(tmp_path, "checker", ops=SPLIT_CASE)
    assert result.returncode == 0
    assert "split_mv = 321" in result.stdout.splitlines()[-1]


# WORDLINES AND SELECTS

def test_selected_wordline_is_no_glitch(tmp_path):
    result = figures(Bench(), tmp_path, "sequence")
    assert result["wordline_glitch_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_glitch_is_worst_unselected(tmp_path, first, second):
    bench = Bench()
    bench.pulse("v(xdut.wl5)", 33.0, 34.0, first)
    bench.pulse("v(xdut.wl9)", 63.0, 64.0, second)
    assert figures(bench, tmp_path, "sequence")["wordline_glitch_mv"] == pytest.approx(300.0, abs=0.5)


def test_glitch_on_wordline_of_other_cycle(tmp_path):
    # row 0 is selected in cycle 2 but not in cycle 3
    bench = Bench()
    bench.pulse("v(xdut.wl0)", 43.0, 44.0, VDD)
    assert figures(bench, tmp_path, "sequence")["wordline_glitch_mv"] == pytest.approx(1200.0, abs=0.5)


def test_glitch_in_idle_cycle_and_before_clock(tmp_path):
    bench = Bench()
    bench.pulse("v(xdut.wl0)", 63.0, 64.0, 0.2)     # idle cycle, A points at row 0
    assert figures(bench, tmp_path, "sequence")["wordline_glitch_mv"] == pytest.approx(200.0, abs=0.5)
    bench.pulse("v(xdut.wl7)", 4.0, 5.0, 0.25)
    assert figures(bench, tmp_path, "sequence")["wordline_glitch_mv"] == pytest.approx(250.0, abs=0.5)


def test_select_errors_clean(tmp_path):
    result = figures(Bench(), tmp_path, "decode")
    assert result == {"bits_ok": 12, "select_errors": 0, "wordline_glitch_mv": pytest.approx(0.0, abs=1e-6)}


@pytest.mark.parametrize("name, start, stop, level", [
    ("v(xdut.wl8)", 31.0, 35.0, 1.2),       # row 8 fires with row 0
    ("v(xdut.wl0)", 30.0, 36.0, 0.0),       # addressed row stays low
    ("v(xdut.cs1)", 42.0, 43.0, 1.2),       # second column while the wordline is open
    ("v(xdut.cs3)", 42.0, 43.0, 0.0),       # addressed column drops while the wordline is open
    ("v(xdut.wl3)", 62.0, 63.0, 1.2),       # wordline in the idle cycle
])
def test_select_error_counted(tmp_path, name, start, stop, level):
    bench = Bench()
    bench.pulse(name, start, stop, level)
    assert figures(bench, tmp_path, "decode")["select_errors"] == 1


def test_select_moving_in_low_phase_is_fine(tmp_path):
    bench = Bench()
    bench.pulse("v(xdut.cs1)", 47.0, 49.0, 1.2)
    assert figures(bench, tmp_path, "decode")["select_errors"] == 0


# BAD INPUT

def test_cli_prints_figures(tmp_path):
    Bench(access=1.234).write(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert [line.split()[0] for line in lines] == ["t_access_ns", "stage_clk_sae_ns", "stage_sae_so_ns",
                                                   "stage_so_qle_ns", "stage_qle_q_ns"]
    name, equals, value = lines[0].split()
    assert equals == "=" and float(value) == pytest.approx(1.234, abs=0.005)


def corrupt(tmp_path, kind, change):
    path = tmp_path / f"{kind}.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


@pytest.mark.parametrize("damage", [
    lambda path: (path / "pins.txt").unlink(),
    lambda path: corrupt(path, "pins", lambda lines: lines[:1]),
    lambda path: corrupt(path, "pins", lambda lines: lines[: len(lines) // 2]),
    lambda path: corrupt(path, "pins", lambda lines: lines[:-1] + [lines[-1][:30]]),
    lambda path: corrupt(path, "pins", lambda lines: lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:]),
    lambda path: corrupt(path, "pins", lambda lines: lines[:100] + [lines[100] + " 1.0"] + lines[101:]),
    lambda path: corrupt(path, "pins", lambda lines: lines[:100] + [" ".join(lines[100].split()[:-1] + ["nan"])] + lines[101:]),
    lambda path: corrupt(path, "pins", lambda lines: lines[:100] + lines[102:101:-1] + lines[100:101] + lines[103:]),
    lambda path: corrupt(path, "pins", lambda lines: lines[1:]),
    lambda path: (path / "pins.txt").write_text(""),
])
def test_bad_waveform_fails(tmp_path, damage):
    Bench().write(tmp_path)
    damage(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "readback access" in result.stderr


def test_missing_q_column_fails(tmp_path):
    Bench().write(tmp_path, drop=("v(q2)",))
    result = run_cli(tmp_path, "checker")
    assert result.returncode != 0 and result.stdout == ""


def test_missing_clock_edge_fails(tmp_path):
    bench = Bench()
    bench.pulse("v(clk)", 39.0, 46.0, 0.0)
    bench.write(tmp_path)
    result = run_cli(tmp_path, "checker")
    assert result.returncode != 0 and result.stdout == ""


def test_short_run_fails(tmp_path):
    Bench().write(tmp_path, end=70 * NS)
    result = run_cli(tmp_path, "checker")
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("name, kind", [("sequence", "wl"), ("decode", "wl"), ("decode", "cs")])
def test_missing_probe_file_fails(tmp_path, name, kind):
    Bench().write(tmp_path)
    (tmp_path / f"{kind}.txt").unlink()
    result = run_cli(tmp_path, name)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("env", [{"SIGNOFF_VDD": None}, {"SIGNOFF_VDD": "high"}, {"SIGNOFF_DIR": None}])
def test_missing_environment_fails(tmp_path, env):
    Bench().write(tmp_path)
    result = run_cli(tmp_path, env_extra=env)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("# period_ns 10 stop_ns 80\n", ""),
    lambda text: text.replace("3 40 R 63 - 0000", "3 40 R 63 - 00x0"),
    lambda text: text.replace("3 40 R 63 - 0000", "3 40 R 63 -"),
    lambda text: text.replace("3 40 R 63 - 0000", "5 40 R 63 - 0000"),
    lambda text: text.replace("3 40 R 63 - 0000", "3 40 R 64 - 0000"),
])
def test_bad_ops_fails(tmp_path, change):
    Bench().write(tmp_path)
    ops = tmp_path / "case.ops"
    ops.write_text(change(CASE.read_text()))
    result = run_cli(tmp_path, ops=ops)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_ops_fails(tmp_path):
    Bench().write(tmp_path)
    result = run_cli(tmp_path, ops=tmp_path / "none.ops")
    assert result.returncode != 0 and result.stdout == ""


# READS OF THE HELD WORD

HELD_CASE = ROOT / "tests" / "cases" / "readback_held.ops"


def test_held_reads_are_the_repeated_words():
    ops = readback.read_ops(HELD_CASE)
    assert [cycle.index for cycle in readback.held_reads(ops)] == [3, 6]


def test_held_word_that_stays_put(tmp_path):
    result = figures(Bench(HELD_CASE), tmp_path, "sequence", ops=HELD_CASE)
    assert result["held_excursion_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("one_dip, zero_bump, worst", [(0.9, 0.1, 300.0), (1.1, 0.3, 300.0), (1.0, 0.05, 200.0)])
def test_held_excursion_is_the_worst_move(tmp_path, one_dip, zero_bump, worst):
    # Q3 dips from a held 1 in cycle 3, Q1 rises from a held 0 in cycle 6.
    bench = Bench(HELD_CASE)
    bench.pulse("v(q3)", 42.0, 42.5, one_dip)
    bench.pulse("v(q1)", 72.0, 72.5, zero_bump)
    result = figures(bench, tmp_path, "sequence", ops=HELD_CASE)
    assert result["held_excursion_mv"] == pytest.approx(worst, abs=0.5)
    assert result["bits_ok"] == 16


def test_moves_outside_held_reads_do_not_count(tmp_path):
    # a dip in the write of cycle 4 is a hold error, and cycle 5 reads a new word
    bench = Bench(HELD_CASE)
    bench.pulse("v(q2)", 52.0, 52.5, 1.0)
    result = figures(bench, tmp_path, "sequence", ops=HELD_CASE)
    assert result["held_excursion_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["hold_errors"] == 0


def test_no_held_read_gives_no_excursion(tmp_path):
    result = figures(Bench(), tmp_path, "sequence")
    assert "held_excursion_mv" not in result and "bits_ok" in result
