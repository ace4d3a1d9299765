"""Read-back of the full-macro benches: data read, access time, wordline selects.

Run as ``python3 -m measure.readback NAME`` from the project root after the
deck. It reads pins.txt (and wl.txt, cs.txt, split.txt) from $SIGNOFF_DIR, as
written by ngspice ``wrdata`` with ``wr_vecnames`` set, and benches/stim/NAME.ops.
The checkerboard also gives split_mv, the least |DL - DLB| of bit group 3 at the
rise of SAE through VDD/2 over the reads of column 15 (address bits A1:A0 = 3).
"""

import argparse
import bisect
import math
import os
import pathlib
import sys
from dataclasses import dataclass

from measure import numbers

ROOT = pathlib.Path(__file__).resolve().parents[1]
NS = 1e-9
SAMPLE_BEFORE_EDGE_NS = 0.1
CLOCK_SEARCH_NS = (-1.0, 2.0)   # around the nominal edge, for the buffered clock
HIGH = 0.7
LOW = 0.3

SPLIT_COLUMN = 3                # A1:A0 of column 15, the slice of bit group 3
FILES = {
    "checker": ["pins", "split"],
    "access": ["pins", "stages"],
    "sequence": ["pins", "wl"],
    "decode": ["pins", "wl", "cs"],
}
VECTORS = {
    "pins": ["v(clk)"] + [f"v(q{bit})" for bit in range(4)],
    "wl": [f"v(xdut.wl{row})" for row in range(16)],
    "cs": [f"v(xdut.cs{column})" for column in range(4)],
    "split": ["v(xdut.sae)", "v(xdut.xbit3.dl)", "v(xdut.xbit3.dlb)"],
    "stages": ["v(xdut.sae)", "v(xdut.qle)"] + [f"v(xdut.so{bit})" for bit in range(4)],
}


class ReadbackError(Exception):
    pass


@dataclass
class Cycle:
    index: int
    edge: float         # nominal rising edge, s
    op: str
    address: int
    data: str
    q: str

    @property
    def row(self):
        return self.address >> 2

    @property
    def column(self):
        return self.address & 3


@dataclass
class Ops:
    period: float       # s
    stop: float         # s
    cycles: list

    def sample_time(self, cycle):
        return cycle.edge + self.period - SAMPLE_BEFORE_EDGE_NS * NS


# INPUT FILES

def read_ops(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadbackError(f"{path}: missing")
    period = stop = None
    cycles = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) == 5 and words[1] == "period_ns" and words[3] == "stop_ns":
                period, stop = parse_float(words[2], path, number), parse_float(words[4], path, number)
            continue
        if len(words) != 6:
            raise ReadbackError(f"{path}:{number}: expected 6 fields, found {len(words)}")
        index, edge, op, address, data, q = words
        if not index.isdigit() or int(index) != len(cycles):
            raise ReadbackError(f"{path}:{number}: cycle index {index}, expected {len(cycles)}")
        if op not in ("W", "R", "N"):
            raise ReadbackError(f"{path}:{number}: unknown operation {op}")
        if not address.isdigit() or int(address) > 63:
            raise ReadbackError(f"{path}:{number}: bad address {address}")
        for field in (data, q):
            if field != "-" and (len(field) != 4 or set(field) - {"0", "1"}):
                raise ReadbackError(f"{path}:{number}: bad word {field}")
        if (op == "W") != (data != "-"):
            raise ReadbackError(f"{path}:{number}: data given for {op}")
        if op == "R" and q == "-":
            raise ReadbackError(f"{path}:{number}: read without an expected word")
        cycles.append(Cycle(len(cycles), parse_float(edge, path, number) * NS, op, int(address), data, q))
    if period is None:
        raise ReadbackError(f"{path}: no period_ns and stop_ns line")
    if not cycles:
        raise ReadbackError(f"{path}: no cycles")
    for before, after in zip(cycles, cycles[1:]):
        if after.edge <= before.edge:
            raise ReadbackError(f"{path}: edges out of order at cycle {after.index}")
    return Ops(period * NS, stop * NS, cycles)


def parse_float(word, path, number):
    return numbers.parse_float(word, path, number, ReadbackError)


def read_vectors(path, names):
    """Columns of a wrdata file by name; repeated time columns are allowed."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadbackError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise ReadbackError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise ReadbackError(f"{path}: no vector names (set wr_vecnames before wrdata)")
    columns = {}
    for position, name in enumerate(header):
        if name != "time":
            if name in columns:
                raise ReadbackError(f"{path}: column {name} twice")
            columns[name] = position
    for name in names:
        if name not in columns:
            raise ReadbackError(f"{path}: no column {name}")
    times = []
    data = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise ReadbackError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        time = parse_float(words[0], path, number)
        if times and time < times[-1]:
            raise ReadbackError(f"{path}:{number}: time goes back")
        times.append(time)
        for name in names:
            data[name].append(parse_float(words[columns[name]], path, number))
    if len(times) < 2:
        raise ReadbackError(f"{path}: no data rows")
    return times, data


# WAVEFORM HELPERS

def value_at(times, values, time):
    index = bisect.bisect_left(times, time)
    if index == 0:
        return values[0]
    if index >= len(times):
        return values[-1]
    t0, t1 = times[index - 1], times[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)


def crossings(times, values, level, start, stop, rising):
    """Times in (start, stop] at which the waveform crosses level in one direction."""
    found = []
    first = max(bisect.bisect_right(times, start), 1)
    last = bisect.bisect_right(times, stop)
    for index in range(first, min(last + 1, len(times))):
        v0, v1 = values[index - 1], values[index]
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            t0, t1 = times[index - 1], times[index]
            time = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
            if start < time <= stop:
                found.append(time)
    return found


def clock_edges(ops, times, clock, vdd):
    edges = []
    for cycle in ops.cycles:
        start = cycle.edge + CLOCK_SEARCH_NS[0] * NS
        stop = cycle.edge + CLOCK_SEARCH_NS[1] * NS
        rising = crossings(times, clock, vdd / 2, start, stop, rising=True)
        if not rising:
            raise ReadbackError(f"no rising CLK edge near {cycle.edge / NS:g} ns (cycle {cycle.index})")
        edges.append(rising[0])
    return edges


def window_maxima(times, vectors, bounds):
    """Largest value of each vector in each window [bounds[i], bounds[i + 1])."""
    maxima = [[-math.inf] * len(vectors) for _ in range(len(bounds) - 1)]
    for index, time in enumerate(times):
        window = bisect.bisect_right(bounds, time) - 1
        if 0 <= window < len(maxima):
            row = maxima[window]
            for position, values in enumerate(vectors):
                if values[index] > row[position]:
                    row[position] = values[index]
    return maxima


# FIGURES

def check_reads(ops, times, pins, vdd):
    """Bits right in reads and held words, and the access time of every read bit."""
    edges = clock_edges(ops, times, pins["v(clk)"], vdd)
    bits_ok = 0
    hold_errors = 0
    wrong_reads = []
    access = []
    for cycle, edge in zip(ops.cycles, edges):
        if cycle.q == "-":
            continue
        sample = ops.sample_time(cycle)
        right = 0
        for bit in range(4):
            expected = cycle.q[3 - bit]
            values = pins[f"v(q{bit})"]
            level = value_at(times, values, sample)
            settled = expected == "1" and level > HIGH * vdd or expected == "0" and level < LOW * vdd
            if cycle.op != "R":
                # a held bit must not even pulse
                moved = crossings(times, values, vdd / 2, edge, sample, rising=True)
                moved += crossings(times, values, vdd / 2, edge, sample, rising=False)
                right += settled and not moved
                continue
            right += settled
            # The last crossing toward the expected level is when Q settles, glitches included.
            toward = crossings(times, values, vdd / 2, edge, sample, rising=expected == "1")
            if toward:
                access.append((toward[-1] - edge, cycle.index, bit))
        if cycle.op == "R":
            bits_ok += right
            if right < 4:
                wrong_reads.append(cycle.index)
        else:
            hold_errors += 4 - right
    return bits_ok, hold_errors, wrong_reads, access


def edges_by_cycle(ops, times, pins, vdd):
    """The buffered clock's rising edge of every cycle, by cycle index."""
    return dict(zip((cycle.index for cycle in ops.cycles),
                    clock_edges(ops, times, pins["v(clk)"], vdd)))


def held_reads(ops):
    """Reads of the word that Q already holds from the cycle before."""
    return [cycle for before, cycle in zip(ops.cycles, ops.cycles[1:])
            if cycle.op == "R" and before.q != "-" and before.q == cycle.q]


def held_excursion(ops, times, pins, vdd):
    """Largest move of a Q bit away from its held level, from the clock edge of a read
    of the held word to its sampling point, with that read's cycle.

    Returns (None, reason) when the cycles hold no such read."""
    reads = held_reads(ops)
    if not reads:
        return None, "no read of the word that Q holds"
    edges = edges_by_cycle(ops, times, pins, vdd)
    worst = None
    for cycle in reads:
        start, stop = edges[cycle.index], ops.sample_time(cycle)
        first, last = bisect.bisect_left(times, start), bisect.bisect_right(times, stop)
        for bit in range(4):
            values = pins[f"v(q{bit})"]
            window = [value_at(times, values, start), value_at(times, values, stop)]
            window += values[first:last]
            move = vdd - min(window) if cycle.q[3 - bit] == "1" else max(window)
            if worst is None or move > worst[0]:
                worst = (move, cycle.index)
    return worst, None


def read_stages(ops, times, stages, pins_times, pins, access, vdd):
    """CLK to SAE, SAE to SO, SO to QLE and QLE to Q in the slowest read of a 1, whose
    SO rises, as (name, seconds) pairs that add up to its access time.

    Returns (None, reason) when there is no such read or a stage has no edge."""
    edges = edges_by_cycle(ops, pins_times, pins, vdd)
    ones = [entry for entry in access if ops.cycles[entry[1]].q[3 - entry[2]] == "1"]
    if not ones:
        return None, "no read of a 1"
    delay, index, bit = max(ones)
    cycle = ops.cycles[index]
    edge, stop = edges[index], ops.sample_time(cycle)
    sae = crossings(times, stages["v(xdut.sae)"], vdd / 2, edge, stop, rising=True)
    if not sae:
        return None, f"SAE does not rise in read cycle {index}"
    so = crossings(times, stages[f"v(xdut.so{bit})"], vdd / 2, sae[0], stop, rising=True)
    qle = crossings(times, stages["v(xdut.qle)"], vdd / 2, edge, stop, rising=True)
    if not so or not qle:
        return None, f"{'SO' if not so else 'QLE'} does not rise in read cycle {index}"
    q = edge + delay
    return [("stage_clk_sae_ns", sae[0] - edge), ("stage_sae_so_ns", so[0] - sae[0]),
            ("stage_so_qle_ns", qle[0] - so[0]), ("stage_qle_q_ns", q - qle[0])], (index, bit)


def wordline_windows(ops, end):
    bounds = [0.0] + [cycle.edge for cycle in ops.cycles] + [max(end, ops.stop)]
    selected = [None] + [cycle.row if cycle.op != "N" else None for cycle in ops.cycles]
    return bounds, selected


def wordline_glitch(ops, times, lines):
    vectors = [lines[name] for name in VECTORS["wl"]]
    bounds, selected = wordline_windows(ops, times[-1])
    worst = -math.inf
    for row, maxima in zip(selected, window_maxima(times, vectors, bounds)):
        for line, value in enumerate(maxima):
            if line != row and value > worst:
                worst = value
    return worst


def select_errors(ops, times, lines, selects, vdd):
    """Cycles whose wordlines or column selects are not exactly the addressed ones."""
    wordlines = [lines[name] for name in VECTORS["wl"]]
    columns = [selects[name] for name in VECTORS["cs"]]
    bounds, selected = wordline_windows(ops, times[-1])
    maxima = window_maxima(times, wordlines, bounds)[1:]
    errors = 0
    for cycle, row_maxima in zip(ops.cycles, maxima):
        if cycle.op == "N":
            errors += any(value > vdd / 2 for value in row_maxima)
            continue
        wrong = any(value > vdd / 2 for line, value in enumerate(row_maxima) if line != cycle.row)
        wrong |= not row_maxima[cycle.row] > vdd / 2

        # Column selects are levels, so they are judged while the wordline is open.
        start = cycle.edge
        stop = cycle.edge + ops.period
        wordline = wordlines[cycle.row]
        open_times = [time for time, value in zip(times, wordline)
                      if start <= time < stop and value > vdd / 2]
        if not open_times:
            open_times = [time for time in times if start <= time < start + ops.period / 2]
        if not open_times:
            raise ReadbackError(f"no time point in the high phase of cycle {cycle.index}")
        for column, values in enumerate(columns):
            levels = [values[bisect.bisect_left(times, time)] for time in open_times]
            if column == cycle.column:
                wrong |= not min(levels) > vdd / 2
            else:
                wrong |= max(levels) > vdd / 2
        errors += wrong
    return errors


def least_split(ops, times, lines, vdd):
    """Least |DL - DLB| at the SAE rise over the reads of column 15, with its cycle.

    Returns (None, reason) when a read of that column has no SAE rise."""
    sae, dl, dlb = (lines[name] for name in VECTORS["split"])
    least = None
    reads = [cycle for cycle in ops.cycles if cycle.op == "R" and cycle.column == SPLIT_COLUMN]
    if not reads:
        return None, f"no read of column {SPLIT_COLUMN} in the cycles"
    for cycle in reads:
        rising = crossings(times, sae, vdd / 2, cycle.edge, cycle.edge + ops.period, rising=True)
        if not rising:
            return None, f"SAE does not rise in read cycle {cycle.index}"
        split = abs(value_at(times, dl, rising[0]) - value_at(times, dlb, rising[0]))
        if least is None or split < least[0]:
            least = (split, cycle.index)
    return least, None


def measure(name, run_dir, ops_path, vdd):
    """Figures of one bench as (name, value) pairs, and notes for the log."""
    if name not in FILES:
        raise ReadbackError(f"unknown bench {name}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ReadbackError(f"bad supply {vdd}")
    ops = read_ops(ops_path)
    run_dir = pathlib.Path(run_dir)
    waves = {}
    for kind in FILES[name]:
        times, vectors = read_vectors(run_dir / f"{kind}.txt", VECTORS[kind])
        last_sample = ops.sample_time(ops.cycles[-1])
        if times[0] > ops.cycles[0].edge or times[-1] < last_sample:
            raise ReadbackError(f"{kind}.txt spans {times[0] / NS:g} to {times[-1] / NS:g} ns, "
                                f"the cycles need up to {last_sample / NS:g} ns")
        waves[kind] = (times, vectors)

    times, pins = waves["pins"]
    bits_ok, hold_errors, wrong_reads, access = check_reads(ops, times, pins, vdd)
    reads = sum(cycle.op == "R" for cycle in ops.cycles)
    notes = [f"{bits_ok} of {4 * reads} read bits right"]
    if wrong_reads:
        notes.append("wrong reads in cycles " + " ".join(map(str, wrong_reads)))
    slowest = max(access) if access else None
    if slowest is not None:
        notes.append(f"slowest Q{slowest[2]} in cycle {slowest[1]}: {slowest[0] / NS:.4f} ns")
    access_valid = slowest is not None and not wrong_reads
    if not access_valid:
        notes.append("no access time: " + ("a read is wrong" if wrong_reads else "no Q moved in a read"))

    figures = []
    if name == "checker":
        figures.append(("bits_ok", bits_ok))
        if access_valid:
            figures.append(("t_access_max_ns", slowest[0] / NS))
        split_times, lines = waves["split"]
        least, reason = least_split(ops, split_times, lines, vdd)
        if least is None:
            notes.append("no split_mv: " + reason)
        else:
            notes.append(f"least split at SAE in read cycle {least[1]}")
            figures.append(("split_mv", least[0] * 1e3))
    elif name == "access":
        if access_valid:
            figures.append(("t_access_ns", slowest[0] / NS))
            stage_times, stages = waves["stages"]
            found, where = read_stages(ops, stage_times, stages, times, pins, access, vdd)
            if found is None:
                notes.append("no stage times: " + where)
            else:
                notes.append(f"stages of Q{where[1]} in read cycle {where[0]}")
                figures += [(stage, value / NS) for stage, value in found]
    else:
        figures.append(("bits_ok", bits_ok))
        wl_times, lines = waves["wl"]
        if name == "sequence":
            figures.append(("hold_errors", hold_errors))
            held, reason = held_excursion(ops, times, pins, vdd)
            if held is None:
                notes.append("no held_excursion_mv: " + reason)
            else:
                notes.append(f"largest Q move in a read of the held word in cycle {held[1]}")
                figures.append(("held_excursion_mv", held[0] * 1e3))
        else:
            cs_times, selects = waves["cs"]
            if cs_times != wl_times:
                raise ReadbackError("wl.txt and cs.txt have different time points")
            figures.append(("select_errors", select_errors(ops, wl_times, lines, selects, vdd)))
        figures.append(("wordline_glitch_mv", wordline_glitch(ops, wl_times, lines) * 1e3))
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("name", choices=sorted(FILES))
    parser.add_argument("--ops", help="cycle table, default benches/stim/NAME.ops")
    args = parser.parse_args(argv)
    try:
        run_dir = os.environ.get("SIGNOFF_DIR")
        supply = os.environ.get("SIGNOFF_VDD")
        if not run_dir:
            raise ReadbackError("SIGNOFF_DIR is not set")
        if not supply:
            raise ReadbackError("SIGNOFF_VDD is not set")
        try:
            vdd = float(supply)
        except ValueError:
            raise ReadbackError(f"SIGNOFF_VDD is not a number: {supply}") from None
        ops_path = args.ops or ROOT / "benches" / "stim" / f"{args.name}.ops"
        figures, notes = measure(args.name, run_dir, ops_path, vdd)
    except ReadbackError as error:
        print(f"readback {args.name}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"readback {args.name}: {note}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
