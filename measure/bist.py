import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = {
    "bench": ["tests/bist/lou_bist_tb.sv", "rtl/lou_bist.sv", "model/louram.sv"],
    "reset": ["tests/bist/lou_bist_reset_tb.sv", "rtl/lou_bist.sv"],
}
PATTERNS = ["march", "zero", "one", "checker", "inverse"]
PARAMETERS = ["T_ACCESS_NS", "T_SETUP_NS", "T_HOLD_NS", "I_STANDBY_UA", "V_RETENTION"]
CASE_FIELDS = PATTERNS + ["total", "fail_element"]
OUTPUTS = ["idle", "started"]
PHASES = ["power_up", "reset", "released"]

NUMBER = r"-?\d+(?:\.\d+)?"
MODEL_LINE = re.compile(rf"^model (\w+) ({NUMBER}) (ns|uA|V)$")
SUPPLY_LINE = re.compile(rf"^bench VDD ({NUMBER}) V period ({NUMBER}) ns$")
CASE_LINE = re.compile(
    rf"^case (\w+) wire ({NUMBER}) ns expect (pass|fail) got (pass|fail|unfinished|unknown) "
    r"(right|wrong) cycles (.*)$")
CHECK_LINE = re.compile(r"^check (\w+) (\w+) outputs ([01xz]+) unknown (\d+) of (\d+)$")
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+)$")


class BistError(Exception):
    pass


def figure_lines(lines, source):
    """The 'name = integer' lines of a log, each name at most once."""
    figures = {}
    for number, line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1)
        if name in figures:
            raise BistError(f"{source}:{number}: {name} printed twice")
        figures[name] = int(match.group(2))
    return figures


def numbered(text):
    return [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
            if line.strip()]


def parse_cycles(words, source, number):
    if len(words) != 2 * len(CASE_FIELDS):
        raise BistError(f"{source}:{number}: expected {' '.join(CASE_FIELDS)} with a count each")
    counts = {}
    for label, value in zip(words[::2], words[1::2]):
        if label not in CASE_FIELDS or label in counts:
            raise BistError(f"{source}:{number}: unexpected or repeated field {label!r}")
        if not re.fullmatch(r"-?\d+", value):
            raise BistError(f"{source}:{number}: {label} is not a count: {value!r}")
        counts[label] = int(value)
    return counts


def parse_bench(text, source="bench log"):
    """Model parameters, cases and the failure count of the self-checking bench."""
    parameters, cases = {}, []
    supply = None
    lines = numbered(text)

    for number, line in lines:
        if FIGURE_LINE.match(line):
            continue
        model = MODEL_LINE.match(line)
        bench = SUPPLY_LINE.match(line)
        case = CASE_LINE.match(line)
        if model:
            if model.group(1) not in PARAMETERS or model.group(1) in parameters:
                raise BistError(f"{source}:{number}: unexpected or repeated parameter {model.group(1)}")
            parameters[model.group(1)] = line
        elif bench:
            supply = line
        elif case:
            name, delay, expected, outcome, verdict, rest = case.groups()
            if (verdict == "right") != (expected == outcome):
                raise BistError(f"{source}:{number}: verdict {verdict} for expect {expected} got {outcome}")
            if name == "clean" and expected != "pass":
                raise BistError(f"{source}:{number}: the clean case must expect a pass")
            cases.append({"name": name, "delay_ns": float(delay), "expected": expected,
                          "outcome": outcome, "right": verdict == "right", "line": line,
                          **parse_cycles(rest.split(), source, number)})
        else:
            raise BistError(f"{source}:{number}: unparsed line {line!r}")

    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BistError(f"{source}: model parameters not printed: {' '.join(missing)}")
    if supply is None:
        raise BistError(f"{source}: no bench supply line")

    figures = figure_lines(lines, source)
    if sorted(figures) != ["cases", "failures"]:
        raise BistError(f"{source}: expected exactly 'cases' and 'failures', got {sorted(figures)}")
    if figures["cases"] != len(cases):
        raise BistError(f"{source}: cases = {figures['cases']} but {len(cases)} case lines")
    wrong = sum(not case["right"] for case in cases)
    if figures["failures"] != wrong:
        raise BistError(f"{source}: failures = {figures['failures']} but {wrong} wrong verdicts")
    if not any(case["name"] == "clean" for case in cases):
        raise BistError(f"{source}: no clean case")
    if not any(case["expected"] == "fail" for case in cases):
        raise BistError(f"{source}: no fault case")

    clean = next(case for case in cases if case["name"] == "clean")
    cycles = {f"{pattern}_cycles": clean[pattern] for pattern in PATTERNS}
    cycles["total_cycles"] = clean["total"]
    return {
        "failures": wrong,
        "cycles": cycles,
        "notes": [parameters[name] for name in PARAMETERS] + [supply]
                 + [case["line"] for case in cases],
    }


def parse_reset(text, source="reset log"):
    """Unknown output bits after reset, from both self-tests."""
    checks = {}
    lines = numbered(text)

    for number, line in lines:
        if FIGURE_LINE.match(line):
            continue
        check = CHECK_LINE.match(line)
        if not check:
            raise BistError(f"{source}:{number}: unparsed line {line!r}")
        instance, phase, bits, unknown, width = check.groups()
        unknown, width = int(unknown), int(width)
        if instance not in OUTPUTS or phase not in PHASES or (instance, phase) in checks:
            raise BistError(f"{source}:{number}: unexpected or repeated check {instance} {phase}")
        if len(bits) != width:
            raise BistError(f"{source}:{number}: {len(bits)} bits shown, {width} stated")
        if sum(bit in "xz" for bit in bits) != unknown:
            raise BistError(f"{source}:{number}: unknown count {unknown} does not match {bits}")
        checks[instance, phase] = (unknown, width, line)

    missing = [f"{instance} {phase}" for instance in OUTPUTS for phase in PHASES
               if (instance, phase) not in checks]
    if missing:
        raise BistError(f"{source}: checks missing: {', '.join(missing)}")
    for instance in OUTPUTS:
        unknown, width, _ = checks[instance, "power_up"]
        if unknown != width:
            raise BistError(f"{source}: {instance} did not power up unknown, so reset is not tested")

    figures = figure_lines(lines, source)
    if sorted(figures) != ["unknown_outputs"]:
        raise BistError(f"{source}: expected exactly 'unknown_outputs', got {sorted(figures)}")
    counted = sum(checks[instance, phase][0] for instance in OUTPUTS for phase in PHASES
                  if phase != "power_up")
    if figures["unknown_outputs"] != counted:
        raise BistError(f"{source}: unknown_outputs = {figures['unknown_outputs']} "
                        f"but the checks add up to {counted}")
    return {
        "unknown_outputs": counted,
        "notes": [checks[instance, phase][2] for instance in OUTPUTS for phase in PHASES],
    }


PARSERS = {"bench": parse_bench, "reset": parse_reset}


def simulate(mode, folder, root=None):
    """Compile and run one bench in folder; its log is kept there."""
    root = ROOT if root is None else root
    sources = [root / source for source in SOURCES[mode]]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BistError(f"{mode}: missing {' '.join(missing)}")

    program = folder / f"bist_{mode}.vvp"
    log = folder / f"bist_{mode}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BistError(f"{mode}: iverilog failed ({compiled.returncode}), see {log}")

    # A message on stderr (a runtime error or warning) voids the run.
    ran = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr + ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BistError(f"{mode}: vvp exited with {ran.returncode}, see {log}")
    if ran.stderr.strip():
        raise BistError(f"{mode}: vvp wrote to stderr, see {log}")
    return PARSERS[mode](ran.stdout, str(log))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.bist")
    parser.add_argument("modes", nargs="+", choices=sorted(SOURCES))
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(folder) if folder else pathlib.Path(tempfile.mkdtemp(prefix="bist_"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    status = 0
    for mode in dict.fromkeys(arguments.modes):
        try:
            result = simulate(mode, folder)
        except BistError as error:
            print(error, file=sys.stderr)
            status = 1
            continue
        for note in result["notes"]:
            print(note)
        if mode == "bench":
            print(f"failures = {result['failures']}")
            for name, count in result["cycles"].items():
                print(f"{name} = {count}")
        else:
            print(f"unknown_outputs = {result['unknown_outputs']}")
    return status


if __name__ == "__main__":
    sys.exit(main())
