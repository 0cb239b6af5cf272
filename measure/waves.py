"""Waveform file reading."""

import os
import warnings

import numpy as np

from . import MeasureError, as_series


def _numeric(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _header_names(tokens):
    names = []
    for token in tokens:
        if token.lower() != "time":
            names.append(token.lower())
    return names


def _read_lines(path):
    """Return the data and the header line of a file that np.loadtxt refused."""
    try:
        with open(path, "r", encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"read_wrdata: cannot read {path}: {error}") from None
    rows = []
    header = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if header is None and not rows and not _numeric(fields[0]):
            header = (number, fields)
            continue
        if rows and len(fields) != len(rows[0]):
            raise MeasureError(f"read_wrdata: {path} line {number} has {len(fields)} columns, expected {len(rows[0])}")
        if not all(_numeric(field) for field in fields):
            raise MeasureError(f"read_wrdata: {path} line {number} does not parse: {line.strip()[:80]!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise MeasureError(f"read_wrdata: {path} holds no data rows")
    return np.array(rows, dtype=float), header


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file into {name: (t, y)}.

    `names` lists the vectors in the order given to wrdata. The file holds either a time column
    before every vector (2 * len(names) columns, the default) or one leading time column
    (1 + len(names) columns, `set wr_singlescale`). A header line written by `set wr_vecnames`
    is accepted when its vector names match `names`. Blank lines are skipped, so a file holding
    several sweeps fails on its time order.
    """
    names = list(names)
    if not names:
        raise MeasureError("read_wrdata: no vector names given")
    if len(set(names)) != len(names):
        raise MeasureError(f"read_wrdata: repeated vector names in {names}")

    # Read the numbers, going line by line only to place a fault or a header
    if not os.path.isfile(path):
        raise MeasureError(f"read_wrdata: no file {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, dtype=float, ndmin=2, comments=None)
        header = None
    except ValueError:
        data, header = _read_lines(path)
    except OSError as error:
        raise MeasureError(f"read_wrdata: cannot read {path}: {error}") from None
    rows, columns = data.shape
    if rows < 2:
        raise MeasureError(f"read_wrdata: {path} holds {rows} data rows, needs at least two")
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"read_wrdata: {path} data row {row + 1} holds a non-finite value")

    # Work out the column layout
    if columns == 2 * len(names):
        paired = True
    elif columns == 1 + len(names):
        paired = False
    else:
        raise MeasureError(
            f"read_wrdata: {path} has {columns} columns, expected {2 * len(names)} or {1 + len(names)} for {len(names)} vectors"
        )

    # Check the header against the names
    if header is not None:
        number, tokens = header
        if len(tokens) != columns or _header_names(tokens) != [name.lower() for name in names]:
            raise MeasureError(f"read_wrdata: {path} line {number} header {tokens} does not match {names}")

    result = {}
    for index, name in enumerate(names):
        if paired:
            t, y = data[:, 2 * index], data[:, 2 * index + 1]
        else:
            t, y = data[:, 0], data[:, 1 + index]
        result[name] = as_series(t.copy(), y.copy(), f"{path}: {name}")
    return result
