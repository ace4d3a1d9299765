"""Per-bench ngspice analysis time, read from the run logs that signoff keeps.

A deck's run.log has ngspice's "Total analysis time" line (the last one counts); a
command bench's command.log repeats one such line for each deck it runs, and the
run's time is their sum.
"""

import argparse
import pathlib
import re
import sys

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


class MissingLogs(Exception):
    pass


def run_time(log):
    """Analysis time of one run from its log, or None if the log has none."""
    found = [float(value) for value in TIME.findall(log.read_text(errors="replace"))]
    if not found:
        return None
    return sum(found) if log.name == "command.log" else found[-1]


def bench_times(build):
    """Map bench name to the analysis times of its runs, one a run.log or command.log."""
    times = {}
    build = pathlib.Path(build)
    logs = sorted(build.glob("*/spec/*/*/run.log")) + sorted(build.glob("*/spec/*/*/command.log"))
    if not logs:
        raise MissingLogs(f"no run.log or command.log under {build}/*/spec/BENCH/RUN")
    for log in logs:
        bench = log.parent.parent.name
        times.setdefault(bench, []).append(run_time(log))
    return times


def table(times):
    lines = ["bench        runs  timed  total_s   longest_s"]
    for bench, values in sorted(times.items()):
        timed = [value for value in values if value is not None]
        total = sum(timed)
        longest = max(timed) if timed else float("nan")
        lines.append(f"{bench:12s} {len(values):4d}  {len(timed):5d}  {total:8.1f}  {longest:9.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="signoff's build folder, such as build/signoff")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.build)
    except MissingLogs as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    print("ngspice analysis time, single thread, per bench:")
    print(table(times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
