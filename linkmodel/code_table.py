"""CTLE code table."""

import re
from pathlib import Path

from .constants import CTLE_CODES

TABLE = Path(__file__).resolve().parent.parent / "circuits" / "ctle_code_table.sp"
CODES = CTLE_CODES
LINES = CTLE_CODES - 1
LINE_NAMES = tuple(f"therm{line}" for line in range(LINES - 1, -1, -1))

ROW = re.compile(r"compose\s+therm_code(\d+)\s+values((?:\s+\S+)*)\s*$", re.IGNORECASE)


def read_table(path=None):
    """Levels of the lines therm30 .. therm0 at each CTLE code, one row a code, as the RTL decodes them.

    The committed table is read unless a path is given. Any fault in the table ends the run with a message that
    names the file, the code and, where one is at fault, the line."""
    path = Path(path or TABLE)
    if not path.is_file():
        raise SystemExit(f"{path}: missing CTLE code table")
    rows = {}
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.lower() == ".control" and not inside:
            inside = True
            continue
        if text.lower() == ".endc" and inside:
            inside = False
            continue
        match = ROW.match(text) if inside else None
        if match is None:
            raise SystemExit(f"{path}: line {number} is not part of a code table: {text}")
        code = int(match.group(1))
        if code >= CODES:
            raise SystemExit(f"{path}: line {number} names code {code}, past the last code {CODES - 1}")
        if code in rows:
            raise SystemExit(f"{path}: line {number} gives code {code} a second time")
        rows[code] = (number, match.group(2).split())
    if inside:
        raise SystemExit(f"{path}: the .control block has no .endc")

    missing = [str(code) for code in range(CODES) if code not in rows]
    if missing:
        raise SystemExit(f"{path}: no lines for code {', '.join(missing)}")

    table = []
    for code in range(CODES):
        number, values = rows[code]
        where = f"{path}: line {number}"

        # count the values from therm0, the last of a row
        if len(values) > LINES:
            raise SystemExit(f"{where} gives code {code} a row of {len(values)} lines, expected {LINES}, "
                             f"and sets {span(len(values) - 1, LINES)}, which the CTLE does not have")
        if len(values) < LINES:
            raise SystemExit(f"{where} gives code {code} a row of {len(values)} lines, expected {LINES}, "
                             f"and gives {span(LINES - 1, len(values))} no level")

        odd = [f"{name} ({value})" for name, value in zip(LINE_NAMES, values) if value not in ("0", "1")]
        if odd:
            raise SystemExit(f"{where} gives code {code} a level other than 0 or 1 on {', '.join(odd)}")
        levels = tuple(int(value) for value in values)

        # name every line that differs from the code's thermometer
        expected = tuple(int(line < code) for line in range(LINES - 1, -1, -1))
        wrong = ", ".join(f"{name} {'high' if level else 'low'}"
                          for name, level, want in zip(LINE_NAMES, levels, expected) if level != want)

        # therm30 comes first, so a thermometer reads as zeros then ones
        if list(levels) != sorted(levels):
            raise SystemExit(f"{where} gives code {code} a pattern that is not a thermometer, with {wrong}")
        if sum(levels) != code:
            raise SystemExit(f"{where} sets {sum(levels)} lines for code {code}, with {wrong}")
        table.append(levels)
    return tuple(table)


def span(high, low):
    return f"therm{high}" if high == low else f"therm{high} to therm{low}"
