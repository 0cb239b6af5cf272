#!/usr/bin/env python3
# Block runs for the link model

import json
import time

import numpy as np

import headroom
from spice import (BIAS_OUTPUTS, CODES, COMPOSITES, CONTROL_SOURCE_OHM, IREF, IREF_SOURCE_OHM, PERIOD, PI_CODES,
                   PRINT_STEP, ROOT, STEP, TX_EDGE, TX_EMF, TX_START, UI, Setup, bias_instance, clock_i_rising,
                   clock_lines, clock_load_lines, code_bits, ctle_therm_lines, iref_lines, log, pi_controls, report,
                   run_ngspice, side_by_side, supply_lines, swing_lines, transmitter_lines)
from linkmodel import channel, code_table
from linkmodel.code_table import LINE_NAMES
from measure import MeasureError, bits, margin, waves

FREQ_STEP = 10e6
FREQ_POINTS = 8000
SWING_CODES = 8
CLOCK_CODES = list(range(0, PI_CODES, 32))
TRANSIENT_CODES = (0, 31)
TRANSIENT_BITS = 64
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


LIMITER = ("xla ctlep ctlen lap lan swing2 swing1 swing0 ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_laoff "
           "vdd vss la")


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
    # sweep runs without the cables.
    lines = setup.prologue("blocks: AC of CTLE and limiter", ["ctle", "la"])
    lines += supply_lines(setup.vdd) + iref_lines() + bias_instance(["ibias_ctle", "ibias_mil", "ibias_la"])
    lines += ["vtxp txp_s 0 dc 0 ac 0.5", "vtxn txn_s 0 dc 0 ac 0.5 180", "rtxp txp_s txp 50", "rtxn txn_s txn 50",
              "cacp txp padp 100n", "cacn txn padn 100n"]
    lines += ctle_instance("", "padp", "padn", "ctlep", "ctlen") + [LIMITER]
    lines += ctle_therm_lines(setup.vdd, 0) + swing_lines(setup.vdd, swing_code)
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


# CTLE through the cable at full launch

def ctle_transient(setup, pattern, swing_code):
    # one PRBS7 period at each code, the code switched between them
    log(f"large-signal CTLE through the cable at codes {TRANSIENT_CODES[0]} and {TRANSIENT_CODES[1]}")
    lines = setup.prologue("blocks: CTLE through the cable", ["ctle", "la"])
    lines += supply_lines(setup.vdd) + iref_lines() + bias_instance(["ibias_ctle", "ibias_mil", "ibias_la"])
    lines += transmitter_lines(pattern) + ctle_instance("", "padp", "padn", "ctlep", "ctlen") + [LIMITER]
    lines += swing_lines(setup.vdd, swing_code)
    switch = transient_switch(setup)
    lines += stepped_code_lines(setup.vdd, TRANSIENT_CODES, [switch])
    stop = switch + TRANSIENT_BITS * UI
    lines += [".save v(padp) v(padn) v(ctlep) v(ctlen)"] + headroom.save_lines(transient_devices(setup, lines))
    lines += [".control", "set wr_singlescale", "option numdgt=8", f"tran {PRINT_STEP} {stop:.5e} 0 {STEP}",
              "remzerovec", "set wr_vecnames", f"wrdata {TRANSIENT_HEADROOM} all", "unset wr_vecnames",
              "let pad = v(padp)-v(padn)", "let out = v(ctlep)-v(ctlen)", "linearize pad out",
              "wrdata ctle_tran.txt pad out", "echo lane-done", ".endc"]
    cpu = run_ngspice(setup, "blocks_ctle_tran", lines)
    table = read_table(setup.folder / "ctle_tran.txt", ["pad", "out"])
    t, pad = table["pad"]
    _, out = table["out"]
    return {"t": t, "pad": pad, "ctle": out, "switch": switch}, cpu


TRANSIENT_HEADROOM = "ctle_tran_headroom.txt"


def transient_switch(setup):
    # the code changes once the first TRANSIENT_BITS bits have come through the cable
    return TX_START + TRANSIENT_BITS * UI + setup.flight_estimate


def transient_devices(setup, lines):
    texts = ["\n".join(lines), setup.cells] + [(ROOT / COMPOSITES[name]).read_text() for name in ("ctle", "la")]
    return headroom.devices(texts, "", "blocks_ctle_tran")


def transient_headroom(setup):
    # least headroom of each device over each code's half after the cable's flight
    deck = (setup.folder / "blocks_ctle_tran.sp").read_text().splitlines()
    listed = transient_devices(setup, deck)
    time, vectors = headroom.read_vectors(setup.folder / TRANSIENT_HEADROOM, "blocks_ctle_tran")
    switch = transient_switch(setup)
    spans = [(TX_START + setup.flight_estimate, switch), (switch, switch + TRANSIENT_BITS * UI)]
    return {code: headroom.least(listed, time, vectors, span, "blocks_ctle_tran")
            for code, span in zip(TRANSIENT_CODES, spans)}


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
    # The runs do not depend on each other, except the CTLE transient on the AC run, so they run side by
    # side, the longest first.
    clock, detector, ac_and_tran, swing, delay, vernier = side_by_side([
        (clock_delays, setup),
        (detector_runs, setup, frequency_grid(), DETECTOR_SEEDS),
        (ac_and_transient, setup, swing_code),
        (limiter_swing, setup),
        (data_path_delay, setup, 0.25),
        (sampler_vernier, setup)])
    runs = dict(ac_and_tran[0])
    runs["limiter_swing"] = swing[0]
    runs["limiter_delay"] = delay[0]
    codes, delays, edge_delays, _ = clock
    runs["clock"] = {"codes": codes, "data": delays, "edge": edge_delays}
    runs["sampler"] = {"instant": vernier[0], "resolution": vernier[1]}
    runs["detector"] = detector[0]
    cpu = clock[3] + detector[1] + ac_and_tran[1] + swing[1] + delay[1] + vernier[2]
    return runs, cpu


def ac_and_transient(setup, swing_code):
    runs = {}
    runs["ac"], cpu = ac_responses(setup, swing_code)

    # flight time from the code-0 pulse, for the length of the transient run
    ac = runs["ac"]
    setup.flight_estimate = cable_flight(ac["freq"], ac["pad14"], ac["ctle"][0])

    pattern = bits.prbs7(2 * TRANSIENT_BITS + int(setup.flight_estimate / UI) + 16)
    runs["ctle_tran"], spent = ctle_transient(setup, pattern, swing_code)
    runs["ctle_tran"]["pattern"] = pattern
    return runs, cpu + spent


def cable_flight(freq, pad, ctle_response):
    # peak of the CTLE-output pulse through the cable that the transient runs through
    t, pulse = channel.pulse_response(freq, pad * ctle_response, 2 * TX_EMF)
    return float(t[np.argmax(pulse)])


def transient_codes(tran):
    # each code's part of the transient, the second from a little before its switch
    t = tran["t"]
    for code, keep in zip(TRANSIENT_CODES, (t < tran["switch"], t > tran["switch"] - TRANSIENT_LEAD)):
        yield code, t[keep] - t[keep][0], tran["pad"][keep], tran["ctle"][keep]


# the model's parameters from this corner's runs

def fit_params(setup, runs):
    from linkmodel import fit
    from linkmodel.params import LinkParams

    ac = runs["ac"]
    freq = ac["freq"]

    # large-signal factor at the two transient codes, straight in code between them
    scales = []
    for code, t, pad, out in transient_codes(runs["ctle_tran"]):
        try:
            scales.append(fit.ctle_scale(t, pad, out, freq, ac["ctle"][code]))
        except fit.FitError as error:
            raise SystemExit(f"blocks: the CTLE transient at code {code} cannot be fitted: {error}")
    ctle_scale = np.interp(np.arange(CODES), TRANSIENT_CODES, scales)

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
        ctle=ac["ctle"],
        ctle_scale=ctle_scale, limiter_gain=limiter_gain, limiter_pole_hz=limiter_pole,
        limiter_swing=runs["limiter_swing"], limiter_delay=runs["limiter_delay"],
        hp_filter=detector["hp_filter"], lp_filter=detector["lp_filter"],
        rectifier_gain=abs(detector["rectifier_gain"]), rectifier_tau=detector["rectifier_tau"],
        detector_offset_hp=sign * detector["offset_hp"], detector_offset_lp=sign * detector["offset_lp"],
        sampler_offset=0.0, sampler_aperture=sampler["resolution"], clock_delay=clock_delay,
        tx_emf=2 * TX_EMF)
    figures = {"fit_ctle_scale_code0": scales[0], "fit_ctle_scale_code31": scales[1],
               "fit_limiter_gain": limiter_gain, "fit_limiter_pole_ghz": limiter_pole / 1e9,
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


TRANSIENT_LEAD = 1e-9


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


# the transistor detector's direction through the cable

DIRECTION_STEP = 4           # codes either side of the best eye
DIRECTION_SETTLE_BITS = 24   # the code step's own transient has died down
DIRECTION_DECISIONS = 8      # alternating swap from rest; the last two are judged
PRBS7_BITS = 127
DIRECTION_SAMPLES_PER_UI = 32


def direction_codes(best):
    # best-eye code minus and plus the step, kept inside the range, the best code itself left out
    codes = {min(max(best + step, 0), CODES - 1) for step in (-DIRECTION_STEP, DIRECTION_STEP)}
    return sorted(codes - {best})


def direction_windows(flight, count):
    # one settle and one PRBS7 period a code, the code switched as the segment's first bit arrives
    segment = (DIRECTION_SETTLE_BITS + PRBS7_BITS) * UI
    switches = [TX_START + flight + index * segment for index in range(count)]
    windows = [(start + DIRECTION_SETTLE_BITS * UI, start + segment) for start in switches]
    return switches, windows


def period_power(t, wave, window, freq, band_filter):
    # mean square after a band filter, of one whole PRBS7 period resampled on a uniform grid
    from linkmodel import detector
    start, stop = window
    if t[0] > start or t[-1] < stop:
        raise SystemExit(f"blocks: run blocks_direction covers {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns, "
                         f"not its window of {start * 1e9:.2f} to {stop * 1e9:.2f} ns, so it ends before the decision")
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


def detector_direction(setup, params, best, swing_code):
    import detector_sim
    from linkmodel import detector
    from linkmodel.lane import LaneModel
    from linkmodel.constants import WORD

    codes = direction_codes(best)
    log(f"transistor detector through the cable at codes {', '.join(map(str, codes))} around the best eye at "
        f"{best}, swing {swing_code}")
    switches, windows = direction_windows(setup.flight_estimate, len(codes))
    stop = windows[-1][1] + UI
    pattern = bits.prbs7(int((stop - TX_START) / UI) + 16)

    lines = setup.prologue("blocks: CTLE and limiter through the cable around the best eye", ["ctle", "la"])
    lines += supply_lines(setup.vdd) + iref_lines() + bias_instance(["ibias_ctle", "ibias_mil", "ibias_la"])
    lines += transmitter_lines(pattern) + ctle_instance("", "padp", "padn", "ctlep", "ctlen") + [LIMITER]
    lines += swing_lines(setup.vdd, swing_code)
    lines += stepped_code_lines(setup.vdd, codes, switches[1:])
    lines += [".control", "set wr_singlescale", "option numdgt=8", f"tran {PRINT_STEP} {stop:.5e} 0 {STEP}",
              "let ctle = v(ctlep)-v(ctlen)", "let limiter = v(lap)-v(lan)", "linearize ctle limiter",
              "wrdata direction.txt ctle limiter", "echo lane-done", ".endc"]
    cpu = run_ngspice(setup, "blocks_direction", lines)
    table = read_table(setup.folder / "direction.txt", ["ctle", "limiter"])
    t, ctle_out = table["ctle"]
    _, limiter_out = table["limiter"]

    # Each path's filters from its own port, since the swap steers the CTLE to pair 1 and the limiter to pair 2.
    freq = params.freq
    paths, _, _, spent = detector_sim.path_responses(setup, freq)
    cpu += spent
    model = LaneModel(params)
    duration = model.phase_words * WORD
    figures = {}
    misses = 0
    judged = 0
    for code, window in zip(codes, windows):
        ctle_hp = period_power(t, ctle_out, window, freq, paths["hp_a"])
        limiter_hp = period_power(t, limiter_out, window, freq, paths["hp_b"])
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
        log(f"code {code}: settled hp difference {difference * 1e3:+.2f} mV (model {model_difference * 1e3:+.2f} mV) "
            f"against offset {params.detector_offset_hp * 1e3:+.2f} mV; steps "
            f"{', '.join('down' if down else 'up' for down in downs)}, wanted {'down' if wanted else 'up'}")
    figures["direction_decisions"] = judged
    figures["direction_misses"] = misses
    return figures, cpu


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


def train(setup, params_path, trains):
    from cosim import runner

    cases = [{"name": f"train_{name}", "kind": "train", "params_path": str(params_path), "start_code": start,
              "ppm": ppm, "cable": cable, "max_words": TRAIN_WORDS}
             for name, start, ppm, cable in trains]
    log(f"logic in Icarus around the model: {', '.join(name for name, *_ in trains)}")
    results = runner.run_cases(setup.folder / "rtl_build", cases, setup.folder / "train.cases.json",
                               setup.folder / "train.log")
    trained = {}
    for (name, *_), result in zip(trains, results):
        if not result.get("passed") or "train" not in result:
            raise SystemExit(f"blocks: training case {name} failed: {result.get('message', 'no result')} "
                             f"(see {setup.folder / 'train.log'})")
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

def block_runs(setup, trains):
    """Every block run at the corner, the model's fit from them and the trainings on the logic."""
    # Read the code table before any run starts, because a faulty table would otherwise stop the bench only
    # once the runs beside the CTLE's had spent their time.
    code_table.read_table()
    log(f"CTLE lines from {code_table.TABLE.relative_to(ROOT)}")
    runs, cpu = characterise(setup, SWING_CODE)
    params, figures = fit_params(setup, runs)
    params_path = setup.folder / "params.npz"
    params.save(params_path)
    trained = train(setup, params_path, trains)
    return params, figures, trained, cpu


def main():
    setup = Setup()
    started = time.time()
    log(f"bench blocks, corner {setup.corner}, vdd {setup.vdd} V")
    params, figures, trained, cpu = block_runs(setup, TRAINS)
    figures.update(model_figures(setup, params, trained))
    direction, spent = detector_direction(setup, params, figures["best_code"], trained["from0"]["swing_code"])
    figures.update(direction)
    figures["block_runs_cpu_s"] = cpu + spent
    report(figures, started)


if __name__ == "__main__":
    main()
