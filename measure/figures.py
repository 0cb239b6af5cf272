"""Figures that a bench printed as name = number."""

import re

FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


def read_figures(path):
    # lines whose value is not a number (progress, ngspice output) are passed over
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures
