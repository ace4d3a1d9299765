import pathlib
import subprocess

import pytest

from measure import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

NS = 1e-9
PARAMETERS = {"T_ACCESS_NS": 2.0, "I_STANDBY_UA": 4.0, "V_RETENTION": 0.2,
              "T_SETUP_NS": 0.5, "T_HOLD_NS": 0.2, "SUPPLY": 1.2}


def chain_edges(so=(2.0, 2.0, 2.0, 2.0), q=(2.3, 2.3, 2.3, 2.3), clk=0.2, sae=1.0, qle=1.5):
    edges = {"edge_clk": clk * NS, "edge_sae": sae * NS, "edge_qle": qle * NS}
    for bit in range(4):
        edges[f"edge_so{bit}"] = so[bit] * NS
        edges[f"edge_q{bit}"] = q[bit] * NS
    return edges


# CHAIN

def test_chain_with_late_so():
    result = model.chain_access(chain_edges())
    assert result["t_clk_sae_ns"] == pytest.approx(0.8)
    assert result["t_sae_so_ns"] == pytest.approx(1.0)
    assert result["t_sae_qle_ns"] == pytest.approx(0.5)
    assert result["t_out_ns"] == pytest.approx(0.3)
    assert result["param_t_access_ns"] == pytest.approx(2.1)


def test_chain_with_late_qle():
    # SO at 1.2 ns, QLE at 1.8 ns: the latch waits for QLE, and Q follows it by 0.3 ns
    result = model.chain_access(chain_edges(so=(1.2,) * 4, q=(2.1,) * 4, qle=1.8))
    assert result["t_sae_so_ns"] == pytest.approx(0.2)
    assert result["t_out_ns"] == pytest.approx(0.3)
    assert result["param_t_access_ns"] == pytest.approx(1.9)


def test_chain_takes_the_latest_bit_in_both_orders():
    first = model.chain_access(chain_edges(so=(2.4, 2.0, 2.0, 2.0), q=(2.8, 2.3, 2.3, 2.3)))
    last = model.chain_access(chain_edges(so=(2.0, 2.0, 2.0, 2.4), q=(2.3, 2.3, 2.3, 2.8)))
    assert first["chain_bit"] == 0 and last["chain_bit"] == 3
    assert first["param_t_access_ns"] == pytest.approx(2.6)
    assert last["param_t_access_ns"] == pytest.approx(2.6)


def test_chain_refuses_swapped_edges():
    with pytest.raises(model.ModelError, match="out of order"):
        model.chain_access(chain_edges(sae=0.1))
    with pytest.raises(model.ModelError, match="not after SAE"):
        model.chain_access(chain_edges(so=(0.9, 2.0, 2.0, 2.0)))
    with pytest.raises(model.ModelError, match="not after SO and QLE"):
        model.chain_access(chain_edges(q=(1.9, 2.3, 2.3, 2.3)))


def test_chain_refuses_a_missing_edge():
    edges = chain_edges()
    del edges["edge_so2"]
    with pytest.raises(model.ModelError, match="edge_so2"):
        model.chain_access(edges)


# MACRO

def test_macro_access_is_the_last_q():
    edges = {"edge_clk": 0.2 * NS, "edge_q0": 2.0 * NS, "edge_q1": 2.4 * NS,
             "edge_q2": 2.1 * NS, "edge_q3": 2.2 * NS}
    assert model.macro_access(edges) == pytest.approx(2.2)
    edges["edge_q1"] = 0.1 * NS
    edges["edge_q0"] = edges["edge_q2"] = edges["edge_q3"] = 0.15 * NS
    with pytest.raises(model.ModelError, match="not after CLK"):
        model.macro_access(edges)
    del edges["edge_q3"]
    with pytest.raises(model.ModelError, match="edge_q3"):
        model.macro_access(edges)


def test_access_error():
    assert model.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.error_pct(1.8, 2.0) == pytest.approx(10.0)
    with pytest.raises(model.ModelError):
        model.error_pct(2.0, 0.0)


# LEAKAGE

def test_standby_current_uses_the_counts():
    leakages = {name: 1.0 for name in model.LEAKAGE_COUNTS}
    assert model.standby_current(leakages) == pytest.approx(35.0)
    leakages["leak_slice_ua"] = 2.0
    assert model.standby_current(leakages) == pytest.approx(39.0)


def test_standby_current_refuses_missing_or_reversed():
    leakages = {name: 1.0 for name in model.LEAKAGE_COUNTS}
    leakages["leak_dout_ua"] = -1.0
    with pytest.raises(model.ModelError, match="leak_dout_ua"):
        model.standby_current(leakages)
    del leakages["leak_dout_ua"]
    with pytest.raises(model.ModelError, match="no leak_dout_ua"):
        model.standby_current(leakages)


# LOGS

def printer(tmp_path):
    # stands in for ngspice -b DECK, printing the case's log as the run's output
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\ncat \"$2\"\n")
    script.chmod(0o755)
    return str(script)


def test_chain_log_is_read(tmp_path):
    runner = model.Runner(tmp_path, ngspice=printer(tmp_path))
    figures = runner.deck("chain", CASES / "model_chain_tt.log", model.CHAIN_EDGES + ["split_mv"])
    result = model.chain_access(figures)
    assert result["param_t_access_ns"] == pytest.approx(2.1991, abs=1e-3)
    assert figures["split_mv"] == pytest.approx(271.248)


@pytest.mark.parametrize("case, message", [
    ("model_chain_missing.log", "no edge_q3"),
    ("model_chain_garbled.log", "not a number"),
    ("model_chain_twice.log", "printed 2 times"),
])
def test_bad_chain_log_fails(tmp_path, case, message):
    runner = model.Runner(tmp_path, ngspice=printer(tmp_path))
    with pytest.raises(model.ModelError, match=message):
        runner.deck("chain", CASES / case, model.CHAIN_EDGES + ["split_mv"])


def test_failed_run_fails(tmp_path):
    runner = model.Runner(tmp_path, ngspice="false")
    with pytest.raises(model.ModelError, match="exited with status 1"):
        runner.deck("chain", CASES / "model_chain_tt.log", model.CHAIN_EDGES)


# MODEL IN ICARUS

def compile_check(tmp_path, parameters):
    command = ["iverilog", "-g2012", "-s", "louram_check", "-o", str(tmp_path / "check.vvp")]
    for key, value in parameters.items():
        command += ["-P", f"louram_check.{key}={value}"]
    command += [str(ROOT / "model/louram.sv"), str(ROOT / "model/louram_check.sv")]
    return subprocess.run(command, capture_output=True, text=True)


@pytest.mark.parametrize("unset", sorted(set(PARAMETERS) - {"SUPPLY"}))
def test_unset_model_parameter_stops_the_compile(tmp_path, unset):
    parameters = {key: value for key, value in PARAMETERS.items() if key != unset}
    result = compile_check(tmp_path, parameters)
    assert result.returncode != 0
    assert unset in result.stdout + result.stderr


def test_model_gives_back_its_parameters(tmp_path):
    runner = model.Runner(tmp_path)
    figures = runner.model(dict(PARAMETERS, T_ACCESS_NS=2.345, V_RETENTION=0.4567))
    assert figures["t_access_ns"] == pytest.approx(2.345, abs=1e-3)
    assert figures["i_standby_ua"] == pytest.approx(4.0)
    assert figures["drv_mv"] == 457
