"""Model bench: the timed model's parameters from block runs at one corner, the model
in Icarus, and the same figures from the transistors.

Run by signoff as a command bench. In $SIGNOFF_DIR it runs, through signoff's header
and netlist:

- benches/model_chain.sp, one read through lou_ctrl, lou_rowdec, the four slices and
  lou_dout with their loads, for the access time of the timing chain;
- benches/model_leakage.sp, each block's standby current, times its count;
- benches/retention.sp, the hold butterflies, for the retention voltage;
- model/louram_check.sv in Icarus, with those parameters;
- benches/model_macro.sp, the same read on the whole macro, and benches/standby.sp.

Any failed run or figure that is missing, repeated or not a number stops the bench:
it then prints no figure and exits 1.
"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from measure import butterfly, supply
from measure.sense import parse_figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
TIME = re.compile(r"^Total analysis time \(seconds\) = \S+\s*$", re.M)
LOG_TAIL = 15
BITS = 4

# The interface's setup and hold; the model bench does not measure them.
SETUP_NS = 0.5
HOLD_NS = 0.2

CHAIN_EDGES = ["edge_clk", "edge_sae", "edge_qle"] + [f"edge_so{bit}" for bit in range(BITS)] + \
    [f"edge_q{bit}" for bit in range(BITS)]
MACRO_EDGES = ["edge_clk"] + [f"edge_q{bit}" for bit in range(BITS)]

# Blocks of the macro in its idle state, with the figure of one copy and the count.
LEAKAGE_COUNTS = {
    "leak_latch0_ua": 10,        # A[5:0] and D[3:0] latched low
    "leak_latch1_ua": 2,         # CEN and WEN latched high
    "leak_ctrl_ua": 1,
    "leak_rowdec_ua": 1,
    "leak_coldec_ua": 1,
    "leak_slice_ua": 4,          # column 3 of each group
    "leak_col_selected_ua": 4,   # column 0 of each group, selected by A[1:0] = 0
    "leak_col_ua": 8,
    "leak_dout_ua": 4,
}

MODEL_FIGURES = ["t_access_ns", "i_standby_ua", "drv_mv"]


class ModelError(Exception):
    pass


# MEASUREMENTS

def chain_access(edges):
    """Stage times of the read and the access time they sum to, in ns.

    The access is CLK to SAE, then the later of SAE to SO and SAE to QLE, then the
    output latch to Q from the later of SO and QLE. The bit whose sum is largest
    sets it. edges holds the chain deck's edge times in seconds."""
    missing = [name for name in CHAIN_EDGES if name not in edges]
    if missing:
        raise ModelError("chain: no " + ", ".join(missing))
    clk, sae, qle = edges["edge_clk"], edges["edge_sae"], edges["edge_qle"]
    if not clk < sae < qle:
        raise ModelError(f"chain: edges out of order, CLK {clk:g}, SAE {sae:g}, QLE {qle:g} s")
    worst = None
    for bit in range(BITS):
        so, q = edges[f"edge_so{bit}"], edges[f"edge_q{bit}"]
        if not so > sae:
            raise ModelError(f"chain: SO{bit} rose at {so:g} s, not after SAE at {sae:g} s")
        if not q > max(so, qle):
            raise ModelError(f"chain: Q{bit} rose at {q:g} s, not after SO and QLE")
        stages = {
            "t_clk_sae_ns": (sae - clk) * 1e9,
            "t_sae_so_ns": (so - sae) * 1e9,
            "t_sae_qle_ns": (qle - sae) * 1e9,
            "t_out_ns": (q - max(so, qle)) * 1e9,
        }
        access = stages["t_clk_sae_ns"] + max(stages["t_sae_so_ns"], stages["t_sae_qle_ns"]) \
            + stages["t_out_ns"]
        if worst is None or access > worst[0]:
            worst = (access, bit, stages)
    access, bit, stages = worst
    return dict(stages, chain_bit=bit, param_t_access_ns=access)


def macro_access(edges):
    """CLK to the last Q of the whole macro's read, in ns."""
    missing = [name for name in MACRO_EDGES if name not in edges]
    if missing:
        raise ModelError("macro: no " + ", ".join(missing))
    clk = edges["edge_clk"]
    last = max(edges[f"edge_q{bit}"] for bit in range(BITS))
    if not last > clk:
        raise ModelError(f"macro: Q rose at {last:g} s, not after CLK at {clk:g} s")
    return (last - clk) * 1e9


def standby_current(leakages):
    """Sum of each block's standby current times its count, in uA."""
    missing = [name for name in LEAKAGE_COUNTS if name not in leakages]
    if missing:
        raise ModelError("leakage: no " + ", ".join(missing))
    negative = [name for name in LEAKAGE_COUNTS if not leakages[name] > 0]
    if negative:
        raise ModelError("leakage: not positive, so a supply is reversed or idle: " +
                         ", ".join(f"{name} = {leakages[name]:g}" for name in negative))
    return sum(count * leakages[name] for name, count in LEAKAGE_COUNTS.items())


def error_pct(model, transistors):
    if not transistors > 0:
        raise ModelError(f"transistors' access {transistors:g} ns is not positive")
    return 100.0 * abs(model - transistors) / transistors


# RUNS

def run(command, run_dir, log_path, env=None):
    try:
        with open(log_path, "w") as log:
            status = subprocess.run(command, cwd=run_dir, env=env, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise ModelError(f"cannot run {command[0]}: {error}") from None
    text = pathlib.Path(log_path).read_text(errors="replace")
    if status != 0:
        tail = "\n".join(text.splitlines()[-LOG_TAIL:])
        raise ModelError(f"{' '.join(map(str, command))} exited with status {status}; "
                         f"the end of {log_path}:\n{tail}")
    return text


class Runner:
    def __init__(self, run_dir, ngspice="ngspice", iverilog="iverilog", vvp="vvp"):
        self.run_dir = pathlib.Path(run_dir)
        self.ngspice, self.iverilog, self.vvp = ngspice, iverilog, vvp
        self.times = []

    def deck(self, name, deck, names):
        """Run an ngspice deck; the figures in names, each printed once."""
        env = dict(os.environ, ROOT=str(ROOT))
        log = self.run_dir / f"{name}.log"
        text = run([self.ngspice, "-b", str(deck)], self.run_dir, log, env)
        self.times += [line.strip() for line in TIME.findall(text)]
        figures, problems = parse_figures(text, names, log)
        if problems:
            raise ModelError("; ".join(problems))
        return figures

    def wrapped(self, name, deck):
        """A deck of the project's that has no includes of its own, run behind
        signoff's header and netlist."""
        wrapper = self.run_dir / f"{name}.sp"
        wrapper.write_text(f"* {name}: {deck} behind signoff's netlist\n"
                           ".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n"
                           f".include $ROOT/{deck}\n")
        return self.deck(name, wrapper, [])

    def model(self, parameters):
        """Compile model/louram_check.sv with the parameters and run it."""
        binary = self.run_dir / "louram_check.vvp"
        command = [self.iverilog, "-g2012", "-s", "louram_check", "-o", str(binary)]
        for key, value in parameters.items():
            command += ["-P", f"louram_check.{key}={value:.6g}"]
        command += [str(ROOT / "model/louram.sv"), str(ROOT / "model/louram_check.sv")]
        run(command, self.run_dir, self.run_dir / "model_compile.log")
        log = self.run_dir / "model_check.log"
        text = run([self.vvp, "-n", str(binary)], self.run_dir, log)
        figures, problems = parse_figures(text, MODEL_FIGURES, log)
        if problems:
            raise ModelError("; ".join(problems))
        return figures


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        value = os.environ.get(key)
        if not value:
            raise ModelError(f"{key} is not set")
        values[key] = value
    if not pathlib.Path(values["SIGNOFF_DIR"]).is_dir():
        raise ModelError(f"SIGNOFF_DIR {values['SIGNOFF_DIR']} is not a folder")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(values[key]).is_file():
            raise ModelError(f"{key} {values[key]} is missing")
    try:
        values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD {values['SIGNOFF_VDD']!r} is not a number") from None
    return values


def measure(runner, vdd):
    """Every figure of the bench, in print order."""
    edges = runner.deck("model_chain", ROOT / "benches/model_chain.sp", CHAIN_EDGES + ["split_mv"])
    chain = chain_access(edges)
    leakages = runner.deck("model_leakage", ROOT / "benches/model_leakage.sp", list(LEAKAGE_COUNTS))
    runner.wrapped("model_retention", "benches/retention.sp")
    try:
        retention = butterfly.retention(str(runner.run_dir))
    except butterfly.CurveError as error:
        raise ModelError(f"retention: {error}") from None

    parameters = {
        "T_ACCESS_NS": chain["param_t_access_ns"],
        "I_STANDBY_UA": standby_current(leakages),
        "V_RETENTION": retention,
        "T_SETUP_NS": SETUP_NS,
        "T_HOLD_NS": HOLD_NS,
        "SUPPLY": vdd,
    }
    model = runner.model(parameters)

    macro = runner.deck("model_macro", ROOT / "benches/model_macro.sp", MACRO_EDGES)
    transistor_access = macro_access(macro)
    runner.wrapped("model_standby", "benches/standby.sp")
    try:
        standby = supply.measure("standby", runner.run_dir)["i_standby_ua"]
    except supply.SupplyError as error:
        raise ModelError(f"standby: {error}") from None

    figures = [(name, chain[name]) for name in
               ("t_clk_sae_ns", "t_sae_so_ns", "t_sae_qle_ns", "t_out_ns")]
    figures += [("split_mv", edges["split_mv"]), ("chain_bit", chain["chain_bit"])]
    figures += [(name, leakages[name]) for name in LEAKAGE_COUNTS]
    figures += [("param_" + key.lower(), value) for key, value in parameters.items()]
    figures += [(name, model[name]) for name in MODEL_FIGURES]
    figures += [
        ("transistor_t_access_ns", transistor_access),
        ("transistor_i_standby_ua", standby),
        ("transistor_drv_mv", retention * 1e3),
        ("access_error_pct", error_pct(model["t_access_ns"], transistor_access)),
    ]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--iverilog", default="iverilog")
    args = parser.parse_args(argv)
    try:
        values = environment()
        for tool in (args.ngspice, args.iverilog, "vvp"):
            if shutil.which(tool) is None:
                raise ModelError(f"{tool} is not on PATH")
        runner = Runner(values["SIGNOFF_DIR"], args.ngspice, args.iverilog)
        figures = measure(runner, values["SIGNOFF_VDD"])
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in runner.times:
        print(line)
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
