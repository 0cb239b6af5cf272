#!/usr/bin/env python3
# Interpolator bench

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import (CONTROL_SOURCE_OHM, PERIOD, PI_CODES, PRINT_STEP, STEP, Setup, bias_instance,  # noqa: E402
                  clock_lines, clock_load_lines, iref_lines, log, pi_controls, report, run_ngspice,
                  supply_lines)
from measure import MeasureError, margin, waves  # noqa: E402

UNITS = 32
DEGREES = 360.0
CROSSINGS = (31, 63, 95, 127)

# A sweep of all 128 codes through one slice would take near 10 CPU minutes, so the data slice
# walks codes 0 to 64 while the edge slice walks 64 to 127 and back to 0. Every one of the 128
# steps, and each quadrant crossing, is then taken within one slice, and code 64, which both
# slices hold, ties the edge slice's phases to the data slice's.
SEQUENCES = {"data": list(range(0, 65)), "edge": list(range(64, PI_CODES)) + [0]}
STEPS = 64

# In runs that held every code for 4 cycles (tt at -40 and 105 C, ss at 105 C), the second
# edge after an ordinary step was within 0.43 degree of the fourth. A quadrant crossing
# overshot by up to 1.3 degrees in its second cycle and was within 0.36 degree in its third.
# Each code is therefore read from the last edge of a 2-cycle hold, 3 cycles at a crossing,
# which moved the average step, the INL and the extreme steps by under 0.02 degree at ss and
# 105 C. settle_deg reports the last move into the edge read at each crossing.
HOLD = 2
CROSSING_HOLD = 3
SETTLE = 8            # cycles before the first step, for the CML-to-CMOS coupling and the bias
CODE_EDGE = 20e-12    # 0 to 100% of a control level, like a CMOS flop output
SWITCH_DELAY = 10e-12  # after the bench I clock's rising edge

WAVES = "interpolator.txt"
SAVED = [("ref", "v(cip)-v(cin)"), ("data", "v(clkd)"), ("edge", "v(clke)")]


class BenchError(RuntimeError):
    pass


# code timing

def is_crossing(before, after):
    return before in CROSSINGS and after == (before + 1) % PI_CODES


def hold_cycles(index):
    # Count the cycles that step index holds, where both slices cross quadrants together
    if index == 0:
        return SETTLE
    if any(is_crossing(sequence[index - 1], sequence[index]) for sequence in SEQUENCES.values()):
        return CROSSING_HOLD
    return HOLD


def switch_time(index):
    # Place the start of step index, where index = STEPS + 1 ends the run
    if index == 0:
        return 0.0
    return sum(hold_cycles(step) for step in range(index)) * PERIOD + SWITCH_DELAY


def stop_time():
    return switch_time(STEPS + 1)


def control_levels(code):
    therm, sign_i, sign_q = pi_controls(code)
    return [therm[unit] for unit in range(UNITS - 1, -1, -1)] + [sign_i, sign_q]


def control_names(tag):
    return [f"t{tag}{unit}" for unit in range(UNITS - 1, -1, -1)] + [f"si{tag}", f"sq{tag}"]


def stepped_controls(vdd):
    # Write one pwl a control, with a corner pair only where its level changes
    lines = []
    for tag, name in (("d", "data"), ("e", "edge")):
        levels = [control_levels(code) for code in SEQUENCES[name]]
        for position, control in enumerate(control_names(tag)):
            points = [(0.0, levels[0][position])]
            for index in range(1, len(levels)):
                before, after = levels[index - 1][position], levels[index][position]
                if before != after:
                    start = switch_time(index)
                    points += [(start, before), (start + CODE_EDGE, after)]
            text = " ".join(f"{t:.6e} {vdd * level:.4f}" for t, level in points)
            lines += [f"vk_{control} k_{control}_s 0 pwl({text})",
                      f"rk_{control} k_{control}_s {control} {CONTROL_SOURCE_OHM}"]
    return lines


def deck_lines(setup):
    lines = setup.prologue("interpolator: 128 codes stepped with the clock running", ["pi"])
    lines += supply_lines(setup.vdd) + iref_lines() + bias_instance(["ibias_clk", "ibias_pi"])
    lines += clock_lines(setup.vdd) + stepped_controls(setup.vdd) + clock_load_lines(setup.vdd)
    names = " ".join(name for name, _ in SAVED)
    lines += [".control", "set wr_singlescale", "option numdgt=8",
              f"tran {PRINT_STEP} {stop_time():.6e} 0 {STEP}"]
    lines += [f"let {name} = {expression}" for name, expression in SAVED]
    lines += [f"wrdata {WAVES} {names}", "echo lane-done", ".endc"]
    return lines


# measurement

def read_waves(path, stop):
    # Read the record and check that it covers the whole run
    try:
        table = waves.read_wrdata(path, [name for name, _ in SAVED])
    except MeasureError as error:
        raise BenchError(f"cannot use {path}: {error}") from None
    end = table["ref"][0][-1]
    if end < stop - PERIOD / 2:
        raise BenchError(f"{path} ends at {end * 1e9:.3f} ns, before the run's end at {stop * 1e9:.3f} ns")
    return table


def reference_offset(t, v):
    # Take the bench I clock's rising crossings as the phase origin
    edges = margin.crossings(t, v, 0.0, rising=True)
    if len(edges) < 2:
        raise BenchError("the bench I clock has fewer than two rising edges")
    spread = np.diff(edges) - PERIOD
    if np.max(np.abs(spread)) > 0.01 * PERIOD:
        raise BenchError("the bench I clock does not run at the bench period")
    angles = 2 * np.pi * (edges % PERIOD) / PERIOD
    return float((np.angle(np.mean(np.exp(1j * angles))) % (2 * np.pi)) / (2 * np.pi) * PERIOD)


def edge_phases(edges, origin):
    return ((np.asarray(edges) - origin) % PERIOD) / PERIOD * DEGREES


def wrap(degrees):
    # Fold a phase change into (-180, 180]
    folded = np.mod(np.asarray(degrees, dtype=float) + DEGREES / 2, DEGREES) - DEGREES / 2
    return np.where(folded == -DEGREES / 2, DEGREES / 2, folded)


def edges_before(edges, end, count):
    # Return the last count output edges before end, one a cycle
    found = edges[edges < end][-count:]
    if len(found) != count or end - found[-1] > PERIOD:
        raise BenchError(f"the output has no edge in the cycle before {end * 1e9:.4f} ns")
    spacing = np.diff(found)
    if np.any((spacing < PERIOD / 2) | (spacing > 3 * PERIOD / 2)):
        raise BenchError(f"the output skipped or doubled a cycle before {end * 1e9:.4f} ns")
    return found


def held_edges(edges, index):
    # Return the last edge before step index, if any, and the edges of the cycles that it held
    count = min(hold_cycles(index), CROSSING_HOLD)
    found = edges_before(edges, switch_time(index + 1), count + 1)
    if index and found[0] >= switch_time(index):
        raise BenchError(f"no output edge of the code held before step {index}")
    return found


def slice_phases(edges, origin, sequence):
    # Read each code from the last edge that it held, and the cycle-to-cycle jumps across each step
    phases = []
    crossing = []
    other = []
    settle = []
    for index in range(len(sequence)):
        degrees = edge_phases(held_edges(edges, index), origin)
        phases.append(degrees[-1])
        if index == 0:
            continue
        jumps = np.abs(wrap(np.diff(degrees)))
        if is_crossing(sequence[index - 1], sequence[index]):
            crossing.append(float(np.max(jumps)))
            settle.append(float(jumps[-1]))
        else:
            other.append(float(np.max(jumps)))
    return np.array(phases), crossing, other, settle


def code_steps(data_phases, edge_phases_by_step):
    # Return the 128 steps from code c to c + 1, each taken within one slice
    steps = np.concatenate([wrap(np.diff(data_phases)), wrap(np.diff(edge_phases_by_step))])
    if len(steps) != PI_CODES:
        raise BenchError(f"{len(steps)} code steps, expected {PI_CODES}")
    return steps


def phase_statistics(steps):
    # Integrate the steps over one lap, then take the average step, reversals and the straight-line fit
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or len(steps) < 3 or not np.all(np.isfinite(steps)):
        raise BenchError("phase statistics need at least three finite steps")
    unwrapped = np.concatenate([[0.0], np.cumsum(steps[:-1])])
    codes = np.arange(len(unwrapped))
    slope, intercept = np.polyfit(codes, unwrapped, 1)
    residual = unwrapped - (slope * codes + intercept)
    return {
        "step_avg_deg": float(unwrapped[-1] / (len(unwrapped) - 1)),
        "step_fit_deg": float(slope),
        "step_min_deg": float(np.min(steps)),
        "step_max_deg": float(np.max(steps)),
        "reversals": int(np.sum(steps < 0)),
        "inl_deg": float(np.max(np.abs(residual))),
        "lap_deg": float(np.sum(steps)),
    }


def steps_from_phases(phases):
    # Turn one lap of phases by code into steps, the last one closing from code 127 to 0
    phases = np.asarray(phases, dtype=float)
    return wrap(np.diff(np.append(phases, phases[0])))


def analyse(table, vdd):
    t_ref, v_ref = table["ref"]
    origin = reference_offset(t_ref, v_ref)
    phases = {}
    crossing = []
    other = []
    settle = []
    for name in ("data", "edge"):
        t, v = table[name]
        edges = margin.crossings(t, v, vdd / 2, rising=True)
        phases[name], slice_crossing, slice_other, slice_settle = slice_phases(edges, origin, SEQUENCES[name])
        crossing += slice_crossing
        other += slice_other
        settle += slice_settle
    if len(crossing) != len(CROSSINGS):
        raise BenchError(f"the sequences cross {len(crossing)} quadrant boundaries, expected {len(CROSSINGS)}")

    figures = phase_statistics(code_steps(phases["data"], phases["edge"]))
    step = figures["step_avg_deg"]
    if not step > 0:
        raise BenchError(f"an average step of {step:.4g} degrees cannot scale the edge jumps")
    figures["crossing_jump_codes"] = max(crossing) / step
    figures["step_jump_codes"] = max(other) / step
    figures["settle_deg"] = max(settle)

    # Compare the slices at code 64, which both held
    figures["slice_offset_deg"] = float(wrap(phases["data"][-1] - phases["edge"][0]))
    return figures


def main():
    setup = Setup()
    started = time.time()
    log(f"interpolator bench, corner {setup.corner}, vdd {setup.vdd} V, {STEPS} steps a slice held "
        f"{HOLD} cycles, {CROSSING_HOLD} at a crossing, {stop_time() * 1e9:.1f} ns")
    run_cpu = run_ngspice(setup, "interpolator", deck_lines(setup))

    log(f"reading {WAVES}")
    try:
        table = read_waves(setup.folder / WAVES, stop_time())
        figures = analyse(table, setup.vdd)
    except (BenchError, MeasureError) as error:
        raise SystemExit(f"interpolator: {error}")
    figures["codes"] = PI_CODES
    figures["sim_cpu_s"] = run_cpu

    report(figures, started)


if __name__ == "__main__":
    main()
