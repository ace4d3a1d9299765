import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from measure import numbers

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DEFAULT_FOLDER = ROOT / "build" / "flow"
PLACE = pathlib.Path("ihp-sg13g2") / "lou_bist" / "base"
FOLDERS = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")
CHECKS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

# The corner report rounds to 0.1 ps, so a larger gap means that it and the
# flow's metrics come from different runs.
AGREEMENT_NS = 1e-3

# Slack of a corner with nothing timed comes back as about 1e30.
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def parse_float(word, path, number):
    return numbers.parse_float(word, path, number, FlowError)


def lines_of(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace").splitlines()


# ROUTING
DRC_DETAIL = re.compile(r"\s+(srcs:|bbox = )")


def read_drc(path):
    """Violations left in the detailed router's DRC report; an empty report is clean."""
    count = 0
    for number, line in enumerate(lines_of(path), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif DRC_DETAIL.match(line) and count:
            continue
        else:
            raise FlowError(f"{path}:{number}: unparsed line {line.strip()!r}")
    return count


ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?$")


def last_count(path, pattern, what):
    found = None
    for number, line in enumerate(lines_of(path), 1):
        match = pattern.search(line.strip())
        if match:
            value = parse_float(match.group(1), path, number)
            if value < 0 or value != int(value):
                raise FlowError(f"{path}:{number}: {what} count {match.group(1)!r} is not a whole number")
            found = int(value)
    if found is None:
        raise FlowError(f"{path}: no {what} count")
    return found


def read_violations(logs, reports):
    """Routing DRC violations plus nets that break the antenna rule at the end of
    detailed routing. The report's count must match the router's last iteration."""
    drc = read_drc(reports / "5_route_drc.rpt")
    route_log = logs / "5_2_route.log"
    router = last_count(route_log, ROUTER_COUNT, "DRC")
    if router != drc:
        raise FlowError(f"{route_log}: router ends with {router} violations, its report lists {drc}")
    antenna = last_count(route_log, ANTENNA_COUNT, "antenna net")
    return drc + antenna


# TIMING
def read_corner_slack(path):
    """{corner: {check: slack in ns}} from the report written after the flow's last timing."""
    slack = {}
    for number, line in enumerate(lines_of(path), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: unparsed line {line.strip()!r}")
        corner, check = words[0], words[1]
        if check in slack.get(corner, {}):
            raise FlowError(f"{path}:{number}: {corner} {check} given twice")
        value = parse_float(words[2], path, number)
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{path}:{number}: {corner} {check} slack {words[2]} ns, nothing is timed")
        slack.setdefault(corner, {})[check] = value
    return slack


def read_metric(path, key):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def worst_slack(slack, check, path):
    """The lower slack of the slow and fast corners."""
    missing = [corner for corner in CORNERS if check not in slack.get(corner, {})]
    if missing:
        raise FlowError(f"{path}: no {check} slack at {', '.join(missing)}")
    return min(slack[corner][check] for corner in CORNERS)


def read_slack(logs, reports, check):
    report = reports / "6_corner_slack.rpt"
    worst = worst_slack(read_corner_slack(report), check, report)
    metrics = logs / "6_report.json"
    flow = read_metric(metrics, CHECKS[check])
    if abs(flow - worst) > AGREEMENT_NS:
        raise FlowError(f"{check} slack {worst:.4f} ns in {report}, {flow:.4f} ns in {metrics}")
    return worst


# FIGURES
def measure(work):
    """Each figure that its reports give, and the errors of those they don't."""
    logs = work / "logs" / PLACE
    reports = work / "reports" / PLACE
    readers = {
        "violations": lambda: read_violations(logs, reports),
        "setup_slack_ns": lambda: read_slack(logs, reports, "setup"),
        "hold_slack_ns": lambda: read_slack(logs, reports, "hold"),
    }
    figures, errors = {}, []
    for name, reader in readers.items():
        try:
            figures[name] = reader()
        except FlowError as error:
            errors.append(f"{name}: {error}")
    return figures, errors


def run_flow(work, cores):
    """The stock flow from synthesis to the final report, logged in make.log."""
    # Make skips targets that a previous run left, so the flow's folders start empty.
    for folder in FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set: it names OpenROAD-flow-scripts' flow folder")
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    command = ["make", "-C", str(work), "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    # A make target that calls this must not hand its flags and variables to the flow.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["FLOW_HOME"] = str(flow_home)
    start = time.monotonic()
    with open(work / "make.log", "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise FlowError(f"make: {error}") from None
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise FlowError(f"make stopped with exit status {result.returncode} after {seconds:.0f} s, see {work / 'make.log'}")
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Runs the self-test through the kit's OpenROAD flow and prints its violations and slack.")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=3, help="NUM_CORES for the flow (default 3)")
    parser.add_argument("--read-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER
    work = pathlib.Path(folder).resolve()
    if not args.read_only:
        try:
            seconds = run_flow(work, args.cores)
        except FlowError as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1
        print(f"flow: make took {seconds:.0f} s on {args.cores} cores", file=sys.stderr)

    figures, errors = measure(work)
    for name, value in figures.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.4f}")
    for error in errors:
        print(f"flow: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
