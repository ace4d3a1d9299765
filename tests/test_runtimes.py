import pytest

from measure import runtimes


def write_log(root, bench, run, text, name="run.log"):
    folder = root / "louram" / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_times_are_summed_per_bench(tmp_path):
    write_log(tmp_path, "checker", "tt", "x\nTotal analysis time (seconds) = 612.5\n")
    write_log(tmp_path, "checker", "ss", "Total analysis time (seconds) = 700\n")
    write_log(tmp_path, "snm", "tt_sample_1", "Total analysis time (seconds) = 0.25\n")
    times = runtimes.bench_times(tmp_path)
    assert times["checker"] == [700.0, 612.5]
    assert times["snm"] == [0.25]
    text = runtimes.table(times)
    assert "1312.5" in text and "700.0" in text


def test_command_bench_sums_its_decks(tmp_path):
    # a command bench runs two decks; each ngspice prints its own total
    write_log(tmp_path, "sense", "ss_sample_1", "Total analysis time (seconds) = 6.5\n"
              "Total analysis time (seconds) = 0.25\nsplit_mv = 235\n", name="command.log")
    write_log(tmp_path, "sense", "ss_sample_2", "Total analysis time (seconds) = 7\n", name="command.log")
    write_log(tmp_path, "checker", "tt", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n")
    times = runtimes.bench_times(tmp_path)
    assert sorted(times["sense"]) == [6.75, 7.0]
    assert times["checker"] == [2.0]


def test_untimed_run_is_shown_not_dropped(tmp_path):
    write_log(tmp_path, "sense", "tt", "Error: no simulations run\n")
    times = runtimes.bench_times(tmp_path)
    assert times["sense"] == [None]
    assert "sense           1      0" in runtimes.table(times)


def test_no_logs_fails(tmp_path):
    with pytest.raises(runtimes.MissingLogs):
        runtimes.bench_times(tmp_path)
    assert runtimes.main([str(tmp_path)]) == 1
