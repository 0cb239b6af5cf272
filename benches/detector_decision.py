#!/usr/bin/env python3
# Detector full-decision check

import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import detector_sim  # noqa: E402
import spice  # noqa: E402
from measure import bits  # noqa: E402

LIMITS = ROOT / "signoff" / "beicap_rx.limits.toml"
RECORD = ROOT / "doc" / "detector_decision.txt"
OUT = ROOT / "build" / "detector_decision"
CELLS = ["bias", "det_swap", "band_filter_hp", "band_filter_lp", "rectifier", "det_comparator"]
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

UI = 1 / 12e9
WORD = detector_sim.WORD
PHASE_WORDS = 270             # default phase length, five time constants at ss
SAMPLES_PER_UI = 16
EDGE = 20e-12
CTLE_PPD = 0.28               # low-frequency amplitude, differential peak to peak
CTLE_POLE = 3e9               # residual loss left by a CTLE that boosts too little
LIMITER_PPD = 0.25
POLE_OHM = 1000
CONTROL_EDGE = 20e-12
MAX_STEPS = (5e-12, 3e-12)
STOP_AFTER_CLOCK = 0.5e-9


def log(message):
    print(f"detector-decision: {message}", flush=True)


# corner set-up, as signoff gives a command bench

def corner_values(name):
    try:
        limits = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"detector-decision: cannot read {LIMITS}: {error}")
    for corner in limits.get("corner", []):
        if corner.get("name") == name:
            return corner
    raise SystemExit(f"detector-decision: corner {name} is not in {LIMITS}")


def corner_setup(name):
    corner = corner_values(name)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("detector-decision: PDK_ROOT is not set")
    models = Path(pdk) / "asap7" / "models"
    model = models / "ngspice" / MODELS[corner["process"]]
    osdi = models / "osdi" / "bsimcmg.osdi"
    for path in (model, osdi):
        if not path.is_file():
            raise SystemExit(f"detector-decision: missing {path}")
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)

    # header, cells and start-up file, made like those of a signoff command bench
    params = corner["params"]
    header = [f"* {name} wire={params['wire']}", f".include {model}", ".option seed=1", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"] + [f".param {key}={value}" for key, value in params.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = []
    for cell in CELLS:
        path = ROOT / "circuits" / f"{cell}.sp"
        if not path.is_file():
            raise SystemExit(f"detector-decision: missing {path}")
        cells.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(cells))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")

    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_CORNER=name,
                      SPICE_USERINIT_DIR=str(folder))
    return spice.Setup()


# stimulus, one PRBS7 period repeated

def stimulus():
    # spectra of one period at the source EMFs, the same shaping as the bench sources below
    pattern = bits.prbs7(127).astype(int)
    count = len(pattern) * SAMPLES_PER_UI
    period = len(pattern) * UI
    ideal = np.repeat(pattern * 2.0 - 1, SAMPLES_PER_UI)
    freq = np.fft.rfftfreq(count, period / count)
    spectrum = np.fft.rfft(ideal) * np.sinc(freq * EDGE)
    spectra = {"limiter": spectrum * LIMITER_PPD / 2,
               "ctle": spectrum * CTLE_PPD / 2 / (1 + 1j * freq / CTLE_POLE)}
    return pattern, period, freq, spectra


def stimulus_lines(pattern, period, common):
    # The bits change half a UI into the period, so the repeated table has no edge at its ends.
    points = [(0.0, 2 * pattern[0] - 1)]
    for index in range(1, len(pattern)):
        if pattern[index] != pattern[index - 1]:
            boundary = (index + 0.5) * UI
            points += [(boundary - EDGE / 2, 2 * pattern[index - 1] - 1), (boundary + EDGE / 2, 2 * pattern[index] - 1)]
    first_edge = pattern[0] != pattern[-1]
    if first_edge:
        boundary = 0.5 * UI
        points = [(0.0, 2 * pattern[-1] - 1), (boundary - EDGE / 2, 2 * pattern[-1] - 1),
                  (boundary + EDGE / 2, 2 * pattern[0] - 1)] + points[1:]
    points.append((period, points[0][1]))
    table = " ".join(f"{t:.6e} {v:.0f}" for t, v in points)
    pole_cap = 1 / (2 * np.pi * POLE_OHM * CTLE_POLE)
    lines = [f"vnrz nrz 0 pwl({table}) r=0",
             f"rpole nrz nrzf {POLE_OHM}", f"cpole nrzf 0 {pole_cap:.5e}"]
    for name, node, amplitude, ohm, nets in (
            ("c", "nrzf", CTLE_PPD, detector_sim.CTLE_SOURCE_OHM, ("ctlep", "ctlen")),
            ("l", "nrz", LIMITER_PPD, detector_sim.LIMITER_SOURCE_OHM, ("lap", "lan"))):
        for net, sign in zip(nets, ("+", "-")):
            lines += [f"b{name}{net} {net}_s 0 v = {common:.4f} {sign} {amplitude / 4:.5f}*v({node})",
                      f"r{name}{net} {net}_s {net} {ohm}"]
    return lines


def control_line(name, vdd, high_from, high_to=None):
    points = [(0, 0), (high_from, 0), (high_from + CONTROL_EDGE, vdd)]
    if high_to is not None:
        points += [(high_to, vdd), (high_to + CONTROL_EDGE, 0)]
    table = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return [f"v{name} {name}_s 0 pwl({table})", f"r{name} {name}_s {name} {spice.CONTROL_SOURCE_OHM}"]


# prediction from the split

def mean_squares(setup, freq, spectra):
    # mean square at each rectifier input, from the source EMF through its own path
    responses, _, _, cpu = detector_sim.path_responses(setup, freq[1:])
    squares = {}
    for source, path in (("ctle", "a"), ("limiter", "b")):
        for band in ("hp", "lp"):
            shaped = np.concatenate([[0], spectra[source][1:] * responses[f"{band}_{path}_emf"]])
            wave = np.fft.irfft(shaped, n=2 * (len(freq) - 1))
            squares[(source, band)] = float(np.mean(wave ** 2))
    return squares, cpu


def predicted_change(gain, tau, ctle_square, limiter_square):
    # phase A settles from rest with the CTLE on pair 1, phase B from there with the signals swapped
    settled_a = gain * (ctle_square - limiter_square)
    at_release = settled_a * (1 - detector_sim.settle_error(tau, PHASE_WORDS))
    settled_b = -settled_a
    at_clock = settled_b + (at_release - settled_b) * detector_sim.settle_error(tau, PHASE_WORDS)
    return at_clock - at_release, settled_b - settled_a


# the full decision

def full_decision(setup, pattern, period):
    common = setup.vdd - 0.15
    release = PHASE_WORDS * WORD
    swap = release + WORD
    clock = swap + PHASE_WORDS * WORD
    stop = clock + WORD + STOP_AFTER_CLOCK
    lines = setup.prologue("detector: one full two-phase decision", ["detector"])
    lines += [".option method=gear", "vdd vdd 0 {vdd}", "vss vss 0 0"] + detector_sim.detector_bias_lines()
    lines += stimulus_lines(pattern, period, common)
    lines += control_line("swap", setup.vdd, swap)
    lines += [f"vaz az_s 0 pwl(0 {setup.vdd} {release:.6e} {setup.vdd} {release + CONTROL_EDGE:.6e} 0)",
              f"raz az_s az {spice.CONTROL_SOURCE_OHM}"]
    lines += control_line("clk", setup.vdd, clock, clock + WORD)
    lines += detector_sim.detector_instance("swap", "az", "clk")
    lines += ["cw_swap swap vss {1f*wire}", "cw_az az vss {1f*wire}", "cw_clk clk vss {1f*wire}",
              "cload_hp hp vss 2f", "cload_lp lp vss 2f"]
    names = ["r_hp1", "r_hp2", "r_lp1", "r_lp2", "hp", "lp"]
    probes = ["v(xdet.rhp1)", "v(xdet.rhp2)", "v(xdet.rlp1)", "v(xdet.rlp2)", "v(hp)", "v(lp)"]
    control = ["save " + " ".join(probes)]
    control_tail = [f"wrdata decision.txt {' '.join(probes)}", "rusage all", "echo lane-done", ".endc"]
    cpu = 0.0
    for attempt, max_step in enumerate(MAX_STEPS):
        transient = [".control", "set wr_singlescale", "option numdgt=8"] + control + \
                    [f"tran 1p {stop:.6e} 0 {max_step:.1e}"]
        try:
            cpu += spice.run_ngspice(setup, "detector_decision", lines + transient + control_tail)
            break
        except SystemExit:
            log_path = setup.folder / "detector_decision.log"
            if attempt == len(MAX_STEPS) - 1 or "Timestep too small" not in log_path.read_text():
                raise
            log(f"{setup.corner}: time step stalled at {max_step:.0e} s, run again")
    table = detector_sim.read_columns(setup.folder / "decision.txt", 1 + len(names))
    time_points = table[:, 0]
    if time_points[-1] < stop * 0.999:
        raise SystemExit(f"detector-decision: {setup.folder / 'decision.txt'} ends at {time_points[-1]:.4g} s")
    column = {name: table[:, 1 + index] for index, name in enumerate(names)}
    result = {"cpu": cpu}
    for band in ("hp", "lp"):
        difference = column[f"r_{band}1"] - column[f"r_{band}2"]
        at_release = float(np.interp(release, time_points, difference))
        at_clock = float(np.interp(clock, time_points, difference))
        result[f"{band}_change"] = at_clock - at_release
        level = column[band][-1]
        if setup.vdd * 0.2 < level < setup.vdd * 0.8:
            raise SystemExit(f"detector-decision: {band} ends at {level:.3f} V, not a logic level")
        result[f"{band}_bit"] = int(level > setup.vdd / 2)
    return result


def check_corner(name):
    started = time.process_time()
    setup = corner_setup(name)
    log(f"{name}: vdd {setup.vdd} V, phases of {PHASE_WORDS} words")
    pattern, period, freq, spectra = stimulus()

    gain, tau, cpu = detector_sim.rectifier_transfer(setup)
    squares, spent = mean_squares(setup, freq, spectra)
    cpu += spent
    offsets = detector_sim.residual_offset(setup, [0], scale=0.0)
    cpu += offsets[2]
    log(f"{name}: rectifier {gain:.2f} V/V2, tau {tau * 1e9:.1f} ns, nominal offsets "
        f"{offsets[0] * 1e3:+.2f} and {offsets[1] * 1e3:+.2f} mV")

    result = full_decision(setup, pattern, period)
    cpu += result["cpu"]
    rows = []
    for index, band in enumerate(("hp", "lp")):
        change, settled = predicted_change(gain, tau, squares[("ctle", band)], squares[("limiter", band)])
        offset = offsets[index]
        predicted = int(change > offset)
        rows.append({"band": band, "ctle_ms": squares[("ctle", band)], "limiter_ms": squares[("limiter", band)],
                     "settled": settled, "predicted_change": change, "offset": offset, "predicted_bit": predicted,
                     "full_change": result[f"{band}_change"], "full_bit": result[f"{band}_bit"],
                     "agree": predicted == result[f"{band}_bit"]})
        log(f"{name} {band}: split {change * 1e3:+.2f} mV against offset {offset * 1e3:+.2f} mV gives {predicted}, "
            f"full decision {result[f'{band}_change'] * 1e3:+.2f} mV gives {result[f'{band}_bit']}")
    return {"corner": name, "gain": gain, "tau": tau, "rows": rows, "deck_cpu": result["cpu"],
            "cpu": cpu + (time.process_time() - started)}


# record

def write_record(results):
    lines = ["Generated by benches/detector_decision.py (make detector-decision). Do not edit by hand.", "",
             "One full two-phase decision a corner against the prediction of the short-run split.",
             f"Stimulus: PRBS7 at 12 Gb/s with {EDGE * 1e12:.0f} ps edges. The CTLE input carries "
             f"{CTLE_PPD * 1e3:.0f} mVppd through a single pole at {CTLE_POLE / 1e9:.0f} GHz "
             f"from {detector_sim.CTLE_SOURCE_OHM} ohm, the limiter input {LIMITER_PPD * 1e3:.0f} mVppd "
             f"from {detector_sim.LIMITER_SOURCE_OHM} ohm.",
             f"Phases: {PHASE_WORDS} words with swap low and az high, az falls, swap rises one word later, "
             f"{PHASE_WORDS} words, then clk high for one word.",
             "Split: the filter responses and the rectifier gain give the settled difference, the time constant "
             "gives the settling error, and a short run without mismatch gives the offset. Changes are the "
             "pair 1 minus pair 2 rectifier difference at clk less that at az release.", ""]
    header = (f"{'corner':<7}{'band':<6}{'ctle ms V2':>12}{'lim ms V2':>12}{'gain V/V2':>11}{'tau ns':>8}"
              f"{'split mV':>10}{'offset mV':>11}{'split bit':>11}{'full mV':>9}{'full bit':>10}  result")
    lines.append(header)
    failed = False
    for result in results:
        if "error" in result:
            lines.append(f"{result['corner']:<7}failed: {result['error']}")
            failed = True
            continue
        for row in result["rows"]:
            verdict = "agree" if row["agree"] else "DISAGREE"
            failed |= not row["agree"]
            lines.append(f"{result['corner']:<7}{row['band']:<6}{row['ctle_ms']:>12.3e}{row['limiter_ms']:>12.3e}"
                         f"{result['gain']:>11.2f}{result['tau'] * 1e9:>8.1f}{row['predicted_change'] * 1e3:>10.2f}"
                         f"{row['offset'] * 1e3:>11.2f}{row['predicted_bit']:>11d}{row['full_change'] * 1e3:>9.2f}"
                         f"{row['full_bit']:>10d}  {verdict}")
    lines.append("")
    for result in results:
        if "error" not in result:
            lines.append(f"{result['corner']}: full-decision deck {result['deck_cpu'] / 60:.1f} CPU min, "
                         f"corner {result['cpu'] / 60:.1f} CPU min")
    RECORD.write_text("\n".join(lines) + "\n")
    return failed


def main():
    corners = sys.argv[1:] or ["tt", "ss", "ff"]
    results = []
    for name in corners:
        try:
            results.append(check_corner(name))
        except SystemExit as error:
            log(f"{name} failed: {error}")
            results.append({"corner": name, "error": str(error)})
    failed = write_record(results)
    log(f"wrote {RECORD.relative_to(ROOT)}")
    if failed:
        raise SystemExit("detector-decision: a corner failed or disagreed")


if __name__ == "__main__":
    main()
