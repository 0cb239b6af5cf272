#!/usr/bin/env python3
# Miller capacitor operating point at every code

import re
import sys
import time
from pathlib import Path

from spice import (CODES, IREF, IREF_SOURCE_OHM, SPARSE_OPTION, Setup, ctle_therm_lines, log, report, run_deck,
                   side_by_side, supply_lines)
from linkmodel.code_table import LINE_NAMES

SOURCE_LEVEL = 0.3       # srcp and srcn
SEED_LEVEL = 0.3         # sub-amplifier bias and common-mode loop
SEGMENTS = CODES - 1
WORKERS = 2
SEEDED = ["xdut.cm", "xdut.dp", "xdut.dn", "xdut.gpp", "xdut.gpn"]
GATES = [f"seg{segment}" for segment in range(SEGMENTS - 1, -1, -1)]
PROBED = ["xdut.dp", "xdut.dn"] + [f"seg{segment}" for segment in range(SEGMENTS)]
END_MARK = "lane-done"

# Any of these in a log means that direct Newton iteration did not reach the operating point by itself.
UNSOLVED = re.compile(r"too many iterations|singular|stepping|transient op", re.IGNORECASE)
VALUE = re.compile(r"^v\((\S+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class LogError(Exception):
    pass


def fail(message):
    raise SystemExit(f"miller_cap_op: {message}")


def gate_rail(vdd, segment, code):
    # segments from the code up are closed, their gates at vdd
    return vdd if segment >= code else 0.0


# deck

def code_deck(setup, code):
    vdd = setup.vdd
    lines = [f"* miller_cap_op: operating point at code {code}"] + setup.includes([]) + [SPARSE_OPTION]
    lines += supply_lines(vdd)

    # bias the cell from ideal sources
    # The CTLE stage's sources reach the cell through capacitors alone, so their level sets no DC current here.
    lines += [f"ibias vdd ibias {IREF}", f"rbias vdd ibias {IREF_SOURCE_OHM:g}",
              f"vsrcp srcp 0 dc {SOURCE_LEVEL}", f"vsrcn srcn 0 dc {SOURCE_LEVEL}"]

    # place the code driver and the cell, and drive the lines from the code table
    lines += [f"xdriver {' '.join(LINE_NAMES)} {' '.join(GATES)} vdd vss ctle_code_driver",
              f"xdut srcp srcn {' '.join(GATES)} ibias vdd vss miller_cap"]
    lines += ctle_therm_lines(vdd, code)

    # pass the corner to the control block
    lines += [".csparam supply = {vdd}", ".csparam passive_r = {rscale}", ".csparam passive_c = {cscale}"]

    # turn off gmin and source stepping
    lines += [".option gminsteps=0 srcsteps=0"]

    # seed the operating point, with the reason written into the deck
    seeds = [f"v(ibias)={SEED_LEVEL}"] + [f"v({node})={SEED_LEVEL}" for node in SEEDED]
    seeds += [f"v(seg{segment})={gate_rail(vdd, segment, code):g}" for segment in range(SEGMENTS)]
    lines += ["* seed the sub-amplifiers and every segment gate",
              "* The kit's BSIM-CMG model has no junction-voltage limiting in ngspice, and with the junction areas",
              "* of the driver's inverters a lone inverter whose input is high does not converge from an all-zero",
              "* start, while it does at once with its output seeded at 0 V. Each gate is seeded at its rail for",
              "* this code, and the bias and common-mode loop near their level, which Newton iteration otherwise",
              "* runs away from. A seed is only a starting guess. ngspice lets the nodes go once the seeded",
              "* solution converges, and the iteration must still converge from there by itself.",
              ".nodeset " + " ".join(seeds[:6])]
    lines += ["+ " + " ".join(seeds[start:start + 8]) for start in range(6, len(seeds), 8)]

    # solve and print the outputs and gates
    lines += [".control",
              "* turn off the transient fallback",
              "* ngspice starts with optran on, which finds a transient operating point wherever the direct",
              "* iteration fails, whatever the options say. The first flag must stay 1, because 0 skips the direct",
              "* iteration itself, and the zero step turns the fallback off.",
              "optran 1 0 0 0 1n 0",
              f'echo "code {code}: vdd $&supply V, rscale $&passive_r, cscale $&passive_c, direct iteration only"',
              "op", "print " + " ".join(f"v({node})" for node in PROBED[:2])]
    lines += ["print " + " ".join(f"v({node})" for node in PROBED[start:start + 8])
              for start in range(2, len(PROBED), 8)]
    lines += [f"echo {END_MARK}", ".endc", ".end"]
    return lines


# log

def read_operating_point(path):
    """Node voltages of a solved code from its log, or None when direct iteration did not solve it.

    A log that is missing, cut short or lacks a node raises LogError."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if UNSOLVED.search(text):
        return None
    if END_MARK not in text:
        raise LogError(f"{path} ends before the deck's end")
    voltages = {}
    for match in VALUE.finditer(text):
        node = match.group(1).lower()
        try:
            voltages[node] = float(match.group(2))
        except ValueError:
            raise LogError(f"{path} gives v({node}) as {match.group(2)}") from None
    missing = [node for node in PROBED if node not in voltages]
    if missing:
        raise LogError(f"{path} gives no voltage for {', '.join(missing)}")
    return voltages


def off_rail(voltages, vdd, code):
    return max(abs(voltages[f"seg{segment}"] - gate_rail(vdd, segment, code)) for segment in range(SEGMENTS))


def output_common_mode(voltages):
    return (voltages["xdut.dp"] + voltages["xdut.dn"]) / 2


# run

def solve(setup, code):
    name = f"code_{code}"
    cpu, failed = run_deck(setup, name, code_deck(setup, code))
    try:
        voltages = read_operating_point(setup.folder / f"{name}.log")
    except LogError as error:
        fail(str(error))
    if voltages is not None and failed:
        fail(f"code {code} printed its operating point, but ngspice reported an error, see {name}.log")
    return cpu, voltages


def main():
    started = time.time()
    setup = Setup()
    vdd = setup.vdd
    log(f"miller_cap operating point, corner {setup.corner}, vdd {vdd} V, {CODES} codes, direct iteration only")

    # solve every code, two ngspice at a time
    results = side_by_side([(solve, setup, code) for code in range(CODES)], workers=WORKERS)

    # judge each code
    figures = {}
    solved = 0
    worst = 0.0
    for code, (cpu, voltages) in enumerate(results):
        if voltages is None:
            log(f"code {code}: no operating point by direct iteration ({cpu:.2f} CPU s)")
            continue
        solved += 1
        miss = off_rail(voltages, vdd, code)
        common = output_common_mode(voltages)
        worst = max(worst, miss)
        if code in (0, CODES - 1):
            figures[f"output_cm_code{code}_mv"] = round(common * 1e3, 3)
        log(f"code {code}: gates within {miss * 1e3:.4f} mV of their rails, output common mode "
            f"{common * 1e3:.2f} mV ({cpu:.2f} CPU s)")

    # report the codes solved, then the figures that they carry
    figures = {"op_codes_solved": solved, **figures}
    if solved == CODES:
        figures["segment_gate_off_rail_mv"] = round(worst * 1e3, 4)
    report(figures, started)
    if solved < CODES:
        log(f"{solved} of {CODES} codes solved, so the gate figure is not printed")
        sys.exit(1)


if __name__ == "__main__":
    main()
