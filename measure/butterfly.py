import bisect
import math
import os
import sys


OPEN_LOBE = 1e-3  # volts, far above the microvolt lobes left at the bifurcation


class CurveError(Exception):
    pass


# READING

def read_blocks(path):
    """Blocks of an ngspice wrdata file written with wr_vecnames, wr_singlescale and appendwrite."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    blocks = []
    names = None
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if not _is_number(fields[0]):
                names = fields
                blocks.append((names, []))
                continue
            if names is None:
                raise CurveError(f"{path}:{number}: data before a header")
            if len(fields) != len(names):
                raise CurveError(f"{path}:{number}: {len(fields)} columns under {len(names)} names")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise CurveError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in values):
                raise CurveError(f"{path}:{number}: value not finite")
            blocks[-1][1].append(values)
    if not blocks:
        raise CurveError(f"{path}: no data")
    return [_columns(path, names, rows) for names, rows in blocks]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _columns(path, names, rows):
    if len(rows) < 3:
        raise CurveError(f"{path}: block of {len(rows)} points")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def half_cell(block, forced, path):
    """Points (v(q), v(qb)) of one sweep, checked to run over the whole supply."""
    for name in ("v(xc.q)", "v(xc.qb)", "v(vdd)"):
        if name not in block:
            raise CurveError(f"{path}: no column {name}")
    supply = block["v(vdd)"]
    if max(supply) - min(supply) > 1e-6 or supply[0] <= 0:
        raise CurveError(f"{path}: supply not constant and positive")
    node = block[forced]
    if any(b <= a for a, b in zip(node, node[1:])):
        raise CurveError(f"{path}: {forced} not rising through the sweep")
    if node[0] > 0 or node[-1] < supply[0]:
        raise CurveError(f"{path}: {forced} does not span 0 to {supply[0]:g} V")
    return supply[0], block["v(xc.q)"], block["v(xc.qb)"]


# SQUARES

def lobes(q_forced, qb_forced):
    """Sides of the largest squares in the two lobes of a butterfly, in volts.

    Each curve is a pair of arrays (v(q), v(qb)). Along the diagonal direction
    (1, 1) two points with equal q - qb bound an axis-aligned square whose side is
    half their difference in q + qb, so the side of the largest square in a lobe
    is half the largest gap between the curves in those rotated coordinates.
    The lobes lie between the outer crossings (the stable states), and the lobe
    of the state with Q low comes first. A butterfly with fewer than three
    crossings has lost a state and returns (0, 0).
    """
    curves = []
    for q, qb in (q_forced, qb_forced):
        if len(q) != len(qb) or len(q) < 3:
            raise CurveError("transfer curve too short")
        points = sorted((x - y, x + y) for x, y in zip(q, qb))
        across = [point[0] for point in points]
        if any(b <= a for a, b in zip(across, across[1:])):
            raise CurveError("transfer curve folds back on the diagonal")
        curves.append((across, [point[1] for point in points]))

    low = max(curves[0][0][0], curves[1][0][0])
    high = min(curves[0][0][-1], curves[1][0][-1])
    if high <= low:
        raise CurveError("curves do not overlap")
    grid = sorted({c for across, _ in curves for c in across if low <= c <= high})
    gap = [(_interpolate(curves[0], c) - _interpolate(curves[1], c)) / 2 for c in grid]

    signed = [i for i, value in enumerate(gap) if value != 0]
    crossings = [(i, j) for i, j in zip(signed, signed[1:]) if (gap[i] > 0) != (gap[j] > 0)]
    if len(crossings) < 3:
        return 0.0, 0.0
    inner = gap[crossings[0][1]:crossings[-1][0] + 1]
    return max(max(inner), 0.0), max(-min(inner), 0.0)


def _interpolate(curve, c):
    across, along = curve
    i = min(max(bisect.bisect_left(across, c), 1), len(across) - 1)
    fraction = (c - across[i - 1]) / (across[i] - across[i - 1])
    return along[i - 1] + fraction * (along[i] - along[i - 1])


# FIGURES

def read_snm(folder):
    _, *q_forced = half_cell(_one_block(os.path.join(folder, "snm_q.dat")), "v(xc.q)", "snm_q.dat")
    _, *qb_forced = half_cell(_one_block(os.path.join(folder, "snm_qb.dat")), "v(xc.qb)", "snm_qb.dat")
    return min(lobes(q_forced, qb_forced))


def _one_block(path):
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise CurveError(f"{path}: {len(blocks)} sweeps, expected one")
    return blocks[0]


def retention(folder):
    """Lowest supply at which the hold butterfly keeps both lobes open, in volts.

    A lobe counts as open when its largest square is at least OPEN_LOBE. The
    supply is interpolated between the highest grid point with a lobe below
    that and the next one up.
    """
    grid_path = os.path.join(folder, "retention_grid.txt")
    if not os.path.isfile(grid_path):
        raise CurveError(f"{grid_path}: missing")
    try:
        grid = [float(field) for field in open(grid_path).read().split()]
    except ValueError:
        raise CurveError(f"{grid_path}: not a list of supplies")
    if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
        raise CurveError(f"{grid_path}: supplies not rising")

    q_blocks = read_blocks(os.path.join(folder, "retention_q.dat"))
    qb_blocks = read_blocks(os.path.join(folder, "retention_qb.dat"))
    if not len(q_blocks) == len(qb_blocks) == len(grid):
        raise CurveError(f"{len(grid)} supplies but {len(q_blocks)} and {len(qb_blocks)} sweeps")

    margins = []
    for supply, q_block, qb_block in zip(grid, q_blocks, qb_blocks):
        supply_q, *q_forced = half_cell(q_block, "v(xc.q)", "retention_q.dat")
        supply_qb, *qb_forced = half_cell(qb_block, "v(xc.qb)", "retention_qb.dat")
        if abs(supply_q - supply) > 1e-6 or abs(supply_qb - supply) > 1e-6:
            raise CurveError(f"sweep at {supply_q:g} and {supply_qb:g} V in place of {supply:g} V")
        margins.append(min(lobes(q_forced, qb_forced)))
    return retention_voltage(grid, margins)


def retention_voltage(grid, margins):
    closed = [i for i, margin in enumerate(margins) if margin < OPEN_LOBE]
    if not closed:
        raise CurveError(f"both lobes open at the lowest supply, {grid[0]:g} V")
    below = closed[-1]
    if below == len(grid) - 1:
        raise CurveError(f"a lobe is closed at the highest supply, {grid[-1]:g} V")
    fraction = (OPEN_LOBE - margins[below]) / (margins[below + 1] - margins[below])
    return grid[below] + fraction * (grid[below + 1] - grid[below])


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("butterfly: SIGNOFF_DIR not set", file=sys.stderr)
        return 2
    try:
        if arguments == ["snm"]:
            print(f"rsnm_mv = {1e3 * read_snm(folder):.2f}")
        elif arguments == ["retention"]:
            print(f"drv_mv = {1e3 * retention(folder):.2f}")
        else:
            print("usage: python3 -m measure.butterfly snm|retention", file=sys.stderr)
            return 2
    except CurveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
