# ----------------------------------------------------------------------------
# results.py : read key = value files written by benches
# ----------------------------------------------------------------------------

import math
import re

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$")


class ResultError(Exception):
    """A bench result that is missing, garbled or out of range."""


def read_results(path):
    """Return {name: [floats]} from lines of the form 'name = v1 v2 ...'."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ResultError(f"cannot read {path}: {error}") from error

    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _LINE.match(line)
        if not match:
            raise ResultError(f"{path}:{number}: unparsed line {line!r}")
        name, text = match.groups()
        try:
            numbers = [float(word) for word in text.split()]
        except ValueError as error:
            raise ResultError(f"{path}:{number}: not a number in {line!r}") from error
        if not all(math.isfinite(x) for x in numbers):
            raise ResultError(f"{path}:{number}: non-finite value in {line!r}")
        if name in values:
            raise ResultError(f"{path}:{number}: {name} given twice")
        values[name] = numbers
    return values


def scalar(values, name):
    """One number by name, or an error naming what is missing."""
    if name not in values:
        raise ResultError(f"missing result {name}")
    if len(values[name]) != 1:
        raise ResultError(f"{name} should hold one number, not {len(values[name])}")
    return values[name][0]
