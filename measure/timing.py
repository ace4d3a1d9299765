"""Timing probes of the whole macro, run through signoff outside CI.

A probe is a folder holding benches/timing.sp, a stimulus at its own clock period
and input timing (stim.inc) and the cycle table that measure.readback judges
(cycles.ops). The bench timing of crossings/louram_curves.toml runs the folder
named by its probe variable.
"""

import math
import pathlib
import re
import shutil
import subprocess

from measure import numbers, stimulus

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "crossings/louram_curves.toml"
TEMPLATE = ROOT / "benches" / "timing.sp"
TAIL_NS = 2.0           # simulated after the last cycle's sample point

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class ProbeError(Exception):
    pass


# PROBE FOLDERS

def write_probe(folder, name, cycles, period, hold, pin_hold=None):
    """Deck, stimulus and cycle table of one probe; hold is the input change after the
    previous edge, ns, and pin_hold the change of some pins on their own."""
    # A change after the next edge (hold past the period) is how a negative setup is probed.
    for change in [hold, *(pin_hold or {}).values()]:
        if not (period > 0 and math.isfinite(change) and -period < change < 2 * period
                and stimulus.FIRST_EDGE_NS + change > stimulus.EDGE_NS):
            raise ProbeError(f"bad timing: period {period} ns, change {change} ns after the edge")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = stimulus.stop_ns(cycles, period) + TAIL_NS
    inc = stimulus.render_inc(name, cycles, period, hold, pin_hold)
    inc += f".csparam stop_time={stop:g}n\n"
    (folder / "stim.inc").write_text(inc)
    (folder / "cycles.ops").write_text(stimulus.render_ops(name, cycles, period))
    shutil.copyfile(TEMPLATE, folder / "timing.sp")
    return folder


# RUNS

def parse_post(text, path="post.log"):
    """Figures printed by a post script as 'name = number'; its notes start with 'readback '."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("readback "):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ProbeError(f"{path}:{number}: unparsed line {line!r}")
        if match[1] in figures:
            raise ProbeError(f"{path}:{number}: {match[1]} twice")
        figures[match[1]] = numbers.parse_float(match[2], path, number, ProbeError)
    if not figures:
        raise ProbeError(f"{path}: no figures")
    return figures


def simulate(bench, corner, out, defines=None, at=None, options=(), config=CONFIG):
    """One signoff sim run on one core. Returns {point folder name: figures, or the error as text}."""
    out = pathlib.Path(out)
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out), *options]
    for key, value in (defines or {}).items():
        command += ["-D", f"{key}={value}"]
    for key, value in (at or {}).items():
        command += ["--at", f"{key}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = out.parent / f"{out.name}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    points = sorted((out / "spec" / bench).glob("*/")) if (out / "spec" / bench).is_dir() else []
    if not points:
        raise ProbeError(f"{log}: no run folder (exit {result.returncode})")
    found = {}
    for point in points:
        post = point / "post.log"
        if not post.is_file():
            found[point.name] = f"no post.log, see {point / 'run.log'}"
            continue
        try:
            found[point.name] = parse_post(post.read_text(), post)
        except ProbeError as error:
            found[point.name] = str(error)
    return found


def one_point(found):
    if len(found) != 1:
        raise ProbeError(f"{len(found)} run folders, expected one: {sorted(found)}")
    return next(iter(found.values()))
