"""Sense bench: the split at SAE from a read of the whole macro, the amplifier's
offset from lou_sa alone, and their ratio.

It runs benches/sense_read.sp and benches/sense_offset.sp in $SIGNOFF_DIR. A figure
that its deck did not print exactly once as a finite number, or that comes from a
failed ngspice run, is not printed, nor the ratio that needs it, and the exit status
is then 1. Each deck's "Total analysis time" is repeated for measure/runtimes.py.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

from measure import numbers

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = [
    ("read", "benches/sense_read.sp", ["split_mv", "bl_split_mv", "qle_margin_ns"]),
    ("offset", "benches/sense_offset.sp", ["offset_mv"]),
]
TIME = re.compile(r"^Total analysis time \(seconds\) = \S+\s*$", re.M)
LOG_TAIL = 15


class SenseError(Exception):
    pass


def parse_figures(text, names, source):
    """Figures named in names, each printed once as 'name = number' in text.

    Returns the figures found and the problems with the others."""
    figures = {}
    problems = []
    lines = text.splitlines()
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
        found = [(number, match.group(1).split())
                 for number, line in enumerate(lines, 1)
                 for match in [pattern.match(line)] if match]
        if not found:
            problems.append(f"{source}: no {name}")
            continue
        if len(found) > 1:
            problems.append(f"{source}: {name} printed {len(found)} times")
            continue
        number, words = found[0]
        if len(words) != 1:
            problems.append(f"{source}:{number}: {name} is not one number: {' '.join(words)!r}")
            continue
        try:
            figures[name] = numbers.parse_float(words[0], source, number, SenseError)
        except SenseError as error:
            problems.append(str(error))
    return figures, problems


def offset_per_split(figures):
    """offset_mv / split_mv, or None with the reason when it cannot be formed."""
    if "split_mv" not in figures or "offset_mv" not in figures:
        return None, "no offset_per_split: " + " and ".join(
            name for name in ("split_mv", "offset_mv") if name not in figures) + " not measured"
    split = figures["split_mv"]
    if not split > 0:
        return None, (f"no offset_per_split: split_mv = {split:g} is not positive, "
                      "so the stored 1 was not read as a 1")
    return figures["offset_mv"] / split, None


def run_deck(ngspice, deck, run_dir, log_path):
    """Run one deck in batch mode; its output goes to log_path. Returns (status, text)."""
    env = dict(os.environ, ROOT=str(ROOT))
    try:
        with open(log_path, "w") as log:
            status = subprocess.run([ngspice, "-b", str(deck)], cwd=run_dir, env=env,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise SenseError(f"cannot run {ngspice}: {error}") from None
    return status, pathlib.Path(log_path).read_text(errors="replace")


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value:
            raise SenseError(f"{key} is not set")
        values[key] = pathlib.Path(value)
    if not values["SIGNOFF_DIR"].is_dir():
        raise SenseError(f"SIGNOFF_DIR {values['SIGNOFF_DIR']} is not a folder")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[key].is_file():
            raise SenseError(f"{key} {values[key]} is missing")
    return values


def measure(ngspice, run_dir):
    """Run both decks. Returns the figures in print order, the time lines, and problems."""
    figures = {}
    times = []
    problems = []
    for name, deck, names in DECKS:
        log_path = pathlib.Path(run_dir) / f"sense_{name}.log"
        status, text = run_deck(ngspice, ROOT / deck, run_dir, log_path)
        times += [line.strip() for line in TIME.findall(text)]
        if status != 0:
            tail = "\n".join(text.splitlines()[-LOG_TAIL:])
            problems.append(f"{deck}: ngspice exited with status {status}, "
                            f"so none of its figures count; the end of {log_path}:\n{tail}")
            continue
        found, wrong = parse_figures(text, names, log_path)
        figures.update(found)
        problems += wrong
    ratio, reason = offset_per_split(figures)
    if ratio is None:
        problems.append(reason)
    else:
        figures["offset_per_split"] = ratio
    order = [name for _, _, names in DECKS for name in names] + ["offset_per_split"]
    return [(name, figures[name]) for name in order if name in figures], times, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ngspice", default="ngspice", help="the simulator, default ngspice")
    args = parser.parse_args(argv)
    try:
        run_dir = environment()["SIGNOFF_DIR"]
        figures, times, problems = measure(args.ngspice, run_dir)
    except SenseError as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    for line in times:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"sense: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
