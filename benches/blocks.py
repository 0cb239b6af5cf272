#!/usr/bin/env python3
# Block runs for the link model

import json
import time

import numpy as np

import headroom
from spice import (BIAS_OUTPUTS, CODES, COMPOSITES, CONTROL_SOURCE_OHM, IREF, IREF_SOURCE_OHM, LIMITER, LOAD_BIASES,
                   LOAD_COMPOSITES, PERIOD, PI_CODES, PRINT_STEP, ROOT, STEP, TX_EDGE, TX_EMF, TX_START, UI, Setup,
                   bias_instance, clock_i_rising, clock_lines, clock_load_lines, code_bits, ctle_load_lines,
                   ctle_therm_lines, iref_lines, log, pi_controls, report, run_ngspice, side_by_side, supply_lines,
                   swing_lines, transmitter_lines)
from linkmodel import channel, code_table
from linkmodel.code_table import LINE_NAMES
from measure import MeasureError, bits, margin, waves

FREQ_STEP = 10e6
FREQ_POINTS = 8000
SWING_CODES = 8
CLOCK_CODES = list(range(0, PI_CODES, 32))
LIMITER_DRIVE = 0.3          # differential, far past the limiter's linear range
VERNIER_STEPS = 48
DENSE_POINTS = 200
DETECTOR_SEEDS = list(range(1, 31))
SWING_HOLD = 0.4e-9
SWING_CODE = 4               # limiter swing of the block runs
# Periods at each clock-path code. The delay still creeps after a code step, as the clock path's bias settles: at
# tt the mean of the 5th and 6th edge lies within 0.2 ps of the 7th and 8th, against 0.35 ps between a 3 ps and a
# 0.5 ps largest step (hand runs of copies of the bench's deck), in 22 % less of the deck than 8 periods.
CLOCK_HOLD = 6


def frequency_grid():
    return FREQ_STEP * np.arange(1, FREQ_POINTS + 1)


def read_complex(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"blocks: cannot read {path}: {error}")
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 3 or not np.all(np.isfinite(table)):
        raise SystemExit(f"blocks: garbled {path}")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SystemExit(f"blocks: frequency not increasing in {path}")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def on_grid(f_from, values, f_to):
    # interpolate magnitude in log and unwrapped phase, so a sparse sweep keeps its delay
    magnitude = np.interp(f_to, f_from, np.log(np.abs(values)))
    phase = np.interp(f_to, f_from, np.unwrap(np.angle(values)))
    return np.exp(magnitude + 1j * phase)


def read_table(path, names):
    try:
        return waves.read_wrdata(path, names)
    except MeasureError as error:
        raise SystemExit(f"blocks: {error}")


def ctle_instance(tag, pad_p, pad_n, out_p, out_n, bias_tag=""):
    return [f"xterm{tag} {pad_p} {pad_n} vdd vss rx_term",
            f"xctle{tag} {pad_p} {pad_n} {out_p} {out_n} {' '.join(LINE_NAMES)} ibias_ctle1{bias_tag} "
            f"ibias_ctle2{bias_tag} ibias_mil1{bias_tag} ibias_mil2{bias_tag} vdd vss ctle",
            f"cw_{out_p} {out_p} vss {{1f*wire}}", f"cw_{out_n} {out_n} vss {{1f*wire}}"]


# cable, pads and CTLE at every code; the limiter's small-signal response

def ac_responses(setup, swing_code):
    log("AC of the three cables, the CTLE at every code and the limiter")
    lines = setup.prologue("blocks: AC of cables, CTLE and limiter", ["ctle", "la"])
    lines += supply_lines(setup.vdd) + iref_lines() + bias_instance(["ibias_ctle", "ibias_mil", "ibias_la"])
    lines += transmitter_lines(ac=True) + ctle_instance("", "padp", "padn", "ctlep", "ctlen") + [LIMITER]
    lines += ctle_therm_lines(setup.vdd, 0) + swing_lines(setup.vdd, swing_code)

    # the 17 dB cable and the short assembly, each into a CTLE with its own bias, loaded by a limiter stage
    for tag, subcircuit in OTHER_CABLES:
        lines += other_cable_lines(tag, subcircuit)

    # A dense linear sweep finds the cable delay, and a log sweep covers the rest with the delay taken out.
    control = [".control", "set wr_singlescale", "option numdgt=8",
               f"ac lin {DENSE_POINTS} {FREQ_STEP} {DENSE_POINTS * FREQ_STEP}",
               "wrdata pad14_dense.txt real(v(padp)-v(padn)) imag(v(padp)-v(padn))"]
    control += [f"wrdata pad{tag}_dense.txt real(v(pad{tag}p)-v(pad{tag}n)) imag(v(pad{tag}p)-v(pad{tag}n))"
                for tag, _ in OTHER_CABLES]
    control += [f"ac dec 100 {DENSE_POINTS * FREQ_STEP} {FREQ_POINTS * FREQ_STEP}",
                "wrdata pad14_sparse.txt real(v(padp)-v(padn)) imag(v(padp)-v(padn))"]
    control += [f"wrdata pad{tag}_sparse.txt real(v(pad{tag}p)-v(pad{tag}n)) imag(v(pad{tag}p)-v(pad{tag}n))"
                for tag, _ in OTHER_CABLES]
    control += ["echo lane-done", ".endc"]
    cpu = run_ngspice(setup, "blocks_cable_ac", lines + control)

    # The CTLE's response over its own input does not depend on what drives the pad, so the code
    # sweep runs without the cables. The CTLE carries its load in the lane.
    lines = setup.prologue("blocks: AC of CTLE and limiter", ["ctle"] + LOAD_COMPOSITES)
    lines += supply_lines(setup.vdd) + iref_lines() + bias_instance(["ibias_ctle", "ibias_mil"] + LOAD_BIASES)
    lines += ["vtxp txp_s 0 dc 0 ac 0.5", "vtxn txn_s 0 dc 0 ac 0.5 180", "rtxp txp_s txp 50", "rtxn txn_s txn 50",
              "cacp txp padp 100n", "cacn txn padn 100n"]
    lines += ctle_instance("", "padp", "padn", "ctlep", "ctlen") + ctle_load_lines(setup.vdd, swing_code)
    lines += ctle_therm_lines(setup.vdd, 0)
    control = [".control", "set wr_singlescale", "option numdgt=8", "ac dec 10 1e7 80e9",
               "wrdata limiter_ac.txt real((v(lap)-v(lan))/(v(ctlep)-v(ctlen))) "
               "imag((v(lap)-v(lan))/(v(ctlep)-v(ctlen)))"]
    rows = code_table.read_table()
    for code in range(CODES):
        for name, level in zip(LINE_NAMES, rows[code]):
            control.append(f"alter vk_{name} dc = {setup.vdd * level:.4f}")
        control += ["ac dec 10 1e7 80e9",
                    f"wrdata ctle_ac_{code}.txt real((v(ctlep)-v(ctlen))/(v(padp)-v(padn))) "
                    "imag((v(ctlep)-v(ctlen))/(v(padp)-v(padn)))"]
    control += ["echo lane-done", ".endc"]
    cpu += run_ngspice(setup, "blocks_ctle_ac", lines + control)

    freq = frequency_grid()
    pad14 = cable_on_grid(setup.folder, "pad14", freq)
    pad17 = cable_on_grid(setup.folder, "pad17", freq)
    pad_short = cable_on_grid(setup.folder, "pad_short", freq)
    ctle = np.empty((CODES, FREQ_POINTS), dtype=complex)
    for code in range(CODES):
        f_code, response = read_complex(setup.folder / f"ctle_ac_{code}.txt")
        ctle[code] = on_grid(f_code, response, freq)
    f_limiter, limiter = read_complex(setup.folder / "limiter_ac.txt")
    return {"freq": freq, "pad14": pad14, "pad17": pad17, "pad_short": pad_short, "ctle": ctle,
            "limiter_freq": f_limiter, "limiter_ac": limiter}, cpu


OTHER_CABLES = [("17", "coax17"), ("_short", "coax_short")]


def other_cable_lines(tag, subcircuit):
    # a cable other than the 14 dB one, into a CTLE with its own bias, loaded by a limiter stage
    lines = [f"vtx{tag}p tx{tag}p_s 0 dc 0 ac 0.5", f"vtx{tag}n tx{tag}n_s 0 dc 0 ac 0.5 180",
             f"rtx{tag}p tx{tag}p_s tx{tag}p 50", f"rtx{tag}n tx{tag}n_s tx{tag}n 50",
             f"ctx{tag}p tx{tag}p 0 150f", f"ctx{tag}n tx{tag}n 0 150f",
             f"cac{tag}p tx{tag}p ch{tag}p 100n", f"cac{tag}n tx{tag}n ch{tag}n 100n",
             f"xcable{tag} ch{tag}p ch{tag}n pad{tag}p pad{tag}n {subcircuit}",
             f"iref{tag}_src vdd iref{tag} {IREF}", f"riref{tag}_src vdd iref{tag} {IREF_SOURCE_OHM}",
             f"xbias{tag} iref{tag} " + " ".join(f"{name}_{tag.lstrip('_')}" for name in BIAS_OUTPUTS)
             + " vdd vss bias"]
    suffix = "_" + tag.lstrip("_")
    lines += ctle_instance(tag.lstrip("_"), f"pad{tag}p", f"pad{tag}n", f"ctle{tag}p", f"ctle{tag}n", suffix)
    lines += [f"xload{tag} ctle{tag}p ctle{tag}n load{tag}p load{tag}n ibias_la1{suffix} vdd vss la_stage"]
    for name in BIAS_OUTPUTS:
        if not name.startswith(("ibias_ctle", "ibias_mil", "ibias_la1")):
            lines.append(f"nload_{name}{suffix} {name}{suffix} {name}{suffix} vss vss nmos_slvt l=20n nfin=2 nf=1 "
                         "asej=1.836e-15 adej=1.836e-15 psej=1.76e-7 pdej=1.76e-7")
    return lines


def cable_on_grid(folder, name, freq):
    f_dense, dense = read_complex(folder / f"{name}_dense.txt")
    f_sparse, sparse = read_complex(folder / f"{name}_sparse.txt")
    if len(f_dense) != DENSE_POINTS:
        raise SystemExit(f"blocks: {name}_dense.txt holds {len(f_dense)} points, expected {DENSE_POINTS}")

    # delay from the phase slope over the upper half of the dense sweep
    half = DENSE_POINTS // 2
    phase = np.unwrap(np.angle(dense))
    delay = -np.polyfit(2 * np.pi * f_dense[half:], phase[half:], 1)[0]
    if not 0 < delay < 50e-9:
        raise SystemExit(f"blocks: {name} delay of {delay * 1e9:.2f} ns is not a cable's")

    # interpolate what is left after the delay, then put the delay back
    keep = f_sparse > f_dense[-1]
    f_all = np.concatenate([f_dense, f_sparse[keep]])
    residual = np.concatenate([dense, sparse[keep]]) * np.exp(2j * np.pi * f_all * delay)
    return on_grid(f_all, residual, freq) * np.exp(-2j * np.pi * freq * delay)


def stepped_code_lines(vdd, codes, switches):
    # CTLE line sources that hold each code in turn, stepping in 20 ps at each switch time
    rows = code_table.read_table()
    lines = []
    for index, name in enumerate(LINE_NAMES):
        levels = [vdd * rows[code][index] for code in codes]
        points = [f"0 {levels[0]:.4f}"]
        for switch, before, after in zip(switches, levels, levels[1:]):
            points.append(f"{switch:.5e} {before:.4f} {switch + 20e-12:.5e} {after:.4f}")
        lines += [f"vk_{name} k_{name}_s 0 pwl({' '.join(points)})",
                  f"rk_{name} k_{name}_s {name} {CONTROL_SOURCE_OHM}"]
    return lines


# CTLE and limiter through a cable, the code stepped through the landing of a first training

STEP_AROUND = 2              # codes either side of the landing
STEP_LEAD_BITS = 24          # the ISI of the idle start, or of a code step, has died down
# The triode shunt's gate fell furthest through its ladder after code 0, still 10 mV from its end 3 ns after the
# step from code 0 to 14 at tt (a hand run of this deck), so that step waits longer. The segments' gates settle in
# under 220 ps, and the wait is kept so that the stepped windows stay those of the runs on record.
STEP_FAR_BITS = 48
AGAIN_STEPPINGS = 2          # further steppings after the first, each with its trainings again
PRBS7_BITS = 127
CABLE_TAGS = {"14": "14", "17": "17", "short": "_short"}
CABLE_NAMES = {"14": "the 14 dB cable", "17": "the 17 dB cable", "short": "the short assembly"}
# cable lengths in metres, for a cable that borrows the response of the nearest stepped one
CABLE_LENGTHS = {"14": 1.0, "17": channel.LENGTH_17, "short": channel.LENGTH_SHORT}


def stepped_codes(landing):
    # the landing and two codes either side, with both ends of the range
    around = {min(max(landing + step, 0), CODES - 1) for step in (-STEP_AROUND, 0, STEP_AROUND)}
    return sorted(around | {0, CODES - 1})


def stepped_windows(flight, codes):
    # each code's whole PRBS7 period after its settle, the codes switched as the previous period ends
    switches = []
    windows = []
    start = TX_START + flight
    for index, code in enumerate(codes):
        if index:
            switches.append(start)
        settle = STEP_FAR_BITS if index and codes[index - 1] == 0 else STEP_LEAD_BITS
        begin = start + settle * UI
        windows.append((begin, begin + PRBS7_BITS * UI))
        start = begin + PRBS7_BITS * UI
    return switches, windows


def stepped_transient(setup, cable, codes, swing_code, flight, headroom_saved=False, tag=""):
    # the CTLE with its load in the lane, whose limiter output the direction check reads
    run = f"blocks_stepped_{cable}{tag}"
    log(f"CTLE and its load through {CABLE_NAMES[cable]} at codes {', '.join(map(str, codes))}, swing {swing_code}")
    switches, windows = stepped_windows(flight, codes)
    stop = windows[-1][1] + UI
    pattern = bits.prbs7(int((stop - TX_START) / UI) + 16)
    lines = setup.prologue(f"blocks: CTLE through {CABLE_NAMES[cable]}, code stepped", ["ctle"] + LOAD_COMPOSITES)
    lines += supply_lines(setup.vdd) + iref_lines() + bias_instance(["ibias_ctle", "ibias_mil"] + LOAD_BIASES)
    lines += transmitter_lines(pattern, cable=CABLE_TAGS[cable]) + ctle_instance("", "padp", "padn", "ctlep", "ctlen")
    lines += ctle_load_lines(setup.vdd, swing_code)
    lines += stepped_code_lines(setup.vdd, codes, switches)
    vectors = ["pad", "ctle", "limiter"]
    lines += [".save v(padp) v(padn) v(ctlep) v(ctlen) v(lap) v(lan)"]
    control = [".control", "set wr_singlescale", "option numdgt=8", f"tran {PRINT_STEP} {stop:.5e} 0 {STEP}"]
    if headroom_saved:
        lines += headroom.save_lines(stepped_devices(setup, lines))
        control += ["remzerovec", "set wr_vecnames", f"wrdata {STEPPED_HEADROOM} all", "unset wr_vecnames"]
    control += ["let pad = v(padp)-v(padn)", "let ctle = v(ctlep)-v(ctlen)", "let limiter = v(lap)-v(lan)"]
    control += [f"linearize {' '.join(vectors)}", f"wrdata stepped_{cable}{tag}.txt {' '.join(vectors)}",
                "echo lane-done", ".endc"]
    cpu = run_ngspice(setup, run, lines + control)
    table = read_table(setup.folder / f"stepped_{cable}{tag}.txt", vectors)
    t, pad = table["pad"]
    return {"run": run, "cable": cable, "codes": list(codes), "windows": windows, "swing_code": swing_code,
            "flight": flight, "t": t, "pad": pad, "ctle": table["ctle"][1],
            "limiter": table["limiter"][1], "cpu": cpu}, cpu


def code_run(stepped, code):
    # the stepped run of a cable that holds the code, and the code's window in it
    for run in stepped:
        if code in run["codes"]:
            return run, run["windows"][run["codes"].index(code)]
    raise SystemExit(f"blocks: no stepped run holds code {code}")


def stepped_codes_of(stepped):
    return sorted(code for run in stepped for code in run["codes"])


STEPPED_HEADROOM = "stepped_headroom.txt"


def stepped_devices(setup, lines):
    texts = ["\n".join(lines), setup.cells] + [(ROOT / COMPOSITES[name]).read_text() for name in ("ctle", "la")]
    return headroom.devices(texts, "", "blocks_stepped")


def stepped_headroom(setup, stepped, codes=(0, CODES - 1)):
    # least headroom of each device over the whole period of each given code, all in the cable's first run
    stepped = stepped[0]
    run = stepped["run"]
    deck = (setup.folder / f"{run}.sp").read_text().splitlines()
    listed = stepped_devices(setup, deck)
    time, vectors = headroom.read_vectors(setup.folder / STEPPED_HEADROOM, run)
    return {code: headroom.least(listed, time, vectors, stepped["windows"][stepped["codes"].index(code)], run)
            for code in codes}


def response_tables(setup, stepped):
    """The CTLE's response at each stepped code of a cable, written as a table and read back."""
    from linkmodel import fit, response_table

    cable = stepped[0]["cable"]
    codes = stepped_codes_of(stepped)
    responses = []
    for code in codes:
        run, window = code_run(stepped, code)
        try:
            lines, response = fit.period_response(run["t"], run["pad"], run["ctle"], window[0], PRBS7_BITS, UI)
        except fit.FitError as error:
            raise SystemExit(f"blocks: run {run['run']} at code {code} cannot be fitted: {error}")
        responses.append(response)
    path = setup.folder / f"ctle_large_signal_{cable}.txt"
    names = " and ".join(run["run"] for run in stepped)
    try:
        response_table.write(path, cable, names, codes, lines, np.array(responses))
        return response_table.read(path)
    except response_table.TableError as error:
        raise SystemExit(f"blocks: {error}")


# limiter swing per code and delay

def limiter_swing(setup):
    # One run steps the code and flips the input every SWING_HOLD, so the offset loop's 1 us filter
    # never sees a DC input and each level settles within its hold.
    log("limiter swing at every code")
    common = setup.vdd - 0.15
    quarter = LIMITER_DRIVE / 4
    points_p = []
    points_n = []
    for index in range(2 * SWING_CODES):
        level = quarter if index % 2 == 0 else -quarter
        start = index * SWING_HOLD
        points_p += [f"{start:.4e} {common + level:.4f}", f"{start + SWING_HOLD - TX_EDGE:.4e} {common + level:.4f}"]
        points_n += [f"{start:.4e} {common - level:.4f}", f"{start + SWING_HOLD - TX_EDGE:.4e} {common - level:.4f}"]
    lines = setup.prologue("blocks: limiter swing", ["la"])
    lines += supply_lines(setup.vdd) + iref_lines() + bias_instance(["ibias_la"])
    lines += [f"vinp inp_s 0 pwl({' '.join(points_p)})", f"vinn inn_s 0 pwl({' '.join(points_n)})",
              "rinp inp_s ctlep 300", "rinn inn_s ctlen 300", LIMITER]
    for bit in range(2, -1, -1):
        points = []
        for code in range(SWING_CODES):
            level = setup.vdd * code_bits(code, 3)[2 - bit]
            start = 2 * code * SWING_HOLD
            points += [f"{start:.4e} {level:.4f}", f"{start + 2 * SWING_HOLD - TX_EDGE:.4e} {level:.4f}"]
        lines += [f"vk_swing{bit} k_swing{bit}_s 0 pwl({' '.join(points)})",
                  f"rk_swing{bit} k_swing{bit}_s swing{bit} {CONTROL_SOURCE_OHM}"]
    stop = 2 * SWING_CODES * SWING_HOLD
    lines += [".control", "set wr_singlescale", "option numdgt=8", f"tran {PRINT_STEP} {stop:.4e} 0 {STEP}",
              "let out = v(lap)-v(lan)", "linearize out", "wrdata limiter_swing.txt out", "echo lane-done", ".endc"]
    cpu = run_ngspice(setup, "blocks_limiter_swing", lines)
    t, out = read_table(setup.folder / "limiter_swing.txt", ["out"])["out"]
    swings = []
    for code in range(SWING_CODES):
        # read each level near the end of its hold
        high = np.interp((2 * code + 1) * SWING_HOLD - 2 * TX_EDGE, t, out)
        low = np.interp((2 * code + 2) * SWING_HOLD - 2 * TX_EDGE, t, out)
        swings.append(high - low)
    swings = np.array(swings)
    if not np.all(np.isfinite(swings)) or np.any(swings <= 0):
        raise SystemExit("blocks: limiter swing not positive in limiter_swing.txt")
    return swings, cpu


# clock path delay at a few codes

def clock_delays(setup):
    # One run steps the interpolator code every CLOCK_HOLD periods after a settling start, and each
    # code's delay is read from its last two data and edge clock edges.
    log(f"clock path at codes {CLOCK_CODES[0]} to {CLOCK_CODES[-1]} in steps of {CLOCK_CODES[1]}")
    lines = setup.prologue("blocks: clock path", ["pi"])
    lines += supply_lines(setup.vdd) + iref_lines() + bias_instance(["ibias_clk", "ibias_pi"])
    lines += clock_lines(setup.vdd) + stepped_pi_lines(setup.vdd) + clock_load_lines(setup.vdd)
    stop = CLOCK_SETTLE + len(CLOCK_CODES) * CLOCK_HOLD * PERIOD
    lines += [".control", "set wr_singlescale", "option numdgt=8", f"tran {PRINT_STEP} {stop:.5e} 0 {STEP}",
              "let data = v(clkd)", "let edge = v(clke)", "linearize data edge", "wrdata clock_path.txt data edge",
              "echo lane-done", ".endc"]
    cpu = run_ngspice(setup, "blocks_clock", lines)
    table = read_table(setup.folder / "clock_path.txt", ["data", "edge"])
    delays = {"data": [], "edge": []}
    for name in ("data", "edge"):
        t, v = table[name]
        rising = margin.crossings(t, v, setup.vdd / 2, rising=True)
        for index, code in enumerate(CLOCK_CODES):
            end = code_switch(index + 1)
            found = rising[(rising > end - 2 * PERIOD) & (rising < end)]
            if len(found) != 2:
                raise SystemExit(f"blocks: the {name} clock gave {len(found)} edges at code {code} in clock_path.txt")
            delays[name].append(circular_mean([(edge - clock_i_rising(0)) % PERIOD for edge in found]))
    return np.array(CLOCK_CODES), np.array(delays["data"]), np.array(delays["edge"]), cpu


CLOCK_SETTLE = 4 * PERIOD


def code_switch(index):
    # time at which code index takes over; index = len(CLOCK_CODES) is the end of the run
    if index == 0:
        return 0.0
    return CLOCK_SETTLE + index * CLOCK_HOLD * PERIOD


def stepped_pi_lines(vdd):
    # the code switches half a period after a data clock edge of the previous code
    lines = []
    for tag, shift in (("d", 0), ("e", 32)):
        names = [f"t{tag}{n}" for n in range(31, -1, -1)] + [f"si{tag}", f"sq{tag}"]
        levels_per_code = []
        for code in CLOCK_CODES:
            therm, sign_i, sign_q = pi_controls((code + shift) % PI_CODES)
            levels_per_code.append([therm[n] for n in range(31, -1, -1)] + [sign_i, sign_q])
        for position, name in enumerate(names):
            points = []
            for index, levels in enumerate(levels_per_code):
                start = code_switch(index)
                start = start + 10e-12 if index else 0.0
                end = code_switch(index + 1)
                points += [f"{start:.5e} {vdd * levels[position]:.4f}", f"{end:.5e} {vdd * levels[position]:.4f}"]
            lines += [f"vk_{name} k_{name}_s 0 pwl({' '.join(points)})",
                      f"rk_{name} k_{name}_s {name} {CONTROL_SOURCE_OHM}"]
    return lines


def alter_pi(vdd, code):
    lines = []
    for tag, value in (("d", code), ("e", (code + 32) % PI_CODES)):
        therm, sign_i, sign_q = pi_controls(value)
        names = [f"t{tag}{n}" for n in range(31, -1, -1)] + [f"si{tag}", f"sq{tag}"]
        levels = [therm[n] for n in range(31, -1, -1)] + [sign_i, sign_q]
        lines += [f"alter vk_{name} dc = {vdd * level:.4f}" for name, level in zip(names, levels)]
    return lines


def circular_mean(values):
    angles = 2 * np.pi * np.asarray(values) / PERIOD
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float((mean % (2 * np.pi)) / (2 * np.pi) * PERIOD)


# limiter delay from the CTLE output to the samplers

def data_path_delay(setup, amplitude):
    # CTLE output to sampler input at a typical CTLE-output amplitude
    lines = setup.prologue("blocks: limiter delay", ["la"])
    common = setup.vdd - 0.15
    half = max(amplitude / 2, 0.01) / 2
    lines += supply_lines(setup.vdd) + iref_lines() + bias_instance(["ibias_la"]) + swing_lines(setup.vdd, SWING_CODE)
    period = 8 * UI
    width = period / 2 - TX_EDGE
    lines += [f"vinp inp_s 0 pulse({common - half:.4f} {common + half:.4f} 0 {TX_EDGE} {TX_EDGE} {width:.4e} "
              f"{period:.4e})",
              f"vinn inn_s 0 pulse({common + half:.4f} {common - half:.4f} 0 {TX_EDGE} {TX_EDGE} {width:.4e} "
              f"{period:.4e})",
              "rinp inp_s ctlep 300", "rinn inn_s ctlen 300",
              "cw_ctlep ctlep vss {1f*wire}", "cw_ctlen ctlen vss {1f*wire}",
              "xla ctlep ctlen lap lan swing2 swing1 swing0 ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_laoff "
              "vdd vss la",
              "vclk_off clk_off 0 dc 0",
              "xs1 lap lan clk_off s1 s1b vdd vss strongarm", "xs2 lap lan clk_off s2 s2b vdd vss strongarm",
              "xs3 lap lan clk_off s3 s3b vdd vss strongarm", "xs4 lap lan clk_off s4 s4b vdd vss strongarm",
              ".control", "set wr_singlescale", "option numdgt=8",
              f"tran {PRINT_STEP} {6 * period} 0 {STEP}",
              "wrdata limiter_path.txt v(ctlep)-v(ctlen) v(lap)-v(lan)", "echo lane-done", ".endc"]
    cpu = run_ngspice(setup, "blocks_limiter_delay", lines)
    table = read_table(setup.folder / "limiter_path.txt", ["in", "out"])
    t_in, v_in = table["in"]
    t_out, v_out = table["out"]
    edges_in = margin.crossings(t_in, v_in, 0.0)
    edges_out = margin.crossings(t_out, v_out, 0.0)
    edges_in = edges_in[edges_in > 2 * period]
    delays = []
    for edge in edges_in:
        later = edges_out[edges_out > edge]
        if len(later):
            delays.append(later[0] - edge)
    if not delays:
        raise SystemExit("blocks: the limiter output does not follow its input")
    return float(np.median(delays)), cpu


# sampler decision instant against its clock

def sampler_vernier(setup):
    # Data edges at a slightly longer period than the clock walk through the sampling instant
    # in steps of PERIOD / VERNIER_STEPS, so one run finds where the decision flips.
    log("sampler decision instant by a vernier of data against clock")
    step = PERIOD / VERNIER_STEPS
    data_period = 2 * (PERIOD + step)
    common = setup.vdd - 0.15
    half = 0.06
    lines = setup.prologue("blocks: sampler vernier", [])
    lines += supply_lines(setup.vdd)
    lines += [f"vin inp_s 0 pulse({common - half:.4f} {common + half:.4f} {PERIOD / 2:.4e} {TX_EDGE} {TX_EDGE} "
              f"{data_period / 2 - TX_EDGE:.4e} {data_period:.4e})",
              f"vinb inn_s 0 pulse({common + half:.4f} {common - half:.4f} {PERIOD / 2:.4e} {TX_EDGE} {TX_EDGE} "
              f"{data_period / 2 - TX_EDGE:.4e} {data_period:.4e})",
              "rinp inp_s lap 300", "rinn inn_s lan 300",
              "cw_lap lap vss {1f*wire}", "cw_lan lan vss {1f*wire}",
              f"vclk clk_s 0 pulse(0 {setup.vdd} 0 12p 12p {PERIOD / 2 - 12e-12:.4e} {PERIOD:.4e})",
              "rclk clk_s clk 20", "croute clk vss {5f*wire}",
              "xsampler lap lan clk q qb vdd vss strongarm", "cq q vss 2f", "cqb qb vss 2f",
              ".control", "set wr_singlescale", "option numdgt=8",
              f"tran {PRINT_STEP} {(2 * VERNIER_STEPS + 2) * PERIOD:.5e} 0 {STEP}",
              "let clock = v(clk)", "let input = v(lap)-v(lan)", "let out = v(q)-v(qb)",
              "linearize clock input out", "wrdata vernier.txt clock input out", "echo lane-done", ".endc"]
    cpu = run_ngspice(setup, "blocks_vernier", lines)
    table = read_table(setup.folder / "vernier.txt", ["clock", "input", "out"])
    t, clock = table["clock"]
    _, data = table["input"]
    _, out = table["out"]
    edges = margin.crossings(t, clock, setup.vdd / 2, rising=True)
    edges = edges[(edges > PERIOD) & (edges < t[-1] - PERIOD)]
    crossings = margin.crossings(t, data, 0.0)
    before = []
    after = []
    for edge in edges:
        # each edge is judged against the data crossing nearest to it
        crossing = crossings[np.argmin(np.abs(crossings - edge))]
        offset = crossing - edge
        if abs(offset) > PERIOD / 2:
            continue
        new_value = np.interp(crossing + 2 * TX_EDGE, t, data) > 0
        decided = np.interp(edge + 0.4 * PERIOD, t, out) > 0
        # a decision that took the new value sampled after the crossing
        (after if decided == new_value else before).append(offset)
    if not after or not before:
        raise SystemExit("blocks: the sampler vernier found no decision change in vernier.txt")
    low, high = max(after), min(before)
    if low > high:
        raise SystemExit(f"blocks: the sampler vernier is not monotonic ({low * 1e12:.1f} ps > {high * 1e12:.1f} ps)")
    return (low + high) / 2, high - low, cpu


# every block run of one corner

def characterise(setup, swing_code):
    # The runs do not depend on each other, so they run side by side, the longest first.
    clock, detector, ac, swing, delay, vernier = side_by_side([
        (clock_delays, setup),
        (detector_runs, setup, frequency_grid(), DETECTOR_SEEDS),
        (ac_responses, setup, swing_code),
        (limiter_swing, setup),
        (data_path_delay, setup, 0.25),
        (sampler_vernier, setup)])
    runs = {"ac": ac[0]}
    runs["limiter_swing"] = swing[0]
    runs["limiter_delay"] = delay[0]
    codes, delays, edge_delays, _ = clock
    runs["clock"] = {"codes": codes, "data": delays, "edge": edge_delays}
    runs["sampler"] = {"instant": vernier[0], "resolution": vernier[1]}
    runs["detector"] = detector[0]
    cpu = clock[3] + detector[1] + ac[1] + swing[1] + delay[1] + vernier[2]
    return runs, cpu


def cable_flight(freq, pad, ctle_response):
    # peak of the CTLE-output pulse through a cable
    t, pulse = channel.pulse_response(freq, pad * ctle_response, 2 * TX_EMF)
    return float(t[np.argmax(pulse)])


# the model's parameters from this corner's runs

def large_signal_fit(ac, tables):
    """Line grid and ratio at every code for each cable, a cable without a table taking the nearest one's."""
    from linkmodel import fit

    freq = ac["freq"]
    if not tables:
        # before any stepped run the model is the AC response
        lines = np.fft.rfftfreq(PRBS7_BITS * fit.PERIOD_SAMPLES, UI / fit.PERIOD_SAMPLES)
        lines = lines[(lines > 0) & (lines <= fit.LINE_TOP)]
        return lines, {cable: np.ones((CODES, lines.size), dtype=complex) for cable in CABLE_TAGS}
    grids = [table.freq for table in tables.values()]
    if any(grid.shape != grids[0].shape or np.any(grid != grids[0]) for grid in grids):
        raise SystemExit("blocks: the stepped runs' response tables do not share one grid of lines")
    ratios = {}
    for cable, table in tables.items():
        try:
            ratios[cable] = fit.large_signal_ratios(freq, ac["ctle"], table.codes, table.freq, table.responses, CODES)
        except fit.FitError as error:
            raise SystemExit(f"blocks: the response table of {CABLE_NAMES[cable]}: {error}")
    for cable in CABLE_TAGS:
        if cable not in ratios:
            nearest = min(tables, key=lambda other: abs(CABLE_LENGTHS[other] - CABLE_LENGTHS[cable]))
            log(f"{CABLE_NAMES[cable]} takes the large-signal response of {CABLE_NAMES[nearest]}")
            ratios[cable] = ratios[nearest]
    return grids[0], ratios


def fit_params(setup, runs, tables=None):
    from linkmodel import fit
    from linkmodel.params import LinkParams

    ac = runs["ac"]
    freq = ac["freq"]
    lines, ratios = large_signal_fit(ac, tables)

    # limiter from its small-signal response, swing per code, delay
    limiter_gain, limiter_pole = fit.limiter_fit(ac["limiter_freq"], ac["limiter_ac"])

    # the sampler's own decision instant is folded into the clock delay
    clock = runs["clock"]
    sampler = runs["sampler"]
    clock_delay = np.mod(fit.clock_delay_fit(clock["codes"], clock["data"]) + sampler["instant"], PERIOD)

    # The rectifier's output falls as its input power rises. The model counts a difference in power,
    # so the gain is taken as a magnitude and the offsets are turned with its sign.
    detector = runs["detector"]
    sign = np.sign(detector["rectifier_gain"])
    params = LinkParams(
        corner=setup.corner, freq=freq, pad14=ac["pad14"], pad17=ac["pad17"], pad_short=ac["pad_short"],
        ctle=ac["ctle"], ls_freq=lines, ls_ratio14=ratios["14"], ls_ratio17=ratios["17"],
        ls_ratio_short=ratios["short"], limiter_gain=limiter_gain, limiter_pole_hz=limiter_pole,
        limiter_swing=runs["limiter_swing"], limiter_delay=runs["limiter_delay"],
        hp_filter=detector["hp_filter"], lp_filter=detector["lp_filter"],
        rectifier_gain=abs(detector["rectifier_gain"]), rectifier_tau=detector["rectifier_tau"],
        detector_offset_hp=sign * detector["offset_hp"], detector_offset_lp=sign * detector["offset_lp"],
        sampler_offset=0.0, sampler_aperture=sampler["resolution"], clock_delay=clock_delay,
        tx_emf=2 * TX_EMF)
    figures = {"fit_limiter_gain": limiter_gain, "fit_limiter_pole_ghz": limiter_pole / 1e9,
               "fit_limiter_swing0_mv": runs["limiter_swing"][0] * 1e3,
               "fit_limiter_swing7_mv": runs["limiter_swing"][-1] * 1e3,
               "fit_limiter_delay_ps": runs["limiter_delay"] * 1e12,
               "fit_sampler_instant_ps": sampler["instant"] * 1e12,
               "fit_clock_delay_code0_ps": clock_delay[0] * 1e12,
               "fit_clock_edge_error_ps": clock_edge_error(clock) * 1e12,
               "fit_rectifier_gain": detector["rectifier_gain"], "fit_rectifier_tau_ns": detector["rectifier_tau"] * 1e9,
               "fit_detector_offset_hp_mv": detector["offset_hp"] * 1e3,
               "fit_detector_offset_lp_mv": detector["offset_lp"] * 1e3}
    return params, figures


def clock_edge_error(clock):
    # the edge slice at code + 32 against the data slice at that code, which the model assumes equal
    codes = list(clock["codes"])
    errors = []
    for index, code in enumerate(codes):
        partner = (code + 32) % PI_CODES
        if partner in codes:
            difference = clock["edge"][index] - clock["data"][codes.index(partner)]
            errors.append((difference + PERIOD / 2) % PERIOD - PERIOD / 2)
    return float(np.max(np.abs(errors))) if errors else float("nan")


def detector_runs(setup, freq, seeds):
    import detector_sim
    hp, lp, cpu = detector_sim.filter_responses(setup, freq)
    gain, tau, spent = detector_sim.rectifier_transfer(setup)
    cpu += spent
    offset_hp, offset_lp, spent = detector_sim.residual_offset(setup, seeds)
    cpu += spent
    return {"hp_filter": hp, "lp_filter": lp, "rectifier_gain": gain, "rectifier_tau": tau,
            "offset_hp": offset_hp, "offset_lp": offset_lp}, cpu


# the transistor detector's direction through the cable, from the stepped run

DIRECTION_DECISIONS = 8      # alternating swap from rest; the last two are judged
DIRECTION_SAMPLES_PER_UI = 32


def direction_codes(stepped, landing, best):
    # the stepped codes either side of the landing, the landing and the best-eye code left out
    return [code for code in stepped_codes_of(stepped) if 0 < abs(code - landing) <= STEP_AROUND and code != best]


def period_power(t, wave, window, freq, band_filter, run):
    # mean square after a band filter, of one whole PRBS7 period resampled on a uniform grid
    from linkmodel import detector
    start, stop = window
    if t[0] > start or t[-1] < stop:
        raise SystemExit(f"blocks: run {run} covers {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns, "
                         f"not its window of {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    count = PRBS7_BITS * DIRECTION_SAMPLES_PER_UI
    step = (stop - start) / count
    samples = np.interp(start + step * np.arange(count), t, wave)
    return detector.filtered_power(samples, step, freq, band_filter)


def direction_decisions(difference, offset, tau, duration):
    # alternate the swap from a rectifier at rest, as rx_adapt does, and keep the settled pair of steps
    from linkmodel import detector
    state = 0.0
    downs = []
    for index in range(DIRECTION_DECISIONS):
        swap_first = index % 2
        sense = -1.0 if swap_first else 1.0
        decision, state = detector.two_phase(sense * difference, state, duration, tau, offset)
        downs.append(decision ^ swap_first)
    return downs[-2:]


def detector_direction(setup, params, best, stepped, landing):
    import detector_sim
    from linkmodel import detector
    from linkmodel.lane import LaneModel
    from linkmodel.constants import WORD

    codes = direction_codes(stepped, landing, best)
    log(f"transistor detector through the cable at codes {', '.join(map(str, codes))} beside the landing at "
        f"{landing}, best eye at {best}, from the stepped runs")

    # Each path's filters from its own port, since the swap steers the CTLE to pair 1 and the limiter to pair 2.
    freq = params.freq
    paths, _, _, cpu = detector_sim.path_responses(setup, freq)
    model = LaneModel(params)
    duration = model.phase_words * WORD
    figures = {}
    misses = 0
    judged = 0
    for code in codes:
        run, window = code_run(stepped, code)
        swing_code = run["swing_code"]
        ctle_hp = period_power(run["t"], run["ctle"], window, freq, paths["hp_a"], run["run"])
        limiter_hp = period_power(run["t"], run["limiter"], window, freq, paths["hp_b"], run["run"])
        difference = detector.rectify(ctle_hp - limiter_hp, params.rectifier_gain)
        model_hp = model.band_powers(code, swing_code)
        model_difference = detector.rectify(model_hp[0] - model_hp[1], params.rectifier_gain)
        downs = direction_decisions(difference, params.detector_offset_hp, params.rectifier_tau, duration)
        wanted = int(code > best)
        wrong = sum(down != wanted for down in downs)
        misses += wrong
        judged += len(downs)
        side = "below" if code < best else "above"
        figures[f"direction_{side}_code"] = code
        figures[f"direction_{side}_hp_mv"] = difference * 1e3
        figures[f"direction_{side}_model_hp_mv"] = model_difference * 1e3
        log(f"code {code}, swing {swing_code}, run {run['run']}: settled hp difference {difference * 1e3:+.2f} mV (model {model_difference * 1e3:+.2f} mV) "
            f"against offset {params.detector_offset_hp * 1e3:+.2f} mV; steps "
            f"{', '.join('down' if down else 'up' for down in downs)}, wanted {'down' if wanted else 'up'}")
    figures["direction_decisions"] = judged
    figures["direction_misses"] = misses
    return figures, cpu


# the model's CTLE high band against the transistor CTLE's at the landing

def high_band_agreement(params, stepped, landing):
    """Model's high-pass power less the transistor CTLE's at the landing, over the model's change a code."""
    from linkmodel.lane import LaneModel

    run, window = code_run(stepped, landing)
    cable = run["cable"]
    measured = period_power(run["t"], run["ctle"], window, params.freq, params.hp_filter, run["run"])
    model = LaneModel(params, cable=cable)

    def power(code):
        return model.band_powers(code, run["swing_code"])[0]

    low, high = max(landing - 1, 0), min(landing + 1, CODES - 1)
    slope = (power(high) - power(low)) / (high - low)
    predicted = power(landing)
    codes = (predicted - measured) / abs(slope)
    log(f"{CABLE_NAMES[cable]} at code {landing}: high-pass power {predicted * 1e6:.1f} uV2 on the model against "
        f"{measured * 1e6:.1f} uV2 on the transistors, {slope * 1e6:+.1f} uV2 a code, so {codes:+.2f} codes")
    return {"model_hp_uv2": predicted * 1e6, "transistor_hp_uv2": measured * 1e6, "hp_per_code_uv2": slope * 1e6,
            "hp_error_codes": abs(codes), "hp_error_signed_codes": codes, "hp_code": landing}


# adaptation and lock on the logic around the model

TRAIN_WORDS = 40000
# The 17 dB cable starts from its own preset at the reset value, which no start code overwrites
TRAINS = [("from0", 0, 0.0, "14"), ("from31", 31, 0.0, "14"), ("plus300", 0, 300.0, "14"),
          ("minus300", 0, -300.0, "14"), ("cable17", None, 0.0, "17"), ("short_from0", 0, 0.0, "short"),
          ("short_from31", 31, 0.0, "short")]
MODEL_BITS = 1_000_000
SKIP_BITS = 256
JITTER_RMS = 1e-12
NOISE_RMS = 1e-3


def train(setup, params_path, trains, label="train"):
    from cosim import runner

    cases = [{"name": f"train_{name}", "kind": "train", "params_path": str(params_path), "start_code": start,
              "ppm": ppm, "cable": cable, "max_words": TRAIN_WORDS}
             for name, start, ppm, cable in trains]
    log(f"logic in Icarus around the model ({label}): {', '.join(name for name, *_ in trains)}")
    results = runner.run_cases(setup.folder / "rtl_build", cases, setup.folder / f"{label}.cases.json",
                               setup.folder / f"{label}.log")
    trained = {}
    for (name, *_), result in zip(trains, results):
        if not result.get("passed") or "train" not in result:
            raise SystemExit(f"blocks: training case {name} failed: {result.get('message', 'no result')} "
                             f"(see {setup.folder / f'{label}.log'})")
        trained[name] = result["train"]
        outcome = result["train"]
        log(f"{name}: ctle {outcome['ctle_code']}, swing {outcome['swing_code']}, pi {outcome['pi_code']}, "
            f"adapt words {outcome['adapt_words']}, ready {outcome['ready']}, beyond_reach {outcome['beyond_reach']}")
    return trained


def adaptation_figures(params, trained):
    """Adaptation from codes 0 and 31 on the 14 dB cable against its best eye."""
    from linkmodel.lane import LaneModel

    figures = {}
    model = LaneModel(params)
    best = model.best_code()
    figures["best_code"] = best
    balance_ctle, balance_swing = model.balance_codes(trained["from0"]["swing_code"])
    figures["balance_code"] = balance_ctle
    for name in ("from0", "from31"):
        figures[f"adapt_{name}_code_error"] = abs(trained[name]["ctle_code"] - best)
        figures[f"adapt_{name}_ctle_code"] = trained[name]["ctle_code"]
        figures[f"adapt_{name}_swing_code"] = trained[name]["swing_code"]
    swings = [trained[name]["swing_code"] for name in ("from0", "from31")]
    figures["adapt_swing_code_min"] = min(swings)
    figures["adapt_swing_code_max"] = max(swings)
    words = []
    for name in ("from0", "from31"):
        if trained[name]["adapt_words"] is None:
            raise SystemExit(f"blocks: adaptation {name} did not settle within {TRAIN_WORDS} words")
        words.append(trained[name]["adapt_words"])
    figures["adapt_words"] = max(words)
    figures["ctle_low_band_mvppd"] = low_band_ppd(model, trained["from0"]["ctle_code"]) * 1e3
    return figures


def opening_figures(setup, params, trained):
    """Statistical opening at each frequency offset, from the CDR's phase histogram."""
    from linkmodel import stats

    # A lane that never locked at an offset has no opening there.
    figures = {}
    openings = []
    for name in ("plus300", "minus300"):
        outcome = trained[name]
        histogram = {int(code): count for code, count in outcome["histogram"].items()}
        if outcome["ready"] and histogram:
            opening = stats.opening_1e12(params, outcome["ctle_code"], outcome["swing_code"], histogram,
                                         jitter_rms=JITTER_RMS, noise_rms=NOISE_RMS)
        else:
            log(f"{name} never reached ready, so its opening counts as 0 UI")
            opening = 0.0
        figures[f"opening_{name}_ui"] = opening
        openings.append(opening)
    figures["opening_1e12_ui"] = min(openings)
    if all(trained[name]["ready"] for name in ("plus300", "minus300")):
        histograms = {300: trained["plus300"]["histogram"], -300: trained["minus300"]["histogram"]}
        stats.save_phase_histograms(setup.folder / "phase_histograms.json", trained["plus300"]["ctle_code"],
                                    trained["plus300"]["swing_code"], histograms)
    return figures


def model_figures(setup, params, trained):
    from linkmodel.lane import LaneModel

    figures = adaptation_figures(params, trained)
    figures.update(opening_figures(setup, params, trained))
    figures["best_code_17db"] = LaneModel(params, cable="17").best_code()
    for name in ("from0", "from31", "cable17"):
        if not trained[name]["ready"]:
            log(f"{name} never reached ready")
        figures[f"ready_{name}"] = int(bool(trained[name]["ready"]))

    # a million bits through the 17 dB cable at the codes the logic found there
    outcome = trained["cable17"]
    long_run = LaneModel(params, cable="17", jitter_rms=JITTER_RMS, noise_rms=NOISE_RMS, seed=17)
    started = time.process_time()
    cycles = MODEL_BITS // 8
    received, _ = long_run.run(outcome["ctle_code"], outcome["swing_code"], outcome["pi_code"], cycles)
    spent = time.process_time() - started
    # the first bits were sampled before the pattern arrived through the cable
    received = received[SKIP_BITS:]
    sent = long_run.sent_bits(received.size + SKIP_BITS)
    errors, compared, _ = bits.compare(sent, received, MODEL_BITS // 2)
    figures["errors_17db"] = errors
    figures["bits_17db"] = compared
    figures["cable17_ctle_code"] = outcome["ctle_code"]
    figures["cable17_swing_code"] = outcome["swing_code"]
    if outcome["adapt_words"] is not None:
        figures["cable17_adapt_words"] = outcome["adapt_words"]
    figures["model_bits_per_cpu_s"] = received.size / max(spent, 1e-9)
    figures.update(short_assembly_figures(setup, params, trained))
    return figures


def low_band_ppd(model, ctle_code):
    # The limiter swing whose low-pass power the CTLE output's matches, scaled from the smallest swing
    _, _, ctle_lp, limiter_lp = model.band_powers(ctle_code, 0)
    return float(model.params.limiter_swing[0] * np.sqrt(ctle_lp / limiter_lp))


def short_assembly_figures(setup, params, trained):
    """Adaptation on the short assembly against its balance and its eye against code."""
    from linkmodel.lane import LaneModel

    model = LaneModel(params, cable="short")
    eyes = model.eye_heights()
    best = int(np.argmax(eyes))
    balance_ctle, balance_swing = model.balance_codes(None)
    log(f"short assembly: eye against code (mV) {' '.join(f'{eye * 1e3:.1f}' for eye in eyes)}")
    log(f"short assembly: best eye at code {best}, balance at CTLE code {balance_ctle} and swing {balance_swing:.2f}")
    figures = {"short_best_code": best, "short_best_eye_mv": eyes[best] * 1e3, "short_balance_code": balance_ctle,
               "short_balance_swing": balance_swing}
    shares = []
    words = []
    for name in ("from0", "from31"):
        outcome = trained[f"short_{name}"]
        code = outcome["ctle_code"]
        if outcome["adapt_words"] is None:
            raise SystemExit(f"blocks: adaptation short_{name} did not settle within {TRAIN_WORDS} words")
        words.append(outcome["adapt_words"])
        share = 100.0 * eyes[code] / eyes[best]
        shares.append(share)
        figures[f"short_{name}_ctle_code"] = code
        figures[f"short_{name}_swing_code"] = outcome["swing_code"]
        figures[f"short_{name}_balance_error"] = abs(code - balance_ctle)
        figures[f"short_{name}_best_distance"] = abs(code - best)
        figures[f"short_{name}_eye_share_pct"] = share
        figures[f"short_{name}_low_band_mvppd"] = low_band_ppd(model, code) * 1e3
        log(f"short_{name}: landed at CTLE code {code}, swing {outcome['swing_code']}, after "
            f"{outcome['adapt_words']} words, {abs(code - balance_ctle)} codes from the balance and "
            f"{abs(code - best)} from the best eye, whose {share:.1f} % it keeps")
    swings = [trained[f"short_{name}"]["swing_code"] for name in ("from0", "from31")]
    figures["short_adapt_words"] = max(words)
    figures["short_eye_share_pct"] = min(shares)
    figures["short_swing_code_min"] = min(swings)
    figures["short_swing_code_max"] = max(swings)

    # the eye against code of all three cables, for the plot
    curves = {"short": eyes.tolist()}
    for cable in ("14", "17"):
        curves[cable] = LaneModel(params, cable=cable).eye_heights().tolist()
    (setup.folder / "eye_against_code.json").write_text(json.dumps({"corner": setup.corner, "eye_v": curves}))
    return figures


# bench blocks

# the training whose landing sets the stepped codes of each cable
FIRST_TRAINING = {"14": "from0", "17": "cable17", "short": "short_from0"}


def block_runs(setup, trains, cables, headroom_cable=None):
    """Every block run at the corner, the model's fit from them and the trainings on the logic.

    A first training on the AC model finds the landing on each of the cables, the CTLE is stepped through it on
    each, and the trainings that the rows judge run on the model fitted from those runs.
    """
    # Read the code table before any run starts, because a faulty table would otherwise stop the bench only
    # once the runs beside the CTLE's had spent their time.
    code_table.read_table()
    log(f"CTLE lines from {code_table.TABLE.relative_to(ROOT)}")
    runs, cpu = characterise(setup, SWING_CODE)
    ac = runs["ac"]

    # first training on the AC model
    params, _ = fit_params(setup, runs)
    first_path = setup.folder / "params_ac.npz"
    params.save(first_path)
    firsts = [next(train for train in TRAINS if train[0] == FIRST_TRAINING[cable]) for cable in cables]
    first = train(setup, first_path, firsts, label="first_train")

    # the CTLE stepped through each cable's landing
    flights = {cable: cable_flight(ac["freq"], ac[PADS[cable]], ac["ctle"][0]) for cable in cables}
    landings = {cable: first[FIRST_TRAINING[cable]] for cable in cables}
    stepped = {cable: [] for cable in cables}
    cpu += stepped_runs(setup, stepped, landings, flights, headroom_cable, "")
    figures_first = {f"first_landing_{cable}": outcome["ctle_code"] for cable, outcome in landings.items()}

    # the first trainings again on the fitted model, to see where they land on it
    params, figures, trained = fitted_training(setup, runs, stepped, firsts)

    # A landing on a code that no run has stepped would be judged on a ratio drawn between other codes, so the
    # CTLE is stepped again through it and the trainings run again, which are then the ones judged. The training
    # on the new model may land elsewhere once more, so this is repeated at most AGAIN_STEPPINGS times.
    for again_index in range(AGAIN_STEPPINGS):
        again = {cable: trained[FIRST_TRAINING[cable]] for cable in cables
                 if outside(trained[FIRST_TRAINING[cable]]["ctle_code"], stepped[cable])}
        if not again:
            break
        log(f"landing outside the stepped codes on {', '.join(CABLE_NAMES[cable] for cable in again)}, "
            "so the CTLE is stepped again through it")
        tag = "_again" if again_index == 0 else f"_again{again_index + 1}"
        cpu += stepped_runs(setup, stepped, again, flights, None, tag)
        params, figures, trained = fitted_training(setup, runs, stepped, firsts)
    # every training on the model that the rows judge; each training runs alone from its own seed, so the first
    # ones land where they landed just above
    params, figures, trained = fitted_training(setup, runs, stepped, trains)
    figures.update(figures_first)
    for cable, runs_of_cable in stepped.items():
        figures[f"stepped_{cable}_cpu_s"] = sum(run["cpu"] for run in runs_of_cable)
        figures[f"stepped_{cable}_runs"] = len(runs_of_cable)
        # the agreement at the judged landing if it was stepped, else at the stepped code nearest to it
        landing = trained[FIRST_TRAINING[cable]]["ctle_code"]
        measured = stepped_codes_of(runs_of_cable)
        code = min(measured, key=lambda candidate: (abs(candidate - landing), candidate))
        for name, value in high_band_agreement(params, runs_of_cable, code).items():
            figures[f"{AGREEMENT_PREFIX[cable]}{name}"] = value
    return params, figures, trained, cpu, stepped


def outside(landing, stepped):
    # a landing that no run has stepped
    return landing not in stepped_codes_of(stepped)


def stepped_runs(setup, stepped, landings, flights, headroom_cable, tag):
    # One run a cable through its landing and two codes either side, leaving out codes already stepped, so that a
    # training that moves by two codes on the new model still lands on measured codes
    calls = []
    cables = []
    for cable, outcome in landings.items():
        wanted = stepped_codes(outcome["ctle_code"])
        codes = [code for code in wanted if code not in stepped_codes_of(stepped[cable])]
        if codes:
            cables.append(cable)
            calls.append((stepped_transient, setup, cable, codes, outcome["swing_code"], flights[cable],
                          cable == headroom_cable, tag))
    cpu = 0.0
    for cable, (result, spent) in zip(cables, side_by_side(calls)):
        result["landing"] = landings[cable]["ctle_code"]
        stepped[cable].append(result)
        cpu += spent
    return cpu


def fitted_training(setup, runs, stepped, trains):
    tables = {cable: response_tables(setup, runs_of_cable) for cable, runs_of_cable in stepped.items()}
    params, figures = fit_params(setup, runs, tables)
    params_path = setup.folder / "params.npz"
    params.save(params_path)
    return params, figures, train(setup, params_path, trains)


PADS = {"14": "pad14", "17": "pad17", "short": "pad_short"}
AGREEMENT_PREFIX = {"14": "ctle_", "17": "cable17_ctle_", "short": "short_ctle_"}
# the cables that bench blocks steps: the 17 dB cable takes the 14 dB cable's response
BLOCKS_CABLES = ("14", "short")


def main():
    setup = Setup()
    started = time.time()
    log(f"bench blocks, corner {setup.corner}, vdd {setup.vdd} V")
    params, figures, trained, cpu, stepped = block_runs(setup, TRAINS, BLOCKS_CABLES)
    figures.update(model_figures(setup, params, trained))
    direction, spent = detector_direction(setup, params, figures["best_code"], stepped["14"],
                                          stepped["14"][-1]["landing"])
    figures.update(direction)
    figures["block_runs_cpu_s"] = cpu + spent
    report(figures, started)


if __name__ == "__main__":
    main()
