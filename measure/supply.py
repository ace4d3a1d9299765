"""Average supply current of the macro over a window, for the power and standby benches.

Run as ``python3 -m measure.supply power`` (or ``standby``) from the project root
after the deck. It reads from $SIGNOFF_DIR:

- supply.txt: ``wrdata supply.txt i(vddm)`` with wr_vecnames and wr_singlescale set,
- supply_window.txt: a line ``window START STOP`` in seconds, from ``echo``, and for
  the power bench a second line ``cycles PERIOD KIND KIND ...``: the window is cut
  into cycles of PERIOD seconds whose kinds repeat in that order.

ngspice gives a source that delivers current a negative branch current, so the
macro's current is minus the average of i(vddm). It is printed only when positive.
The power bench also prints the mean charge of each kind of cycle (q_read_pc and
q_write_pc for read and write), in pC.
"""

import argparse
import math
import os
import pathlib
import re
import sys

from measure import numbers

FIGURES = {"power": "i_supply_ua", "standby": "i_standby_ua"}
VECTOR = "i(vddm)"
DATA = "supply.txt"
WINDOW = "supply_window.txt"


class SupplyError(Exception):
    pass


def parse_float(word, path, number):
    return numbers.parse_float(word, path, number, SupplyError)


def read_current(path):
    if not path.is_file():
        raise SupplyError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SupplyError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    if header != ["time", VECTOR]:
        raise SupplyError(f"{path}: header {lines[0].strip()!r}, expected 'time {VECTOR}'")

    times, currents = [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2:
            raise SupplyError(f"{path}:{number}: {len(words)} fields, expected 2")
        time, current = (parse_float(word, path, number) for word in words)
        if times and time < times[-1]:
            raise SupplyError(f"{path}:{number}: time goes back")
        times.append(time)
        currents.append(current)
    if len(times) < 2 or times[-1] <= times[0]:
        raise SupplyError(f"{path}: fewer than two time points")
    return times, currents


def read_window(path, mode):
    """(start, stop, cycles): cycles is (period, kinds) for the power bench, else None."""
    if not path.is_file():
        raise SupplyError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    expected = 2 if mode == "power" else 1
    if len(lines) != expected:
        raise SupplyError(f"{path}: expected {expected} lines, 'window START STOP'"
                          + (" and 'cycles PERIOD KIND ...'" if expected == 2 else ""))
    words = lines[0].split()
    if len(words) != 3 or words[0] != "window":
        raise SupplyError(f"{path}:1: expected 'window START STOP', got {lines[0].strip()!r}")
    start, stop = (parse_float(word, path, 1) for word in words[1:])
    if stop <= start:
        raise SupplyError(f"{path}:1: window stops at or before its start")
    if mode != "power":
        return start, stop, None

    words = lines[1].split()
    if len(words) < 3 or words[0] != "cycles":
        raise SupplyError(f"{path}:2: expected 'cycles PERIOD KIND ...', got {lines[1].strip()!r}")
    period = parse_float(words[1], path, 2)
    kinds = words[2:]
    if not period > 0:
        raise SupplyError(f"{path}:2: period {period:g} s is not positive")
    for kind in kinds:
        if not re.fullmatch(r"[a-z]+", kind):
            raise SupplyError(f"{path}:2: cycle kind {kind!r} is not a lower-case word")
    count = (stop - start) / period
    if abs(count - round(count)) > 1e-6 or round(count) % len(kinds) or round(count) == 0:
        raise SupplyError(f"{path}:2: the window holds {count:g} cycles, not a whole number "
                          f"of {len(kinds)}-cycle groups")
    return start, stop, (period, kinds)


def interpolate(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            if span == 0:
                return values[index]
            weight = (time - times[index - 1]) / span
            return values[index - 1] + weight * (values[index] - values[index - 1])
    return values[-1]


def average(times, values, start, stop):
    """Trapezoidal mean of values over [start, stop], interpolating at both ends."""
    if start < times[0] or stop > times[-1]:
        raise SupplyError(
            f"window {start:g} to {stop:g} s lies outside the data, {times[0]:g} to {times[-1]:g} s")
    points = [(start, interpolate(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, interpolate(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def measure(mode, run_dir):
    times, currents = read_current(run_dir / DATA)
    start, stop, cycles = read_window(run_dir / WINDOW, mode)
    supply = -average(times, currents, start, stop)
    if not supply > 0:
        raise SupplyError(f"macro supply current {supply:.6g} A is not positive: source reversed or not the macro's")
    figures = {FIGURES[mode]: supply * 1e6}
    if cycles:
        period, kinds = cycles
        charges = {kind: [] for kind in kinds}
        for index in range(round((stop - start) / period)):
            begin = start + index * period
            charge = -average(times, currents, begin, begin + period) * period
            charges[kinds[index % len(kinds)]].append(charge)
        for kind in sorted(charges):
            figures[f"q_{kind}_pc"] = sum(charges[kind]) / len(charges[kind]) * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=sorted(FIGURES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("supply: no run folder (set SIGNOFF_DIR or pass --dir)", file=sys.stderr)
        return 2
    try:
        figures = measure(args.mode, pathlib.Path(folder))
    except SupplyError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
