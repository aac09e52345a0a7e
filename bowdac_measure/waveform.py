"""Waveform tables written by ngspice."""

from pathlib import Path

import numpy as np

from bowdac_measure import MeasureError


def read_table(path):
    """Read a `wrdata` file written with `wr_singlescale` and `wr_vecnames` set.

    Returns a dict from vector name to a 1-D array, the scale first. A complex
    vector (from an AC analysis) is written by ngspice as two neighbouring
    columns of the same name, real then imaginary, and is returned as one
    complex array.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read table {path}: {error.strerror or error}") from None
    lines = [line.split() for line in text.splitlines()]
    rows = [(number, fields) for number, fields in enumerate(lines, start=1) if fields]
    if not rows:
        raise MeasureError(f"table {path} is empty")

    # check the header
    header_line, names = rows[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(
            f"table {path} has no vector names on line {header_line} "
            "(write it with wr_vecnames set)"
        )
    columns = _group_columns(path, names)

    # parse the rows
    body = rows[1:]
    if len(body) < 2:
        raise MeasureError(f"table {path} has {len(body)} data rows, at least 2 needed")
    for line_number, fields in body:
        if len(fields) != len(names):
            raise MeasureError(
                f"table {path} line {line_number} has {len(fields)} fields, "
                f"header has {len(names)}"
            )
    try:
        data = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        line_number, token = _first_bad_token(body)
        raise MeasureError(
            f"table {path} line {line_number} holds a non-number: {token!r}"
        ) from None
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasureError(f"table {path} line {body[row][0]} holds NaN or an infinite value")

    # check the scale
    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasureError(
            f"table {path} line {body[row][0]}: scale {names[0]!r} is not strictly increasing"
        )

    # assemble the vectors
    table = {}
    for name, first, width in columns:
        if width == 1:
            table[name] = data[:, first].copy()
        else:
            table[name] = data[:, first] + 1j * data[:, first + 1]
    return table


def column(table, name):
    """The vector `name` of a table, matched without regard to case as ngspice does."""
    if name in table:
        return table[name]
    matches = [key for key in table if key.lower() == str(name).lower()]
    if len(matches) == 1:
        return table[matches[0]]
    available = ", ".join(table) or "none"
    raise MeasureError(f"vector {name!r} is not in the table (vectors: {available})")


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _group_columns(path, names):
    columns = []
    seen = set()
    index = 0
    while index < len(names):
        name = names[index]
        width = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        if name in seen or (width == 2 and index + 2 < len(names) and names[index + 2] == name):
            raise MeasureError(
                f"table {path} repeats vector {name!r} in its header "
                "(write it with wr_singlescale set)"
            )
        if index == 0 and width == 2:
            raise MeasureError(f"table {path} has a complex scale {name!r}")
        seen.add(name)
        columns.append((name, index, width))
        index += width
    return columns


def _first_bad_token(body):
    for line_number, fields in body:
        for token in fields:
            if not _is_number(token):
                return line_number, token
    return body[0][0], ""
