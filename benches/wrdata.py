"""Reader for the tables that ngspice's wrdata command writes."""

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np


class WrdataError(Exception):
    """A wrdata table that is missing, cut or garbled."""


class Table(NamedTuple):
    names: list
    columns: list


def parse(text, vectors=None, single_scale=False, where="wrdata"):
    """Names and columns of wrdata text, the scale first, as lists of floats.

    With vectors left out, the first line must hold the names (wr_vecnames) and sets the number of
    columns. Without wr_singlescale every vector follows its own copy of the scale, and each copy
    must equal the first one. Names are empty when the text has no name line.
    """
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    names = []
    if vectors is None:
        if not lines:
            raise WrdataError(f"{where}: no name line")
        names = lines.pop(0)[1]
        width = len(names)
        if width < 2 or (not single_scale and width % 2):
            raise WrdataError(f"{where}: {width} names do not fit the layout")
        if not single_scale:
            names = names[:1] + names[1::2]
    else:
        if vectors < 1:
            raise WrdataError(f"{where}: no vectors asked for")
        width = vectors + 1 if single_scale else 2 * vectors

    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise WrdataError(f"{where} line {number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WrdataError(f"{where} line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{where} line {number}: a value is not finite")
        x = values[0]
        if single_scale:
            rows.append(values)
            continue
        if any(abs(values[k] - x) > 1e-12 * max(1.0, abs(x)) for k in range(0, width, 2)):
            raise WrdataError(f"{where} line {number}: x columns disagree")
        rows.append([x] + values[1::2])
    if len(rows) < 2:
        raise WrdataError(f"{where}: fewer than two rows")
    return Table(names, [list(column) for column in zip(*rows)])


def read(path, vectors=None, single_scale=False):
    """parse() of a file, which must exist."""
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"missing {path.name}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"cannot read {path}: {error}") from None
    return parse(text, vectors, single_scale, path.name)


def named(path, needed, short_name):
    """Columns of a table written with wr_singlescale and wr_vecnames, by short name, time rising."""
    names, columns = read(path, single_scale=True)
    table = {short_name(name): np.array(column) for name, column in zip(names, columns)}
    if missing := [name for name in needed if name not in table]:
        raise WrdataError(f"{Path(path).name}: no column {', '.join(missing)}")
    if np.any(np.diff(table["time"]) <= 0):
        raise WrdataError(f"{Path(path).name}: time does not rise")
    return table


def post_main(argv, data, figures, errors):
    """A post script's main: the figures of $SIGNOFF_DIR/data, printed as `name = value`."""
    if len(argv) != 1:
        print(f"usage: {Path(argv[0]).name} (reads {data} in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        results = figures(Path(os.environ.get("SIGNOFF_DIR", ".")) / data)
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
