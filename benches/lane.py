#!/usr/bin/env python3
# Lane bench

import os
import re
import time
from pathlib import Path

import numpy as np

import blocks
import headroom
from spice import (CLOCK_START, IREF, KLU_OPTION, LOAD_BIASES, LOAD_COMPOSITES, PERIOD, PI_CODES, ROOT, SPARSE_OPTION,
                   TX_EMF, TX_START, UI, Setup, bias_instance, ctle_load_lines, ctle_therm_lines, iref_lines, log,
                   pi_lines, report, run_ngspice, side_by_side, supply_lines, swing_lines, transmitter_lines,
                   transmitter_sources)
from measure import MeasureError, bits, energy, eye, margin, waves

DECK = ROOT / "benches" / "lane.sp"
SETUP_INCLUDE = "lane_setup.spice"
STIMULUS_INCLUDE = "lane_stimulus.spice"
HEADROOM_INCLUDE = "lane_headroom.spice"
HEADROOM_WAVES = "lane_headroom.txt"
WAVES = "lane.txt"
COMPOSITES = ["ctle", "la", "pi", "detector", "rx_lane"]

MIN_BITS = 254
COMPARED_WORDS = MIN_BITS // 8 + 2
SETTLE_BITS = 24      # the ISI of the idle start has died down
PIPELINE = 1.4e-9     # sampler to demux output, with margin

# The deck's cable carries 48 UI (4 ns) less pure delay in its T line than the cable of the block runs and the
# model, so that the deck does not run the whole lane for 4 ns before the first bit arrives. 48 UI is three word
# periods, so the bits meet the clocks and the word boundaries at the same phase as through the whole cable. The
# echo between the receiver and the loss ladder comes 2.4 UI after the cursor instead of 98 UI (channel README).
WORD = 16 * UI
CABLE_TRIM = 48 * UI

# delay per metre of coax_side, in all and in its T line
CABLE_DELAY = 4.6e-9
LINE_DELAY = 4.1e-9

# A cable shorter than about 0.98 m holds less than 48 UI in its T line, so its trim is the whole words that the
# line holds. The line keeps at least 1 ps, so that rounding never leaves it a zero or negative delay.
LINE_LEFT = 1e-12

# The deck's length is fixed for each cable so that a hand run at any corner repeats the bench's waveforms.
# Bench lane at tt put the model's flight at 4.78 ns through the 14 dB cable and 5.77 ns through the 17 dB
# cable, and the CTLE code moves it by 13 ps. The cable model has no corner, so the bounds leave about 0.2 ns
# for the CTLE's delay at the other corners. The deck's bounds are these less the trim.
BENCH_CABLES = {"14": "coax14", "17": "coax17"}
FLIGHT_BOUND = {"14": 5.0e-9 - CABLE_TRIM, "17": 6.0e-9 - CABLE_TRIM}

# the model's cables by name, each with its subcircuit in channel/coax.sp and the training that bench lane runs on it
CABLE_SUBCIRCUITS = dict(BENCH_CABLES, short="coax_short")
CABLE_TRAINING = {"14": "from0", "17": "cable17", "short": "short_from0"}

# Any other cable is bounded by its whole delay plus 0.4 ns. That is the least that the two bounds above leave over
# their cables' delays (0.4 ns at 1 m, 0.42 ns at 1.213 m), so the rule is never looser than theirs.
FLIGHT_MARGIN = 0.4e-9
COAX = ROOT / "channel" / "coax.sp"

# supply monitors in rx_lane.sp: pad load, CTLE, limiter, detector, clock path, samplers, dividers and demux, bias
SUPPLY_GROUPS = ("term", "ctle", "la", "det", "clk", "samp", "div", "bias")
DATA_OUTPUTS = [f"q{stream}_{n}" for stream in ("d0", "d180") for n in (3, 2, 1, 0)]

# demux handovers: (label, data nets, capture clock net, capture edge rising); the second stage runs on pd,
# two inverters behind c1p5, and the word latches shut on c1p5_data rising, the tightest hold
HANDOVERS = [("stage1", ["d"], "c3", None), ("stage2", ["a4", "b2"], "pd", None),
             ("final", ["af4", "bf4", "ar2", "br2"], "c1p5_data", False),
             ("word", ["af4", "bf4", "ar2", "br2"], "c1p5_data", True)]
DEMUXES = ("d0", "d180", "e90", "e270")


def probe(stream, net):
    # every demux takes c1p5_data from the lane's c1p5d
    return "c1p5d" if net == "c1p5_data" else f"{stream}_{net}"


def signals_read():
    names = ["ctle", "limiter", "clkd", "clkdb", "c1p5d", "idd"] + [f"i_{group}" for group in SUPPLY_GROUPS]
    names += DATA_OUTPUTS
    for stream in DEMUXES:
        for _, nets, clock, _ in HANDOVERS:
            names += [probe(stream, net) for net in nets + [clock]]
    return list(dict.fromkeys(names))


def stop_time(flight):
    # the last compared word, from the flight time, the settling bits and the demux pipeline
    stop = flight + SETTLE_BITS * UI + PIPELINE + COMPARED_WORDS * 8 * UI
    return float(f"{stop:.5e}")


def bits_to_send(bound):
    return int(np.ceil((stop_time(bound) - TX_START) / UI)) + 8


def sent_bits(cable, source=COAX):
    return bits_to_send(DeckCable(cable, source).bound)


# the deck's cable

def cable_trim(length):
    # whole words of the T line's delay, at most three
    words = int((LINE_DELAY * length - LINE_LEFT) // WORD)
    return min(max(words, 0), round(CABLE_TRIM / WORD)) * WORD


def flight_bound(length, trim):
    return CABLE_DELAY * length + FLIGHT_MARGIN - trim


def leg_length(subcircuit, source):
    # read the length of the two coax_side legs, each of which must take the cable's trim
    text = source.read_text()
    body = None
    for line in deck_lines(text):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[:2] == [".subckt", subcircuit.lower()]:
            if not any(word.startswith("trim=") for word in words[2:]):
                raise SystemExit(f"lane: {subcircuit} in {source} takes no parameter trim")
            body = []
        elif body is not None and words[0] == ".ends":
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise SystemExit(f"lane: {source} defines no cable {subcircuit}")

    lengths = []
    for words in body:
        if not words[0].startswith("x") or "coax_side" not in words:
            raise SystemExit(f"lane: {subcircuit} in {source} holds {' '.join(words)}, not a coax_side leg")
        given = dict(word.split("=", 1) for word in words if "=" in word)
        if given.get("trim") != "{trim}":
            raise SystemExit(f"lane: leg {words[0]} of {subcircuit} does not take trim={{trim}}")
        try:
            lengths.append(float(given.get("len", "1")))
        except ValueError:
            raise SystemExit(f"lane: leg {words[0]} of {subcircuit} has len={given['len']}, not a number in metres")
    if len(lengths) != 2 or lengths[0] != lengths[1] or lengths[0] <= 0:
        raise SystemExit(f"lane: {subcircuit} in {source} needs two coax_side legs of one length, not {lengths}")
    return lengths[0]


class DeckCable:
    """A bench cable by its loss (14 or 17), or any cable of two coax_side legs by its subcircuit name."""

    def __init__(self, cable, source=COAX):
        self.bench = cable in BENCH_CABLES
        self.subcircuit = CABLE_SUBCIRCUITS.get(cable, cable)
        self.label = f"the {cable} dB cable" if self.bench else f"cable {self.subcircuit}"
        if cable == "short":
            self.label = "the short assembly"
        self.source = Path(source).resolve()
        self.length = leg_length(self.subcircuit, self.source)
        self.trim = cable_trim(self.length)
        if self.bench:
            self.bound = FLIGHT_BOUND[cable]
            if self.trim != CABLE_TRIM:
                raise SystemExit(f"lane: {self.subcircuit} of {self.length} m leaves a trim of "
                                 f"{self.trim / UI:.0f} UI, not the {CABLE_TRIM / UI:.0f} UI of its flight bound")
        else:
            self.bound = flight_bound(self.length, self.trim)


# the deck and its includes

def deck_lines(text):
    # join continuation lines
    return headroom.joined_lines(text)


def deck_names(text):
    for line in deck_lines(text):
        words = line.split()
        if words[:2] == ["wrdata", WAVES]:
            return words[2:]
    raise SystemExit(f"lane: {DECK} writes no {WAVES}")


def check_cells(setup):
    # every subcircuit that the composite levels instantiate must come from the cells or the composites
    defined = set()
    used = {}
    for path in [setup.cells_path] + [ROOT / "circuits" / f"{name}.sp" for name in COMPOSITES]:
        for line in deck_lines(path.read_text()):
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                defined.add(words[1].lower())
            elif words[0][0].lower() == "x" and path != setup.cells_path:
                model = [word for word in words[1:] if "=" not in word][-1].lower()
                used.setdefault(model, path.name)
    missing = sorted(name for name in used if name not in defined)
    if missing:
        raise SystemExit(f"lane: {setup.netlist} lacks {', '.join(f'{name} (used in {used[name]})' for name in missing)}")


def write_setup_include(setup):
    lines = ["* corner, cells, composite levels and cables of this run"] + setup.includes(COMPOSITES)
    (setup.folder / SETUP_INCLUDE).write_text("\n".join(lines) + "\n")


def write_stimulus_include(setup, cable, ctle_code, swing_code, pi_code, source=COAX):
    deck = DeckCable(cable, source)
    pattern = bits.prbs7(bits_to_send(deck.bound))
    lines = [f"* CTLE code {ctle_code}, swing code {swing_code}, interpolator code {pi_code} "
             f"(edge {(pi_code + 32) % PI_CODES}), PRBS7 through {deck.label}",
             f".param lane_stop = {stop_time(deck.bound):.5e}", "",
             f"* cable, its T line {deck.trim / UI:.0f} UI short"]
    # include a cable from another file
    if not deck.bench:
        lines.append(f".include {deck.source}")
    lines += [".subckt lane_cable inp inn outp outn",
              f"xcoax inp inn outp outn {deck.subcircuit} trim={deck.trim:.5e}", ".ends", "",
              "* code levels"]
    lines += ctle_therm_lines(setup.vdd, ctle_code) + swing_lines(setup.vdd, swing_code)
    lines += pi_lines(setup.vdd, pi_code)
    lines += ["", f"* transmitter, {len(pattern)} bits from {TX_START * 1e12:.0f} ps"] + transmitter_sources(pattern)
    (setup.folder / STIMULUS_INCLUDE).write_text("\n".join(lines) + "\n")
    return pattern


def lane_devices(setup):
    texts = [DECK.read_text(), setup.cells] + [(ROOT / "circuits" / f"{name}.sp").read_text() for name in COMPOSITES]
    return headroom.devices(texts, "xlane.", "lane")


def write_headroom_include(setup):
    lines = ["* drain and source of the CTLE's and limiter's tail and input devices, and their saturation voltage"]
    lines += headroom.save_lines(lane_devices(setup))
    (setup.folder / HEADROOM_INCLUDE).write_text("\n".join(lines) + "\n")


def run_lane_deck(setup, cable, ctle_code, swing_code, pi_code):
    # copy the deck as it stands beside its includes, so that it can be run again by hand from the folder
    text = DECK.read_text()
    names = deck_names(text)
    missing = [name for name in signals_read() if name not in names]
    if missing:
        raise SystemExit(f"lane: {DECK} writes no {', '.join(missing)} into {WAVES}")
    write_setup_include(setup)
    write_headroom_include(setup)
    pattern = write_stimulus_include(setup, cable, ctle_code, swing_code, pi_code)
    log(f"deck {stop_time(DeckCable(cable).bound) * 1e9:.1f} ns, {len(pattern)} bits sent, codes ctle {ctle_code}, "
        f"swing {swing_code}, pi {pi_code}")
    cpu = run_ngspice(setup, "lane", text.splitlines())
    try:
        table = waves.read_wrdata(setup.folder / WAVES, names)
    except MeasureError as error:
        raise SystemExit(f"lane: {error}")
    return pattern, table, cpu


# analysis

def handover_margins(setup, table, window):
    figures = {}
    level = setup.vdd / 2
    for stream in DEMUXES:
        for label, nets, clock, rising in HANDOVERS:
            tk, vk = table[probe(stream, clock)]
            edges = margin.crossings(tk, vk, level, rising=rising)
            edges = edges[(edges > window[0]) & (edges < window[1])]
            changes = []
            for net in nets:
                td, vd = table[probe(stream, net)]
                changes.append(margin.crossings(td, vd, level))
            changes = np.sort(np.concatenate(changes))
            setup_ps, hold_ps = margin.capture_margin(changes, edges)
            figures[f"demux_{stream}_{label}_setup_ps"] = setup_ps
            figures[f"demux_{stream}_{label}_hold_ps"] = hold_ps
    return figures


def analyse(setup, table, pattern, window):
    figures = {}
    t, ctle = table["ctle"]
    first_bit = window[0]

    # bits through the demultiplexers, taken where the logic takes them: c1p5d rising, q0 oldest
    tc, c1p5 = table["c1p5d"]
    capture = margin.crossings(tc, c1p5, setup.vdd / 2, rising=True)
    capture = capture[capture > first_bit + PIPELINE]
    streams = {}
    for stream in ("d0", "d180"):
        words = []
        for n in (0, 1, 2, 3):
            tq, vq = table[f"q{stream}_{n}"]
            words.append(np.interp(capture, tq, vq) > setup.vdd / 2)
        streams[stream] = np.array(words).T
    best = None
    for order in (("d0", "d180"), ("d180", "d0")):
        received = np.stack([streams[order[0]], streams[order[1]]], axis=2).reshape(-1).astype(int)
        try:
            errors, compared, lag = bits.compare(pattern, received, MIN_BITS)
        except MeasureError as error:
            raise SystemExit(f"lane: bit comparison failed: {error}")
        if best is None or errors < best[0]:
            best = (errors, compared, lag)
    figures["prbs_errors"] = best[0]
    figures["prbs_bits"] = best[1]

    # CTLE-output eye over the compared span
    opening = eye.eye_opening(t, ctle, UI, window[0], window[1], sent=pattern)
    figures["ctle_eye_mv"] = opening["height"] * 1e3
    figures["ctle_eye_ui"] = opening["width"]

    # data sampler margin each side
    tl, limiter = table["limiter"]
    data_crossings = margin.crossings(tl, limiter, 0.0)
    data_crossings = data_crossings[data_crossings > window[0]]
    edges = []
    for name in ("clkd", "clkdb"):
        tk, vk = table[name]
        rising = margin.crossings(tk, vk, setup.vdd / 2, rising=True)
        edges.append(rising[(rising > window[0]) & (rising < window[1] - UI)])
    early, late = margin.sampler_margin(data_crossings, np.sort(np.concatenate(edges)), UI)
    figures["sampler_early_ps"] = early
    figures["sampler_late_ps"] = late

    # energy from the supply and the reference
    ti, current = table["idd"]
    received = int((window[1] - window[0]) / UI)
    supply = energy.energy_per_bit(ti, -current, setup.vdd, window[0], window[0] + received * UI, received)
    reference = IREF * setup.vdd * UI * 1e12
    figures["energy_pj_per_bit"] = supply + reference

    # supply current of each block group, and what the groups leave of the whole
    total = 0.0
    for group in SUPPLY_GROUPS:
        tg, drawn = table[f"i_{group}"]
        try:
            average = energy.average_power(tg, drawn, window[0], window[0] + received * UI)
        except MeasureError as error:
            raise SystemExit(f"lane: supply current of {group}: {error}")
        figures[f"supply_{group}_ma"] = average * 1e3
        total += average
    whole = energy.average_power(ti, -current, window[0], window[0] + received * UI)
    figures["supply_total_ma"] = whole * 1e3
    figures["supply_unassigned_ma"] = (whole - total) * 1e3

    figures.update(handover_margins(setup, table, window))
    return figures


def model_agreement(params, model, ctle_code, pi_code, pattern, table, window, figures, instant, trim):
    # the model's CTLE-output eye over the same bits and window as the transistors', through the whole cable
    t, _ = table["ctle"]
    wave = model.ctle_waveform(ctle_code, pattern, t + trim)
    inside = (t >= window[0]) & (t <= window[1])
    if not np.all(np.isfinite(wave[inside])):
        raise MeasureError("the model's CTLE waveform does not cover the lane's window")
    opening = eye.eye_opening(t, np.nan_to_num(wave), UI, window[0], window[1], sent=pattern)
    result = {"model_ctle_eye_mv": opening["height"] * 1e3, "model_ctle_eye_ui": opening["width"]}
    result["model_height_error_pct"] = abs(opening["height"] * 1e3 - figures["ctle_eye_mv"]) / figures["ctle_eye_mv"] * 100
    result["model_width_error_pct"] = abs(opening["width"] - figures["ctle_eye_ui"]) / figures["ctle_eye_ui"] * 100

    # the model's data sampler margin: its limiter-input crossings against its clock crossings
    crossings = margin.crossings(t[inside], wave[inside], 0.0) + params.limiter_delay
    first = CLOCK_START + params.clock_delay[pi_code] - instant
    count = int((window[1] - first) / PERIOD)
    edges = first + PERIOD * np.arange(count)
    edges = np.sort(np.concatenate([edges, edges + UI]))
    edges = edges[(edges > window[0]) & (edges < window[1] - UI)]
    early, late = margin.sampler_margin(crossings, edges, UI)
    result["model_sampler_early_ps"] = early
    result["model_sampler_late_ps"] = late
    return result


def headroom_figures(setup, window, ctle_code, stepped):
    # least headroom through the cable at codes 0 and 31 of the stepped run and at the adapted code in the lane
    columns = {f"code {code}": least for code, least in blocks.stepped_headroom(setup, stepped).items()}
    time, vectors = headroom.read_vectors(setup.folder / HEADROOM_WAVES, "lane")
    columns[f"adapted {ctle_code}"] = headroom.least(lane_devices(setup), time, vectors, window, "lane")
    worst = headroom.report_table(columns)
    names = [f"headroom_code{code}_mv" for code in (0, blocks.CODES - 1)] + ["headroom_adapted_mv"]
    figures = {name: worst[label][0] for name, label in zip(names, columns)}
    figures["headroom_mv"] = min(figures.values())

    # the same least figures by group of devices
    for key, (least, _, _) in headroom.report_groups(columns).items():
        figures[f"headroom_{key}_mv"] = least
    return figures


def within(table, stop):
    # the record up to the last compared word
    clipped = {}
    for name, (t, values) in table.items():
        keep = t <= stop
        clipped[name] = (t[keep], values[keep])
    return clipped


def transistor_lane(setup, cable, params, trained, instant, stepped):
    from linkmodel.lane import LaneModel

    ctle_code, swing_code, pi_code = trained["ctle_code"], trained["swing_code"], trained["pi_code"]
    log(f"transistor lane at the logic's codes: ctle {ctle_code}, swing {swing_code}, pi {pi_code}")
    model = LaneModel(params, cable=cable)
    pulse_t, pulse = model.ctle_pulse(ctle_code)
    # the model's flight through the deck's cable
    deck = DeckCable(cable)
    flight = TX_START + float(pulse_t[np.argmax(pulse)]) - deck.trim
    if flight > deck.bound:
        raise SystemExit(f"lane: the model's flight of {flight * 1e9:.2f} ns through the deck's cable is past the "
                         f"deck's bound of {deck.bound * 1e9:.2f} ns for {deck.label}")

    # the compared bits start from the model's flight, and the deck runs on past them
    stop = stop_time(flight)
    log(f"flight {flight * 1e9:.2f} ns, bits compared up to {stop * 1e9:.1f} ns")
    pattern, table, lane_cpu = run_lane_deck(setup, cable, ctle_code, swing_code, pi_code)
    table = within(table, stop)
    window = (flight + SETTLE_BITS * UI, min(stop, table["ctle"][0][-1]))
    try:
        figures = analyse(setup, table, pattern, window)
        figures.update(model_agreement(params, model, ctle_code, pi_code, pattern, table, window, figures, instant,
                                       deck.trim))
    except MeasureError as error:
        raise SystemExit(f"lane: measurement failed: {error}")
    figures.update(headroom_figures(setup, window, ctle_code, stepped))
    figures["ctle_code"] = ctle_code
    figures["swing_code"] = swing_code
    figures["pi_code"] = pi_code
    figures["pi_code_edge"] = (pi_code + 32) % PI_CODES
    figures["flight_ns"] = flight * 1e9
    figures["lane_deck_cpu_s"] = lane_cpu
    return figures


# large-signal boost at the trained CTLE code, read as bench ctle reads it at codes 0 and 31

# 16 zeros, an isolated one, 24 zeros, a 7-bit run and 6 zeros
BOOST_PATTERN = [0] * 16 + [1] + [0] * 24 + [1] * 7 + [0] * 6
BOOST_LAUNCHES = (("ls", TX_EMF), ("lin", TX_EMF / 16))
BOOST_LEVELS = ("base1", "peak", "base2", "level")
BOOST_SWING_CODE = 0

# These lines must stay as they stand in benches/ctle.sp, so that both benches give the same figure at code 31.
BOOST_MEASURE = [
    "tran 1p 9.4n 0 3p",
    "let out = v(ctlep) - v(ctlen)",
    "meas tran base1 avg out from=5.6n to=5.95n",
    "meas tran peak max out from=5.95n to=6.6n",
    "let threshold = peak - 0.002 * (peak - base1)",
    "meas tran tpeak when out=$&threshold rise=1 td=5.95n",
    "let at_end = tpeak + 2.5833n",
    "let from_end = at_end - 10p",
    "let to_end = at_end + 10p",
    "meas tran base2 avg out from=7.5n to=8.0n",
    "meas tran level avg out from=$&from_end to=$&to_end",
]


def shifted_measure(shift):
    # the boost's windows earlier by a shorter cable's flight, the windows that follow the peak left as they are
    def earlier(match):
        return f"{match.group(1)}={float(match.group(2)) - shift * 1e9:.4f}n"

    lines = [re.sub(r"\b(from|to|td)=([\d.]+)n", earlier, line) for line in BOOST_MEASURE]
    lines[0] = re.sub(r"^tran 1p ([\d.]+)n", lambda match: f"tran 1p {float(match.group(1)) - shift * 1e9:.4f}n",
                      lines[0])
    return lines


def boost_lines(setup, code, launch, cable="14", shift=0.0):
    lines = setup.prologue(f"lane: large-signal boost at CTLE code {code}, {launch} V launch, through "
                           f"{blocks.CABLE_NAMES[cable]}", ["ctle"] + LOAD_COMPOSITES)

    # Use the Sparse solver from the start, as bench ctle does, because KLU lost this circuit's operating point at
    # ss and -40 C once the bias cell was in.
    lines = [SPARSE_OPTION if line == KLU_OPTION else line for line in lines]

    lines += supply_lines(setup.vdd) + iref_lines() + bias_instance(["ibias_ctle", "ibias_mil"] + LOAD_BIASES)
    lines += transmitter_lines(BOOST_PATTERN, cable=blocks.CABLE_TAGS[cable], emf=launch)
    lines += blocks.ctle_instance("", "padp", "padn", "ctlep", "ctlen")
    lines += ["cw_padp padp vss {1f*wire}", "cw_padn padn vss {1f*wire}"]
    lines += ctle_load_lines(setup.vdd, BOOST_SWING_CODE)
    lines += ctle_therm_lines(setup.vdd, code)
    measure = BOOST_MEASURE if shift == 0 else shifted_measure(shift)
    lines += [".control"] + measure + [f'echo "boost_{name} = $&{name}"' for name in BOOST_LEVELS]
    lines += ["echo lane-done", ".endc"]
    return lines


def boost_levels(text):
    levels = {}
    for name in BOOST_LEVELS:
        found = re.findall(rf"^\s*boost_{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the log holds {len(found)} values of boost_{name}, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"boost_{name} reads {found[0]!r}, not a number")
        if not np.isfinite(value):
            raise MeasureError(f"boost_{name} is {found[0]}")
        levels[name] = value
    return levels


def boost_db(levels):
    # the isolated bit's peak over the run's last bit, each from the zero level before it
    bit = levels["peak"] - levels["base1"]
    run = levels["level"] - levels["base2"]
    if bit <= 0 or run <= 0:
        raise MeasureError(f"the isolated bit rises {bit * 1e3:.3g} mV and the run {run * 1e3:.3g} mV over their "
                           "zero levels")
    return float(20 * np.log10(bit / run))


def boost_run(setup, code, name, launch, cable="14", shift=0.0, tag=""):
    run = f"lane_boost_{name}{tag}" if cable == "14" else f"lane_boost_{cable}_{name}{tag}"
    cpu = run_ngspice(setup, run, boost_lines(setup, code, launch, cable, shift))
    try:
        boost = boost_db(boost_levels((setup.folder / f"{run}.log").read_text(errors="replace")))
    except MeasureError as error:
        raise SystemExit(f"lane: {run}: {error}")
    return boost, cpu


def large_signal_boost(setup, code, cable="14", shift=0.0, tag=""):
    launches = " and ".join(f"{launch} V" for _, launch in BOOST_LAUNCHES)
    log(f"large-signal boost at CTLE code {code} through {blocks.CABLE_NAMES[cable]}, launches of {launches}, "
        f"windows {shift * 1e12:.0f} ps earlier than the 14 dB cable's")
    (ls, ls_cpu), (lin, lin_cpu) = side_by_side([(boost_run, setup, code, name, launch, cable, shift, tag)
                                                  for name, launch in BOOST_LAUNCHES])
    log(f"boost at code {code}: {ls:.3f} dB large-signal, {lin:.3f} dB linear, drop {lin - ls:.3f} dB")
    prefix = "" if cable == "14" else f"{cable}_"
    return {f"{prefix}ls_boost_adapted_db": ls, f"{prefix}lin_boost_adapted_db": lin,
            f"{prefix}ls_boost_drop_adapted_db": lin - ls, f"{prefix}ls_boost_code_adapted": code,
            f"{prefix}ls_boost_cpu_s": ls_cpu + lin_cpu}


def window_shift(reference, flight):
    # round the shift of a cable's boost windows against the 14 dB cable's to the picosecond
    return round(reference - flight, 12)


# large-signal drop at every CTLE code through the 14 dB cable and the short assembly

SWEEP_CABLES = ("14", "short")
SWEEP_TABLE = "ls_boost_drop_codes.txt"


def sweep_codes(text):
    # read all, or CTLE codes in the order given
    if text.strip() == "all":
        return list(range(blocks.CODES))
    words = text.split()
    if not words or not all(re.fullmatch(r"\d+", word) for word in words):
        raise SystemExit(f"lane: LANE_LARGE_SIGNAL must be all or CTLE codes from 0 to {blocks.CODES - 1}, "
                         f"not {text!r}")
    codes = [int(word) for word in words]
    for code in codes:
        if code >= blocks.CODES:
            raise SystemExit(f"lane: LANE_LARGE_SIGNAL gives CTLE code {code}, past its range of 0 to "
                             f"{blocks.CODES - 1}")
    if len(set(codes)) != len(codes):
        raise SystemExit(f"lane: LANE_LARGE_SIGNAL names a code twice in {text!r}")
    return codes


def worst_drop(drops, codes):
    # pick the largest drop over the codes, each of which must have a figure
    if not codes:
        raise MeasureError("no CTLE code to judge")
    missing = [code for code in codes if code not in drops]
    if missing:
        raise MeasureError(f"no large-signal drop at code {', '.join(map(str, missing))}")
    for code in codes:
        if not np.isfinite(drops[code]):
            raise MeasureError(f"the large-signal drop at code {code} is {drops[code]}")
    code = max(codes, key=lambda candidate: (drops[candidate], -candidate))
    return code, drops[code]


def sweep_shifts(setup):
    # The short assembly's windows are moved by the flights at code 0 from the AC runs of bench blocks, as bench
    # lane moves them for the short assembly's adapted code.
    ac, cpu = blocks.ac_responses(setup, blocks.SWING_CODE)
    flights = {cable: blocks.cable_flight(ac["freq"], ac[blocks.PADS[cable]], ac["ctle"][0]) for cable in SWEEP_CABLES}
    return {cable: window_shift(flights["14"], flights[cable]) for cable in SWEEP_CABLES}, cpu


def drop_sweep(setup, codes):
    shifts, ac_cpu = sweep_shifts(setup)
    figures = {"ls_boost_sweep_ac_cpu_s": ac_cpu}
    rows = []
    for cable in SWEEP_CABLES:
        prefix = "" if cable == "14" else f"{cable}_"
        drops = {}
        for code in codes:
            result = large_signal_boost(setup, code, cable, shifts[cable], tag=f"_code{code}")
            drops[code] = result[f"{prefix}ls_boost_drop_adapted_db"]
            rows.append((CABLE_SUBCIRCUITS[cable], code, result[f"{prefix}ls_boost_adapted_db"],
                         result[f"{prefix}lin_boost_adapted_db"], drops[code], result[f"{prefix}ls_boost_cpu_s"]))
            figures[f"{prefix}ls_boost_drop_code{code}_db"] = drops[code]
        try:
            worst, drop = worst_drop(drops, codes)
        except MeasureError as error:
            raise SystemExit(f"lane: {blocks.CABLE_NAMES[cable]}: {error}")
        log(f"{blocks.CABLE_NAMES[cable]}: worst large-signal drop {drop:.3f} dB at code {worst}")
        figures[f"{prefix}ls_boost_shift_ps"] = shifts[cable] * 1e12
        figures[f"{prefix}ls_boost_drop_worst_db"] = drop
        figures[f"{prefix}ls_boost_drop_worst_code"] = worst

    # write the table of every code
    temperature = os.environ.get("SIGNOFF_TEMP")
    title = setup.corner if temperature is None else f"{setup.corner} and {temperature} C"
    lines = [f"# large-signal boost at {title}", "# cable code ls_db lin_db drop_db cpu_s"]
    lines += [f"{cable} {code} {ls:.4f} {lin:.4f} {drop:.4f} {cpu:.1f}" for cable, code, ls, lin, drop, cpu in rows]
    table = setup.folder / SWEEP_TABLE
    table.write_text("\n".join(lines) + "\n")
    log(f"drop at every code in {table}")
    return figures


def deck_at_codes(setup, cable, codes):
    # the deck alone at given codes, its compared bits from the cable's flight bound
    ctle_code, swing_code, pi_code = codes
    pattern, table, lane_cpu = run_lane_deck(setup, cable, ctle_code, swing_code, pi_code)
    flight = DeckCable(cable).bound
    window = (flight + SETTLE_BITS * UI, min(stop_time(flight), table["ctle"][0][-1]))
    try:
        figures = analyse(setup, table, pattern, window)
    except MeasureError as error:
        raise SystemExit(f"lane: measurement failed: {error}")
    figures.update({"ctle_code": ctle_code, "swing_code": swing_code, "pi_code": pi_code,
                    "pi_code_edge": (pi_code + 32) % PI_CODES, "flight_bound_ns": flight * 1e9,
                    "lane_deck_cpu_s": lane_cpu})
    return figures


def given_codes(text):
    # CTLE, swing and interpolator data codes
    ranges = (("CTLE", 32), ("swing", 8), ("interpolator", PI_CODES))
    words = text.split()
    if len(words) != len(ranges) or not all(re.fullmatch(r"\d+", word) for word in words):
        raise SystemExit(f"lane: LANE_CODES must hold the CTLE, swing and interpolator codes, not {text!r}")
    codes = [int(word) for word in words]
    for (name, count), code in zip(ranges, codes):
        if code >= count:
            raise SystemExit(f"lane: LANE_CODES gives {name} code {code}, past its range of 0 to {count - 1}")
    return codes


def main():
    setup = Setup()
    started = time.time()
    # the transistor lane's cable, 14 dB unless make lane17 or make lane-short asks for another
    cable = os.environ.get("LANE_CABLE", "14")
    if cable not in CABLE_TRAINING:
        raise SystemExit(f"lane: LANE_CABLE must be one of {', '.join(CABLE_TRAINING)}, not {cable!r}")
    wire = float(os.environ.get("SIGNOFF_WIRE", "1"))
    log(f"bench lane, corner {setup.corner}, vdd {setup.vdd} V, wire {wire:g}, {DeckCable(cable).label}")
    check_cells(setup)

    # the large-signal drop alone at the codes that make ctle-large-signal names
    if "LANE_LARGE_SIGNAL" in os.environ:
        given = [name for name in ("LANE_CODES", "LANE_CABLE") if name in os.environ]
        if given:
            raise SystemExit(f"lane: LANE_LARGE_SIGNAL runs the 14 dB cable and the short assembly at its own codes, "
                             f"so it takes no {' or '.join(given)}")
        codes = sweep_codes(os.environ["LANE_LARGE_SIGNAL"])
        log(f"large-signal drop at codes {' '.join(map(str, codes))}, so no block runs, fit, training or lane deck")
        report(drop_sweep(setup, codes), started)
        return

    # the deck alone at the codes that make lane-deck names
    if "LANE_CODES" in os.environ:
        codes = given_codes(os.environ["LANE_CODES"])
        log("codes given, so no block runs, fit or training")
        figures = deck_at_codes(setup, cable, codes)
        figures.update(cable_figures(cable))
        report(figures, started)
        return

    # Block runs, the model's fit and one training on the logic, from code 0 or from the cable's preset. With the
    # wires doubled the bench also judges the model's adaptation and opening rows on the 14 dB cable, which bench
    # blocks judges with the wires as estimated. At ss the short assembly is trained and stepped too, for the
    # large-signal drop at its adapted code.
    start = CABLE_TRAINING[cable]
    names = [start] + (WIRE2_TRAININGS if cable == "14" and wire != 1 else [])
    cables = [cable]
    short_drop = cable == "14" and setup.corner == "ss" and wire == 1
    if short_drop:
        names.append(CABLE_TRAINING["short"])
        cables.append("short")
    trains = [train for train in blocks.TRAINS if train[0] in names]
    params, figures, trained, cpu, stepped = blocks.block_runs(setup, trains, cables, headroom_cable=cable)
    figures["block_runs_cpu_s"] = cpu

    # the transistor lane at the codes that the logic found, beside the runs that it does not wait for
    instant = figures["fit_sampler_instant_ps"] * 1e-12
    calls = [(transistor_lane, setup, cable, params, trained[start], instant, stepped[cable])]
    if cable == "14" and setup.corner == "ss":
        calls.append((large_signal_boost, setup, trained[start]["ctle_code"]))
    else:
        # The boost's windows are set by the 14 dB cable's flight, and its rows judge it at ss alone, so the other
        # corners leave out its two runs to spare CI's CPU time.
        log(f"no large-signal boost at the trained code at {setup.corner} with {DeckCable(cable).label}")
    if short_drop:
        outcome = trained[CABLE_TRAINING["short"]]
        shift = window_shift(stepped["14"][0]["flight"], stepped["short"][0]["flight"])
        figures["short_ctle_code"] = outcome["ctle_code"]
        figures["short_swing_code"] = outcome["swing_code"]
        calls.append((large_signal_boost, setup, outcome["ctle_code"], "short", shift))
    if len(names) > 1 and wire != 1:
        figures.update(blocks.adaptation_figures(params, trained))
        figures.update(blocks.opening_figures(setup, params, trained))
        calls.append((blocks.detector_direction, setup, params, figures["best_code"], stepped["14"],
                      stepped["14"][-1]["landing"]))
    for result in side_by_side(calls):
        if isinstance(result, tuple):
            direction, spent = result
            figures.update(direction)
            figures["direction_cpu_s"] = spent
        else:
            figures.update(result)
    figures.update(cable_figures(cable))
    report(figures, started)


# the trainings that the wire-2 rows of the model's adaptation and opening read
WIRE2_TRAININGS = ["from31", "plus300", "minus300"]


def cable_figures(cable):
    deck = DeckCable(cable)
    figures = {"lane_cable_length_m": deck.length}
    if deck.bench:
        figures["lane_cable_db"] = int(cable)
    return figures


if __name__ == "__main__":
    main()
