"""Input waveforms and expected read data for the full-macro benches.

Run as ``python3 -m measure.stimulus`` from the project root. For every
sequence it writes benches/stim/NAME.inc (PWL sources on in_clk, in_cen,
in_wen, in_a0..in_a5 and in_d0..in_d3) and benches/stim/NAME.ops (one line a
cycle with the expected Q from a plain memory model). Times in both files are
50 % points at the sources. Words are written as D3 D2 D1 D0 (Q3 .. Q0), left
to right.
"""

import argparse
import pathlib
from dataclasses import dataclass

PERIOD_NS = 10.0
FIRST_EDGE_NS = 10.0
HOLD_NS = 0.2
EDGE_NS = 0.1
STANDBY_STOP_NS = 100.0
POWER_SETTLE_CYCLES = 2

WORDS = 64
ROWS = 16
COLUMNS = 4

INPUTS = ["clk", "cen", "wen"] + [f"a{i}" for i in range(6)] + [f"d{i}" for i in range(4)]


@dataclass(frozen=True)
class Cycle:
    op: str             # W, R or N (CEN high)
    address: int
    data: int = 0       # D pins; written only in W
    wen: int = None     # WEN pin in an idle cycle, default high

    def pins(self):
        values = {"cen": 1 if self.op == "N" else 0}
        if self.op == "W":
            values["wen"] = 0
        elif self.op == "R":
            values["wen"] = 1
        else:
            values["wen"] = 1 if self.wen is None else self.wen
        for bit in range(6):
            values[f"a{bit}"] = (self.address >> bit) & 1
        for bit in range(4):
            values[f"d{bit}"] = (self.data >> bit) & 1
        return values


def address(row, column):
    return 4 * row + column


def word(text):
    return int(text, 2)


def text(value):
    return "-" if value is None else format(value, "04b")


def edge_ns(index, period=PERIOD_NS):
    return FIRST_EDGE_NS + period * index


def stop_ns(cycles, period=PERIOD_NS):
    return edge_ns(len(cycles), period) if cycles else STANDBY_STOP_NS


def expected_q(cycles):
    memory = {}
    q = None
    result = []
    for cycle in cycles:
        if cycle.op == "W":
            memory[cycle.address] = cycle.data
        elif cycle.op == "R":
            q = memory.get(cycle.address)
            if q is None:
                raise ValueError(f"read of address {cycle.address} before any write")
        result.append(q)
    return result


# SEQUENCES

def checker():
    # Rows are walked in a serpentine, so that the parity of r + a flips on every
    # step: each write follows one of opposite data and each read toggles every Q.
    order = []
    for row in range(ROWS):
        columns = range(COLUMNS) if row % 2 == 0 else reversed(range(COLUMNS))
        order += [(row, column) for column in columns]
    cycles = []
    for op in "WR":
        for row, column in order:
            data = 0b1111 if (row + column) % 2 else 0b0000
            cycles.append(Cycle(op, address(row, column), data if op == "W" else 0))
    return cycles


def access():
    # Column 15 is column 3 of bit group 3. Rows 0 and 15 hold opposite words and
    # sit at both ends of the bitline.
    near = address(0, 3)
    far = address(15, 3)
    return [
        Cycle("W", near, 0b1111),
        Cycle("W", far, 0b0000),
        Cycle("R", near),
        Cycle("R", far),
        Cycle("R", near),
        Cycle("R", far),
    ]


def sequence():
    # Every checking read follows a write (or read) that would corrupt it: the
    # word read holds the complement of the data just driven, and Q before the
    # read holds the complement of the word, so a missed read or a leaked write
    # shows on all four bits.
    a = address(5, 0)
    b = address(5, 1)
    c = address(5, 2)
    e = address(6, 1)
    g = address(6, 2)
    k = address(6, 0)
    low = word("0110")
    high = word("1001")
    far, far_other, far_low = address(9, 3), address(12, 3), address(3, 3)
    near, near_other, near_low = address(9, 0), address(12, 0), address(3, 0)
    ones, zeros = word("1111"), word("0000")
    return [
        Cycle("W", a, low),
        Cycle("W", b, low),
        Cycle("W", c, low),
        Cycle("W", e, low),
        Cycle("W", k, low),
        Cycle("R", b),

        # same word, D inverted
        Cycle("W", b, high),
        Cycle("R", b),

        # other column of the same row
        Cycle("W", c, high),
        Cycle("R", a),

        # adjacent rows, same column, both directions
        Cycle("W", g, low),
        Cycle("R", c),
        Cycle("W", a, high),
        Cycle("R", k),

        # read after read across rows
        Cycle("R", a),
        Cycle("R", g),
        Cycle("R", b),
        Cycle("R", k),

        # write, idle, read; the idle cycle carries a write of other data to the
        # same word, which CEN high must block
        Cycle("W", e, high),
        Cycle("N", e, low, wen=0),
        Cycle("R", e),

        # Reads of the word that Q holds: SO idles low, so an output latch that opens
        # before SO has resolved pulls a held 1 low. Column 15 (A1:A0 = 3) is the
        # slowest amplifier input, column 0 the nearest.
        Cycle("W", far, ones),
        Cycle("W", far_other, ones),
        Cycle("W", near_other, ones),
        Cycle("W", near, zeros),
        Cycle("W", near_low, zeros),
        Cycle("W", far_low, zeros),
        Cycle("R", far),
        Cycle("R", far),
        Cycle("R", far_other),
        Cycle("R", near_other),
        Cycle("R", near),
        Cycle("R", near_low),
        Cycle("R", far_low),
        Cycle("R", far_low),
    ]


def decode():
    # The checkerboard depends on A2 xor A0 alone, so it reads back through a
    # decoder that merges rows r and r + 8. Here the word at row r, column r mod 4
    # holds r: sixteen distinct words (the one-hot ones among them), so every D
    # bit pair differs somewhere and every row pair under A4 or A5 holds
    # different data. The partners under A0, A1, A2 and A3 lie on columns
    # (r mod 4) xor 1 and xor 2; they are written afterwards with the complement,
    # so a merged pair leaves the earlier word overwritten when it is read.
    # Address bit swaps map the array onto itself and pass any write and read,
    # which is why the bench also probes the wordlines and column selects.
    # 16 + 32 writes and 16 reads.
    cycles = []
    for row in range(ROWS):
        cycles.append(Cycle("W", address(row, row % 4), row))
    for row in range(ROWS):
        for flip in (1, 2):
            cycles.append(Cycle("W", address(row, (row % 4) ^ flip), row ^ 0b1111))
    for row in range(ROWS):
        cycles.append(Cycle("R", address(row, row % 4)))
    return cycles


def power():
    # Write and read back one word a pair of cycles, with data flipping each
    # pair so that cells, data lines and every Q switch.
    cycles = []
    for pair in range(6):
        target = address((5 * pair) % ROWS, pair % COLUMNS)
        data = word("0101") if pair % 2 == 0 else word("1010")
        cycles += [Cycle("W", target, data), Cycle("R", target)]
    return cycles


def standby():
    return []


SEQUENCES = {
    "checker": checker,
    "access": access,
    "sequence": sequence,
    "decode": decode,
    "power": power,
    "standby": standby,
}


# WAVEFORMS

def clock_points(cycles, vdd="{vdd}", period=PERIOD_NS):
    half = EDGE_NS / 2
    points = [(0.0, "0")]
    for index in range(len(cycles)):
        rise = edge_ns(index, period)
        fall = rise + period / 2
        points += [(rise - half, "0"), (rise + half, vdd), (fall - half, vdd), (fall + half, "0")]
    return points


def input_points(cycles, name, vdd="{vdd}", period=PERIOD_NS, hold=HOLD_NS):
    # The standby bench has no cycle: CLK low, CEN and WEN high, the rest low.
    levels = {"0": "0", "1": vdd}
    half = EDGE_NS / 2
    if not cycles:
        idle = {"cen": 1, "wen": 1}
        return [(0.0, levels[str(idle.get(name, 0))])]
    value = cycles[0].pins()[name]
    points = [(0.0, levels[str(value)])]
    for index in range(1, len(cycles)):
        new = cycles[index].pins()[name]
        if new != value:
            middle = edge_ns(index - 1, period) + hold
            points += [(middle - half, levels[str(value)]), (middle + half, levels[str(new)])]
            value = new
    return points


def number(ns):
    return f"{round(ns, 4):g}n" if ns else "0"


def pwl(name, points):
    pairs = [f"{number(time)} {level}" for time, level in points]
    lines = [f"VIN_{name.upper()} in_{name} 0 PWL("]
    for start in range(0, len(pairs), 6):
        chunk = " ".join(pairs[start:start + 6])
        lines.append(("+ " if start else "") + chunk)
    lines[0] += lines.pop(1)
    return "\n".join(lines) + ")\n"


def render_inc(name, cycles, period=PERIOD_NS, hold=HOLD_NS, pin_hold=None):
    """pin_hold gives some pins a change time of their own after the previous edge, ns."""
    pin_hold = pin_hold or {}
    unknown = set(pin_hold) - set(INPUTS[1:])
    if unknown:
        raise ValueError(f"no input pin {sorted(unknown)}")
    out = [f"* generated by measure/stimulus.py (sequence {name}); do not edit\n"]
    out.append(pwl("clk", clock_points(cycles, period=period)))
    for pin in INPUTS[1:]:
        out.append(pwl(pin, input_points(cycles, pin, period=period, hold=pin_hold.get(pin, hold))))
    return "".join(out)


def render_ops(name, cycles, period=PERIOD_NS):
    out = [
        f"# generated by measure/stimulus.py (sequence {name}); do not edit\n",
        f"# period_ns {period:g} stop_ns {stop_ns(cycles, period):g}\n",
        "# cycle edge_ns op address data q\n",
    ]
    for index, (cycle, q) in enumerate(zip(cycles, expected_q(cycles))):
        data = text(cycle.data) if cycle.op == "W" else "-"
        out.append(f"{index} {edge_ns(index, period):g} {cycle.op} {cycle.address} {data} {text(q)}\n")
    return "".join(out)


def render_window(name, start, stop):
    return (f"# generated by measure/stimulus.py (sequence {name}); do not edit\n"
            f"window_start_ns = {start:g}\nwindow_stop_ns = {stop:g}\n")


def write_all(folder, period=PERIOD_NS, hold=HOLD_NS):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in SEQUENCES.items():
        cycles = build()
        (folder / f"{name}.inc").write_text(render_inc(name, cycles, period, hold))
        (folder / f"{name}.ops").write_text(render_ops(name, cycles, period))
    cycles = power()
    (folder / "power.window").write_text(
        render_window("power", edge_ns(POWER_SETTLE_CYCLES, period), stop_ns(cycles, period)))
    (folder / "standby.window").write_text(
        render_window("standby", STANDBY_STOP_NS / 2, STANDBY_STOP_NS))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="benches/stim")
    parser.add_argument("--period", type=float, default=PERIOD_NS, help="clock period, ns")
    parser.add_argument("--hold", type=float, default=HOLD_NS,
                        help="input change after the previous rising edge, ns")
    args = parser.parse_args()
    if not 0 < args.period:
        parser.error("--period must be positive")
    if not args.hold < args.period:
        parser.error("--hold must be less than --period")
    write_all(args.out, args.period, args.hold)


if __name__ == "__main__":
    main()
