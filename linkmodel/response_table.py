"""CTLE response table."""

import dataclasses
import math
import numbers
import re
from pathlib import Path

import numpy as np

from .constants import CTLE_CODES
from .params import ParamsError

CODES = CTLE_CODES
COLUMNS = ("code", "freq_hz", "real", "imag")
FIRST_ROW = 5

CABLE_LINE = re.compile(r"#\s*cable\s+(\S+)\s*$")
CODES_LINE = re.compile(r"#\s*codes((?:\s+\S+)+)\s*$")
INTEGER = re.compile(r"[+-]?\d+$")


class TableError(ParamsError):
    """Raised when a CTLE response table is missing, garbled or inconsistent."""


@dataclasses.dataclass
class ResponseTable:
    cable: str
    codes: np.ndarray
    freq: np.ndarray
    responses: np.ndarray


def read(path):
    """Read a CTLE response table, refusing any fault with the file's path and line."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise TableError(f"{path} is not a text file") from None
    return _parse(path, text.splitlines())


def write(path, cable, run, codes, freq, responses):
    """Write a CTLE response table, refusing anything that read() would refuse."""
    path = Path(path)

    # Check what the text alone would hide
    if not isinstance(run, str) or not run.strip() or "\n" in run or "\r" in run:
        raise TableError(f"{path}, line 1: run must be a name on one line, got {run!r}")
    if not isinstance(cable, str) or not re.fullmatch(r"\S+", cable):
        raise TableError(f"{path}, line 2: cable must be one word, got {cable!r}")
    codes = list(codes)
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise TableError(f"{path}, line 3: code {code!r} is not an integer")
    try:
        freq = np.asarray(freq, dtype=float)
        responses = np.asarray(responses, dtype=complex)
    except (TypeError, ValueError):
        raise TableError(f"{path}: freq and responses must be numeric") from None
    if freq.ndim != 1:
        raise TableError(f"{path}: freq must be a 1-D array, got shape {freq.shape}")
    if responses.shape != (len(codes), freq.size):
        raise TableError(f"{path}: responses have shape {responses.shape}, expected ({len(codes)}, {freq.size})")

    # Compose the lines
    lines = [
        f"# CTLE large-signal response through cable {cable}, from run {run}",
        f"# cable {cable}",
        "# codes " + " ".join(str(int(code)) for code in codes),
        "# " + " ".join(COLUMNS),
    ]
    for code, row in zip(codes, responses):
        for hertz, value in zip(freq, row):
            lines.append(f"{int(code)} {hertz:.9e} {value.real:.9e} {value.imag:.9e}")

    # Parse the lines before they reach the disk. Values rounded to ten digits can collide, so the text is checked
    # rather than the arrays.
    _parse(path, lines)
    path.write_text("\n".join(lines) + "\n")


def _parse(path, lines):
    def fail(number, message):
        raise TableError(f"{path}, line {number}: {message}")

    # Check the header
    expected = ("a title starting with #", "# cable NAME", "# codes followed by the codes", "# " + " ".join(COLUMNS))
    for number, shape in enumerate(expected, start=1):
        if len(lines) < number:
            fail(number, f"header line is missing, expected {shape}")
    if not lines[0].startswith("#"):
        fail(1, f"title line does not start with #: {lines[0]!r}")
    match = CABLE_LINE.match(lines[1].strip())
    if match is None:
        fail(2, f"expected '# cable NAME', got {lines[1]!r}")
    cable = match.group(1)
    codes = _parse_codes(lines[2], fail)
    if lines[3].split() != ["#", *COLUMNS]:
        fail(4, f"expected the columns '{expected[3]}', got {lines[3]!r}")

    # Read the data rows
    rows = {code: [] for code in codes}
    position = 0
    last = {}
    for number, line in enumerate(lines[4:], start=FIRST_ROW):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or not INTEGER.match(fields[0]):
            fail(number, f"expected a code and three numbers, got {line!r}")
        code = int(fields[0])
        try:
            hertz, real, imag = (float(field) for field in fields[1:])
        except ValueError:
            fail(number, f"expected a code and three numbers, got {line!r}")

        # Check the code and its order
        if not 0 <= code < CODES:
            fail(number, f"code {code} is outside 0 to {CODES - 1}")
        if code not in rows:
            fail(number, f"code {code} is not listed on line 3")
        if codes.index(code) < position:
            fail(number, f"rows of code {code} are out of the listed order or not contiguous")
        position = codes.index(code)

        # Check the values
        if not all(math.isfinite(value) for value in (hertz, real, imag)):
            fail(number, f"non-finite value in {line!r}")
        if hertz <= 0:
            fail(number, f"frequency {hertz:.9e} Hz is not above 0")
        previous = rows[code][-1][0] if rows[code] else None
        if previous is not None and hertz <= previous:
            fail(number, f"frequency {hertz:.9e} Hz of code {code} does not rise above {previous:.9e} Hz")

        # Compare with the first code's grid
        grid = rows[codes[0]]
        index = len(rows[code])
        if code != codes[0]:
            if index >= len(grid):
                fail(number, f"code {code} has more frequencies than code {codes[0]}, which has {len(grid)}")
            if hertz != grid[index][0]:
                fail(number, f"frequency {hertz:.9e} Hz of code {code} differs from {grid[index][0]:.9e} Hz "
                             f"of code {codes[0]}")
        rows[code].append((hertz, complex(real, imag)))
        last[code] = number

    # Check that every code is complete
    if not last:
        fail(len(lines) + 1, "the table has no data rows")
    for code in codes:
        if not rows[code]:
            fail(3, f"code {code} is listed but has no rows")
    size = len(rows[codes[0]])
    for code in codes[1:]:
        if len(rows[code]) != size:
            fail(last[code], f"code {code} stops at {len(rows[code])} frequencies, code {codes[0]} has {size}")

    return ResponseTable(
        cable=cable,
        codes=np.array(codes, dtype=int),
        freq=np.array([hertz for hertz, _ in rows[codes[0]]], dtype=float),
        responses=np.array([[value for _, value in rows[code]] for code in codes], dtype=complex),
    )


def _parse_codes(line, fail):
    match = CODES_LINE.match(line.strip())
    if match is None:
        fail(3, f"expected '# codes' followed by the codes, got {line!r}")
    codes = []
    for field in match.group(1).split():
        if not INTEGER.match(field):
            fail(3, f"code {field!r} is not an integer")
        code = int(field)
        if not 0 <= code < CODES:
            fail(3, f"code {code} is outside 0 to {CODES - 1}")
        if codes and code <= codes[-1]:
            fail(3, f"codes must rise strictly, but {code} follows {codes[-1]}")
        codes.append(code)

    # Both ends are needed because the model interpolates between the listed codes.
    for end in (0, CODES - 1):
        if end not in codes:
            fail(3, f"code {end} is not listed, and the model needs both ends of the code range")
    return codes
