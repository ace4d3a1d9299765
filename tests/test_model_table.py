import shutil

import pytest

from sweeps import model_table

LOG = """Total analysis time (seconds) = 3.8
t_clk_sae_ns = 0.84814
t_sae_so_ns = 1.147
t_sae_qle_ns = 0.4187
t_out_ns = 0.20397
split_mv = 271.25
param_t_access_ns = 2.1991
param_i_standby_ua = 0.022766
param_v_retention = 0.068016
transistor_t_access_ns = 2.1983
transistor_i_standby_ua = 0.023202
access_error_pct = 0.032157
"""


def write(folder, corner, text):
    path = folder / "spec/model" / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_table_rows_in_corner_order(tmp_path):
    write(tmp_path, "ss", LOG.replace("param_t_access_ns = 2.1991", "param_t_access_ns = 2.7"))
    write(tmp_path, "tt", LOG)
    lines = model_table.render(tmp_path, "make model-table").splitlines()
    rows = [line for line in lines if line.startswith("| tt") or line.startswith("| ss")]
    assert rows[0].startswith("| tt | 1.2 | 27 | 2.199 | 2.198 | 0.03 |")
    assert rows[1].startswith("| ss | 1.08 | -40 | 2.700 |")
    assert rows[0].endswith("| 68 |")


def test_missing_figure_fails(tmp_path):
    write(tmp_path, "tt", LOG.replace("t_out_ns = 0.20397\n", ""))
    with pytest.raises(model_table.TableError, match="no t_out_ns"):
        model_table.render(tmp_path, "x")


def test_garbled_or_twice_fails(tmp_path):
    write(tmp_path, "tt", LOG.replace("split_mv = 271.25", "split_mv = 27x"))
    with pytest.raises(model_table.TableError, match="not a number"):
        model_table.render(tmp_path, "x")
    shutil.rmtree(tmp_path / "spec")
    write(tmp_path, "tt", LOG + "t_out_ns = 0.3\n")
    with pytest.raises(model_table.TableError, match="twice"):
        model_table.render(tmp_path, "x")


def test_no_run_fails(tmp_path):
    with pytest.raises(model_table.TableError, match="no corner"):
        model_table.render(tmp_path, "x")


def test_second_temperature_from_folder(tmp_path):
    write(tmp_path / "a", "ss", LOG)
    write(tmp_path / "b", "ss_temp_125.0", LOG.replace("param_t_access_ns = 2.1991", "param_t_access_ns = 3.3"))
    write(tmp_path / "c", "ff_temp_-40", LOG)
    lines = model_table.render([tmp_path / "c", tmp_path / "b", tmp_path / "a"], "x").splitlines()
    rows = [line for line in lines if line.startswith("| ")][1:]
    assert rows[0].startswith("| ss | 1.08 | -40 | 2.199 |")
    assert rows[1].startswith("| ss | 1.08 | 125 | 3.300 |")
    assert rows[2].startswith("| ff | 1.32 | -40 |")


def test_unknown_corner_folder_fails(tmp_path):
    write(tmp_path, "nokit_temp_125", LOG)
    with pytest.raises(model_table.TableError, match="not in"):
        model_table.render(tmp_path, "x")
