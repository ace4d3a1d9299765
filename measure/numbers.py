"""Numbers read from ngspice output and stimulus files, shared by the measurements."""

import math


def parse_float(word, path, number, error):
    """The finite value of word, read at line number of path; error (an exception
    class) is raised, naming the place, for anything else."""
    try:
        value = float(word)
    except ValueError:
        raise error(f"{path}:{number}: not a number: {word!r}") from None
    if not math.isfinite(value):
        raise error(f"{path}:{number}: not finite: {word!r}")
    return value
