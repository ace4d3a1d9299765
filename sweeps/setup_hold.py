"""Setup and hold of the macro's inputs by bisection on the transistors, outside CI (make setup-hold).

All inputs (A5..A0, D3..D0, WEN and CEN) move together. For setup, every input
change arrives a given time before the rising edge that takes it, and the change
after the edge is far away; for hold, every change follows the previous rising
edge by a given time. A third search moves CEN alone before the edge, with the other
inputs settled early, because a late idle cycle among inputs that move together
repeats the cycle before it and shows nothing. Times are 50 % points at the sources, and CLK and the
inputs pass through the same kit buffer.
"""

import argparse
import concurrent.futures
import json
import pathlib
import sys
import threading

from measure import stimulus, timing
from measure.stimulus import Cycle

PERIOD_NS = 10.0
CORNERS = ["ss", "ff"]
BRACKET_NS = (-1.0, 2.0)        # fails at the first end, passes at the second
RESOLUTION_NS = 0.025
NEEDED_NS = {"setup": 0.5, "hold": 0.2}   # what the inputs are given at the slow corner

# Words with every address bit and every data bit opposite
FIRST = stimulus.address(5, 1)
SECOND = stimulus.address(10, 2)
WORD = stimulus.word("0110")
OTHER = stimulus.word("1001")


class SearchError(Exception):
    pass


# CYCLES

def cycles():
    # Every cycle after the first changes the address or WEN, and each check reads
    # a Q that holds the complement before it, so taking the previous cycle's or the
    # next cycle's inputs shows as a wrong read or a moved Q.
    return [
        Cycle("W", FIRST, WORD),
        Cycle("W", SECOND, OTHER),
        Cycle("R", FIRST, OTHER),
        Cycle("R", SECOND, WORD),
        Cycle("W", FIRST, OTHER),
        Cycle("W", SECOND, WORD),
        Cycle("R", SECOND, OTHER),
        Cycle("R", FIRST, WORD),

        # a write blocked by CEN, then a read of the word it would have changed
        Cycle("N", SECOND, OTHER, wen=0),
        Cycle("R", SECOND, OTHER),
    ]


def cen_cycles():
    # A late CEN rise turns the idle cycle into a write of OTHER, which the last read
    # shows; a late CEN fall skips the read after it, whose Q then keeps WORD.
    return [
        Cycle("W", FIRST, WORD),
        Cycle("W", SECOND, OTHER),
        Cycle("R", FIRST, OTHER),
        Cycle("N", FIRST, OTHER, wen=0),
        Cycle("R", SECOND, WORD),
        Cycle("R", FIRST, OTHER),
    ]


KINDS = ("setup", "hold", "cen_setup")


def change_after_edge(kind, offset):
    """Input change after the previous rising edge, ns, for a setup or hold offset."""
    if kind in ("setup", "cen_setup"):
        return PERIOD_NS - offset
    if kind == "hold":
        return offset
    raise SearchError(f"unknown search {kind}")


# SEARCH

def bisect(passes, low, high, resolution):
    """Smallest passing offset in [low, high], with passes(low) false and passes(high) true.

    Returns (last failing, first passing) within resolution of each other. Both
    ends are tried first, so that a bracket with no boundary is an error."""
    if not low < high or not resolution > 0:
        raise SearchError(f"bad bracket {low} to {high} at {resolution}")
    if passes(low):
        raise SearchError(f"passes at {low:g} ns, the end that must fail")
    if not passes(high):
        raise SearchError(f"fails at {high:g} ns, the end that must pass")
    while high - low > resolution:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return low, high


def worst(results, kind):
    """The corner with the largest requirement, and that requirement."""
    found = [(bounds[1], corner) for (corner, name), bounds in results.items() if name == kind]
    if not found:
        raise SearchError(f"no {kind} result")
    value, corner = max(found)
    return corner, value


class Runner:
    def __init__(self, out, jobs):
        self.out = pathlib.Path(out)
        self.slots = threading.Semaphore(jobs)
        self.log = []
        self.lock = threading.Lock()

    def passes(self, corner, kind, offset):
        name = f"{corner}_{kind}_{offset * 1000:+.0f}ps"
        folder = self.out / "probes" / name
        if kind == "cen_setup":
            sequence = cen_cycles()
            timing.write_probe(folder, "setup_hold", sequence, PERIOD_NS, stimulus.HOLD_NS,
                               {"cen": change_after_edge(kind, offset)})
        else:
            sequence = cycles()
            timing.write_probe(folder, "setup_hold", sequence, PERIOD_NS, change_after_edge(kind, offset))
        with self.slots:
            found = timing.simulate("timing", corner, self.out / "runs" / name, {"probe": folder})
        figures = timing.one_point(found)
        reads = sum(cycle.op == "R" for cycle in sequence)
        good = (isinstance(figures, dict) and figures.get("bits_ok") == 4 * reads
                and figures.get("hold_errors") == 0)
        with self.lock:
            self.log.append((corner, kind, offset, good, figures))
            print(f"setup-hold: {corner} {kind} {offset:+.4f} ns: {'pass' if good else 'fail'} {figures}", flush=True)
        if not isinstance(figures, dict):
            raise SearchError(f"{corner} {kind} at {offset:g} ns did not run: {figures}")
        return good

    def search(self, corner, kind):
        return bisect(lambda offset: self.passes(corner, kind, offset), *BRACKET_NS, RESOLUTION_NS)


# TABLE

def render(results, command):
    lines = [
        f"<!-- generated by sweeps/setup_hold.py from `{command}`; do not edit -->",
        "",
        f"Bisection on the transistors ({timing.CONFIG}, bench timing) with a {PERIOD_NS:g} ns clock. "
        "All address, data, WEN and CEN inputs move together. A probe passes when every read "
        "bit is right and no Q moves in a write or idle cycle. Times are at the sources, "
        "where CLK and the inputs pass through the same kit buffer.",
        "",
        "| Corner | Setup (ns) | Last fail (ns) | Hold (ns) | Last fail (ns) | CEN setup alone (ns) | Last fail (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        cells = []
        for kind in KINDS:
            bounds = results.get((corner, kind))
            cells += [f"{bounds[1]:.3f}", f"{bounds[0]:.3f}"] if isinstance(bounds, tuple) else [str(bounds), "-"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines.append("")
    for kind in KINDS:
        try:
            corner, value = worst({key: value for key, value in results.items() if isinstance(value, tuple)}, kind)
        except SearchError as error:
            lines.append(f"- {kind}: {error}")
            continue
        need = NEEDED_NS["setup" if kind == "cen_setup" else kind]
        status = "met" if value <= need else "missed"
        title = "CEN setup alone" if kind == "cen_setup" else kind.capitalize()
        lines.append(f"- {title} needed at most {need:g} ns: {value:.3f} ns at {corner}, {status}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/curves/setup_hold")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--table", default="doc/data/setup_hold.md")
    parser.add_argument("--command", default="make setup-hold", help="the command named in the table")
    args = parser.parse_args(argv)
    runner = Runner(args.out, args.jobs)
    searches = [(corner, kind) for corner in CORNERS for kind in KINDS]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(len(searches)) as pool:
        futures = {pool.submit(runner.search, *search): search for search in searches}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except (SearchError, timing.ProbeError) as error:
                results[futures[future]] = f"error: {error}"
    pathlib.Path(args.out, "results.json").write_text(json.dumps(
        {f"{corner} {kind}": value for (corner, kind), value in results.items()}, indent=1))
    pathlib.Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.table).write_text(render(results, args.command))
    return 0 if all(isinstance(value, tuple) for value in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
