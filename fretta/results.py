# ----------------------------------------------------------------------------
# results.py : read key = value files written by benches
# ----------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np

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


def finite_number(text, where, error=ResultError):
    """A finite float, or error naming where the text came from."""
    try:
        value = float(text)
    except ValueError as problem:
        raise error(f"{where}: {text!r} is not a number") from problem
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not finite")
    return value


def read_columns(path, names, least=2, error=ResultError):
    """Named columns of a data file with a header line, as float arrays.

    Every field of every line must be a finite number. Failures raise
    error, so that a caller can keep its own error class.
    """
    path = pathlib.Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as problem:
        raise error(f"cannot read {path}: {problem}") from problem
    if not lines:
        raise error(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise error(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise error(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        rows.append([finite_number(field, f"{path}:{number}", error) for field in fields])
    if len(rows) < least:
        raise error(f"{path}: {len(rows)} data lines, fewer than {least}")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}
