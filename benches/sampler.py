#!/usr/bin/env python3
# Sampler resolve bench

import time
from dataclasses import dataclass

import numpy as np

from detector_sim import mismatch_copy
from spice import (CLOCK_SHARPNESS, CLOCK_START, CLOCK_SWING, CONTROL_SOURCE_OHM, PERIOD, TX_EDGE, Setup, log,
                  report, run_ngspice)
from measure import MeasureError, margin, waves

SEEDS = list(range(1, 31))
LEVEL = 0.020                 # differential, either sign
LIMITER_SOURCE_OHM = 357      # last limiter stage load
INTERPOLATOR_SOURCE_OHM = 820  # interpolator output load, which drives cml2cmos in the lane

# decision pattern, one sign a sampler clock cycle
WARM_UP = [1, -1, 1, -1]
PATTERN = [1, 1, -1, -1]      # a change and a repeat of either sign
POWER_RAMP = 100e-12
RESET_RELEASE = 0.2e-9        # the dividers run from the third sampler clock cycle on
DATA_LAG = 25e-12             # data changes this long after the CML clock's falling crossing, near the
                              # sampler clock's falling edge, so it is steady through each rising edge

# measurement
INPUT_WINDOW = 10e-12         # input averaged over this time before each edge for the expected sign
HIGH_BAND = 0.9
LOW_BAND = 0.1
PRINT_STEP = 0.25e-12
MAX_STEP = 3e-12
SAVE_FROM = 0.5e-9


def fail(message):
    raise SystemExit(f"sampler: {message}")


# decisions from waveforms

@dataclass
class Decision:
    edge: float
    expected: int
    decided: int
    delay: float


def input_sign(t, vin, edge, level):
    # sign of the settled input just before the edge
    times = np.linspace(edge - INPUT_WINDOW, edge, 11)
    average = float(np.mean(np.interp(times, t, vin)))
    if abs(average) < 0.5 * level:
        raise MeasureError(f"input is {average * 1e3:+.1f} mV at the clock edge at {edge * 1e12:.1f} ps, "
                           f"not settled near {level * 1e3:.0f} mV")
    return 1 if average > 0 else -1


def window(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, v)


def last_entry(t, v, threshold, rising, start, stop):
    # last crossing into the band between start and stop, or start if v never left it
    times, values = window(t, v, start, stop)
    hits = margin.crossings(times, values, threshold, rising=rising)
    return float(hits[-1]) if len(hits) else start


def first_entry(t, v, threshold, rising, start, stop):
    # first crossing into the band between start and stop, or start if v is already inside
    times, values = window(t, v, start, stop)
    if (values[0] >= threshold) == rising:
        return start
    hits = margin.crossings(times, values, threshold, rising=rising)
    return float(hits[0]) if len(hits) else stop


def state(t, q, qb, vdd, at):
    # +1 or -1 for a full decision, q and qb at opposite rails beyond 90% and 10% of vdd, else 0
    q_at, qb_at = float(np.interp(at, t, q)), float(np.interp(at, t, qb))
    high, low = HIGH_BAND * vdd, LOW_BAND * vdd
    if q_at >= high and qb_at <= low:
        return 1
    if q_at <= low and qb_at >= high:
        return -1
    return 0


def entry(t, q, qb, vdd, sign, start, stop, find):
    high, low = HIGH_BAND * vdd, LOW_BAND * vdd
    if sign > 0:
        return max(find(t, q, high, True, start, stop), find(t, qb, low, False, start, stop))
    return max(find(t, q, low, False, start, stop), find(t, qb, high, True, start, stop))


def decide(t, vin, q, qb, vdd, level, edge, fall, next_edge):
    # The delay runs from the rising 50% crossing of the sampler clock pin to the later of q and qb
    # entering its band (above 90% or below 10% of vdd) for the last time before the clock falls.
    # A decision that repeats the one before leaves the output latch where it was, so its delay is
    # zero unless q or qb glitches out of its band. The drivers are off while the clock is low, so a
    # decision that is not full when the clock falls is timed to the first instant both reach their
    # bands before the next rising edge, and counted wrong if they never do. The droop of a held
    # output during precharge is not part of the delay.
    expected = input_sign(t, vin, edge, level)
    decided = state(t, q, qb, vdd, fall)
    if decided:
        return Decision(edge, expected, decided, entry(t, q, qb, vdd, decided, edge, fall, last_entry) - edge)
    decided = state(t, q, qb, vdd, next_edge)
    if decided:
        return Decision(edge, expected, decided,
                        entry(t, q, qb, vdd, decided, fall, next_edge, first_entry) - edge)
    return Decision(edge, expected, 0, next_edge - edge)


def draw_decisions(t, clock, vin, q, qb, vdd, level, start, count):
    # the first `count` decisions from `start`, each closed by the next rising clock edge
    rising = margin.crossings(t, clock, vdd / 2, rising=True)
    falling = margin.crossings(t, clock, vdd / 2, rising=False)
    rising = rising[rising >= start]
    if len(rising) < count + 1:
        raise MeasureError(f"{len(rising)} rising clock edges after {start * 1e12:.1f} ps, needs {count + 1}")
    found = []
    for edge, next_edge in zip(rising[:count], rising[1:count + 1]):
        fall = falling[(falling > edge) & (falling < next_edge)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling clock edges in the cycle from {edge * 1e12:.1f} ps")
        found.append(decide(t, vin, q, qb, vdd, level, edge, fall[0], next_edge))
    return found


def summarise(decisions):
    # worst delay and wrong decisions over every decision given
    if not decisions:
        raise MeasureError("no decisions to judge")
    worst = max(decision.delay for decision in decisions)
    wrong = sum(1 for decision in decisions if decision.decided != decision.expected)
    return worst, wrong


NAMES = ["clk", "vin", "q", "qb"]


def read_draw(path, stop):
    # the draw's four waveforms, reaching the end of the run
    try:
        table = waves.read_wrdata(path, NAMES)
    except MeasureError as error:
        fail(str(error))
    end = table["clk"][0][-1]
    if end < stop - 2 * PRINT_STEP:
        fail(f"{path} ends at {end * 1e12:.1f} ps, before the end of the run at {stop * 1e12:.1f} ps")
    return table


def measure_draw(path, vdd, start, stop):
    table = read_draw(path, stop)
    t = table["clk"][0]
    waveforms = [table[name][1] for name in NAMES]
    try:
        found = draw_decisions(t, *waveforms, vdd, LEVEL, start, len(PATTERN))
        return found, summarise(found)
    except MeasureError as error:
        fail(f"{path}: {error}")


# deck

def drive_sign(cycle):
    sequence = WARM_UP + PATTERN
    return sequence[min(cycle, len(sequence) - 1)]


def data_points(common):
    # data changes after each CML clock falling crossing, one pattern sign a cycle
    points_p = [(0.0, common + drive_sign(0) * LEVEL / 2)]
    for cycle in range(1, len(WARM_UP) + len(PATTERN)):
        change = CLOCK_START + (cycle - 0.5) * PERIOD + DATA_LAG
        before, after = drive_sign(cycle - 1), drive_sign(cycle)
        if before != after:
            points_p.append((change - TX_EDGE / 2, common + before * LEVEL / 2))
            points_p.append((change + TX_EDGE / 2, common + after * LEVEL / 2))
    # hold the last level: a B-source table extrapolates its last segment
    points_p.append((1e-6, points_p[-1][1]))
    points_n = [(t, 2 * common - v) for t, v in points_p]
    return points_p, points_n


def pwl_text(points):
    return ", ".join(f"{t:.5e}, {v:.5f}" for t, v in points)


def timing():
    # from a quarter cycle before the first measured edge to half a cycle past the closing edge
    first = CLOCK_START + len(WARM_UP) * PERIOD
    stop = CLOCK_START + (len(WARM_UP) + len(PATTERN) + 0.5) * PERIOD
    return first - PERIOD / 4, stop


def draw_deck(setup, seed, cells_path, stop):
    vdd = setup.vdd
    common = vdd - 0.15
    lines = setup.prologue(f"sampler: resolve at 20 mV, seed {seed}", [])
    lines += [f".include {cells_path}"]

    # Power up from 0 V. With the sampler clock at mid-rail no operating point was found for some
    # draws at ss and -40 C, on either solver, while from 0 V the start is trivial.
    lines += [f"vdd vdd 0 pwl(0 0 {POWER_RAMP:.1e} {vdd})", "vss vss 0 dc 0"]

    # CML clock from the interpolator's load resistors into cml2cmos
    for name, sign in (("cp", 1), ("cn", -1)):
        lines += [f"b{name} {name}_s 0 v = {common:.4f} + {sign * CLOCK_SWING}*tanh({CLOCK_SHARPNESS}*sin(2*pi*"
                  f"{1 / PERIOD:.6e}*(time - {CLOCK_START:.6e})))/tanh({CLOCK_SHARPNESS})",
                  f"r{name} {name}_s {name} {{{INTERPOLATOR_SOURCE_OHM}*rscale}}",
                  f"cw_{name} {name} vss {{1f*wire}}"]
    lines += ["xc2c cp cn clk clkb vdd vss cml2cmos",
              "croute clk vss {5f*wire}", "crouteb clkb vss {5f*wire}"]

    # data from the last limiter stage's loads
    points_p, points_n = data_points(common)
    lines += [f"binp inp_s 0 v = pwl(time, {pwl_text(points_p)})",
              f"binn inn_s 0 v = pwl(time, {pwl_text(points_n)})",
              f"rinp inp_s lap {{{LIMITER_SOURCE_OHM}*rscale}}", f"rinn inn_s lan {{{LIMITER_SOURCE_OHM}*rscale}}",
              "cw_lap lap vss {1f*wire}", "cw_lan lan vss {1f*wire}"]

    # the drawn sampler and its half-rate partner on clkb, as D0 and D180 in the lane
    # The partner's demux is left out: it loads neither the inputs nor the clocks.
    lines += [f"xdut lap lan clk q qb vdd vss strongarm_s{seed}",
              "xpartner lap lan clkb h hb vdd vss strongarm",
              "cw_q q vss {1f*wire}", "cw_h h vss {1f*wire}"]

    # reset, divider and demux behind the same clocks
    lines += [f"vrst rst_s 0 pwl(0 {vdd} {RESET_RELEASE:.4e} {vdd} {RESET_RELEASE + 20e-12:.4e} 0)",
              f"rrst rst_s rst {CONTROL_SOURCE_OHM}", "cw_rst rst vss {1f*wire}",
              "xrsync rst clkb rsts vdd vss rst_sync", "cw_rsts rsts vss {1f*wire}",
              "xdiv clk clkb rsts c3 c3b c1p5 vdd vss clk_div",
              "cw_c3 c3 vss {1f*wire}", "cw_c3b c3b vss {1f*wire}", "cw_c1p5 c1p5 vss {1f*wire}",
              "xdemux q c3 c3b c1p5 c1p5 d3 d2 d1 d0 vdd vss demux4"]

    # save the clock pin, the input at the pins and both outputs
    lines += [".control", "set wr_singlescale", "option numdgt=8",
              f"tran {PRINT_STEP:.3e} {stop:.5e} {SAVE_FROM:.4e} {MAX_STEP:.1e}",
              "let clk = v(clk)", "let vin = v(lap)-v(lan)", "let q = v(q)", "let qb = v(qb)",
              f"linearize {' '.join(NAMES)}", f"wrdata sampler_{seed}.txt {' '.join(NAMES)}",
              "echo lane-done", ".endc"]
    return lines


def mismatch_cell(setup, text, seed):
    copy, shifts = mismatch_copy(text, "strongarm", f"strongarm_s{seed}", np.random.default_rng(seed))
    path = setup.folder / f"sampler_mismatch_{seed}.spice"
    path.write_text(copy + "\n")
    return path, shifts


def main():
    started = time.time()
    setup = Setup()
    log(f"sampler bench, corner {setup.corner}, vdd {setup.vdd} V, {len(SEEDS)} seeds at +-{LEVEL * 1e3:.0f} mV")
    start, stop = timing()
    text = setup.netlist.read_text()
    decisions = []
    draws = 0
    for seed in SEEDS:
        # simulate one draw
        cells_path, shifts = mismatch_cell(setup, text, seed)
        run_ngspice(setup, f"sampler_{seed}", draw_deck(setup, seed, cells_path, stop))

        # measure it
        found, (worst, wrong) = measure_draw(setup.folder / f"sampler_{seed}.txt", setup.vdd, start, stop)
        delays = " ".join(f"{decision.delay * 1e12:.1f}" for decision in found)
        log(f"seed {seed}: {len(shifts)} devices shifted, largest {max(np.abs(shifts)) * 1e3:.1f} mV; "
            f"worst {worst * 1e12:.1f} ps, {wrong} wrong, delays {delays} ps")
        decisions += found
        draws += 1

    resolve, wrong = summarise(decisions)
    figures = {"resolve_ps": round(resolve * 1e12, 3), "wrong_decisions": wrong, "mismatch_draws": draws}
    report(figures, started, f", {len(decisions)} decisions")


if __name__ == "__main__":
    main()
