# Lane bench stimulus, deck and block-run parsing

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
import lane  # noqa: E402
import spice  # noqa: E402
from linkmodel import channel  # noqa: E402

UI = spice.UI


def synthetic_pulse(cursors, main_index, dt):
    # one sample a cursor at the centre of each UI, linear in between
    per_ui = int(round(UI / dt))
    t = np.arange(len(cursors) * per_ui) * dt
    centres = (np.arange(len(cursors)) + 0.5) * UI
    return t, np.interp(t, centres, cursors), centres[main_index]


def test_flat_channel_returns_the_launched_pulse():
    # a lossless, delay-free response gives back one UI of 2 * TX_EMF
    f = np.arange(1, 20001) * 10e6
    t, pulse = channel.pulse_response(f, np.ones_like(f, dtype=complex), 2 * spice.TX_EMF)
    middle = np.argmin(np.abs(t - UI / 2))
    assert pulse[middle] == pytest.approx(2 * spice.TX_EMF, rel=0.02)
    assert abs(pulse[np.argmin(np.abs(t - 2 * UI))]) < 0.02
    assert abs(pulse[np.argmin(np.abs(t - (100e-9 - UI)))]) < 0.02


def test_delay_moves_the_pulse_later():
    f = np.arange(1, 20001) * 10e6
    delay = 1e-9
    t, pulse = channel.pulse_response(f, np.exp(-2j * np.pi * f * delay), 2 * spice.TX_EMF)
    high = t[pulse > spice.TX_EMF]
    assert high[0] == pytest.approx(delay, abs=2e-12)
    assert high[-1] == pytest.approx(delay + UI, abs=2e-12)


def test_pulse_eye_subtracts_every_cursor_magnitude():
    dt = UI / 64
    cursors = [0.0, 0.0, 0.0, 0.05, 0.5, 0.1, -0.08, 0.02, 0.0, 0.0]
    t, pulse, centre = synthetic_pulse(cursors, 4, dt)
    height, when = channel.pulse_eye(t, pulse)
    assert height == pytest.approx(2 * (0.5 - 0.05 - 0.1 - 0.08 - 0.02), abs=1e-9)
    assert when == pytest.approx(centre, abs=dt)


def test_pulse_eye_closed_when_isi_exceeds_main():
    dt = UI / 64
    cursors = [0.0, 0.0, 0.0, 0.3, 0.4, 0.3, 0.0, 0.0]
    t, pulse, _ = synthetic_pulse(cursors, 4, dt)
    height, _ = channel.pulse_eye(t, pulse)
    assert height < 0


def test_pwl_starts_at_zero_and_holds_the_last_level():
    text = spice.pwl([1, 1, 0, 1], 0.4).replace("\n+ ", " ")
    values = [float(item) for item in text.split(",")]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.0 and times[0] == 0.0
    assert levels[-1] == 0.4
    assert times[-1] > spice.TX_START + 4 * UI
    assert all(b >= a for a, b in zip(times, times[1:]))
    # the first edge is centred on the first bit boundary
    assert (times[1] + times[2]) / 2 == pytest.approx(spice.TX_START, abs=1e-15)
    assert levels[2] == 0.4


def test_pwl_negative_side_mirrors_positive():
    positive = spice.pwl([1, 0, 0, 1], 0.4).replace("\n+ ", " ")
    negative = spice.pwl([1, 0, 0, 1], -0.4).replace("\n+ ", " ")
    p = [float(item) for item in positive.split(",")][1::2]
    n = [float(item) for item in negative.split(",")][1::2]
    assert p == [-value for value in n]


def test_read_complex_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(SystemExit):
        blocks.read_complex(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e6 0.5 0.1\n2e6 nan 0.2\n")
    with pytest.raises(SystemExit):
        blocks.read_complex(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1e6 0.5\n2e6 0.4\n")
    with pytest.raises(SystemExit):
        blocks.read_complex(short)


def test_read_complex_reads_real_and_imaginary(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1e6 0.5 -0.25\n2e6 0.4 0.1\n")
    f, values = blocks.read_complex(good)
    assert list(f) == [1e6, 2e6]
    assert values[0] == complex(0.5, -0.25)
    assert values[1] == complex(0.4, 0.1)


def test_cable_on_grid_keeps_a_long_delay(tmp_path):
    # a 4.7 ns delay with a gentle loss, swept dense and sparse as the bench does
    delay = 4.7e-9

    def response(f):
        return np.exp(-np.sqrt(f / 6e9) - 2j * np.pi * f * delay)

    dense = blocks.FREQ_STEP * np.arange(1, blocks.DENSE_POINTS + 1)
    sparse = np.logspace(np.log10(dense[-1]), np.log10(80e9), 161)
    for name, f in (("cable_dense.txt", dense), ("cable_sparse.txt", sparse)):
        values = response(f)
        np.savetxt(tmp_path / name, np.column_stack([f, values.real, values.imag]))
    freq = blocks.frequency_grid()
    result = blocks.cable_on_grid(tmp_path, "cable", freq)
    expected = response(freq)
    check = freq < 20e9
    assert np.max(np.abs(result[check] - expected[check])) < 0.01


def test_cable_on_grid_rejects_a_short_sweep(tmp_path):
    f = blocks.FREQ_STEP * np.arange(1, 11)
    np.savetxt(tmp_path / "cable_dense.txt", np.column_stack([f, np.ones(10), np.zeros(10)]))
    np.savetxt(tmp_path / "cable_sparse.txt", np.column_stack([f, np.ones(10), np.zeros(10)]))
    with pytest.raises(SystemExit):
        blocks.cable_on_grid(tmp_path, "cable", blocks.frequency_grid())


def test_circular_mean_across_the_period_wrap():
    period = blocks.PERIOD
    mean = blocks.circular_mean([period - 2e-12, 2e-12])
    assert min(mean, period - mean) < 1e-15
    assert blocks.circular_mean([10e-12, 14e-12]) == pytest.approx(12e-12, abs=1e-15)


def test_clock_edge_error_takes_the_worst_in_both_orders():
    period = blocks.PERIOD
    codes = np.array([0, 32, 64, 96])
    data = np.array([60e-12, 80e-12, 100e-12, 120e-12])
    for order in ((1e-12, -3e-12), (-3e-12, 1e-12)):
        # edge slice at code c sits near the data slice at code c + 32
        edge = np.roll(data, -1).copy()
        edge[0] += order[0]
        edge[1] += order[1]
        edge = np.mod(edge, period)
        error = blocks.clock_edge_error({"codes": codes, "data": data, "edge": edge})
        assert error == pytest.approx(3e-12, abs=1e-15)


def test_side_by_side_keeps_the_order_given():
    # later calls finish first, but the results come back in call order
    import time

    def late(value, wait):
        time.sleep(wait)
        return value

    calls = [(late, index, 0.05 * (4 - index)) for index in range(4)]
    assert spice.side_by_side(calls, workers=4) == [0, 1, 2, 3]


def test_side_by_side_raises_a_failed_call():
    def fails():
        raise SystemExit("lane: ngspice run failed")

    with pytest.raises(SystemExit, match="ngspice run failed"):
        spice.side_by_side([(int, "1"), (fails,)], workers=2)


# the lane deck and its includes

def deck_statements(prefix):
    return [line for line in lane.deck_lines(lane.DECK.read_text()) if line.startswith(prefix)]


def test_lane_deck_writes_every_signal_the_bench_reads():
    text = lane.DECK.read_text()
    written = lane.deck_names(text)
    assert set(lane.signals_read()) <= set(written)
    linearized = deck_statements("linearize ")[0].split()[1:]
    assert linearized == written

    # each written name is a let of saved vectors only
    lets = {line.split()[1]: line.split("=", 1)[1] for line in deck_statements("let ")}
    saved = set(deck_statements(".save ")[0].split()[1:])
    for name in written:
        assert name in lets, name
        for vector in re.findall(r"[vi]\([^)]*\)", lets[name]):
            assert vector in saved, (name, vector)


def test_lane_deck_clocks_start_where_the_analysis_expects():
    # the model's sampler edges are placed from CLOCK_START, so the deck's I clock must start there
    scale = {"p": 1e-12, "n": 1e-9}
    starts = {}
    for line in deck_statements("bc"):
        name = line.split()[0][1:]
        text = line.split("(time - ")[1].split(")")[0]
        starts[name] = float(text[:-1]) * scale[text[-1]]
    expected = {"cip": 0.0, "cin": spice.PERIOD / 2, "cqp": spice.PERIOD / 4, "cqn": 3 * spice.PERIOD / 4}
    assert set(starts) == set(expected)
    for name, delay in expected.items():
        assert starts[name] == pytest.approx(spice.CLOCK_START + delay, abs=1e-17)


def test_lane_deck_keeps_its_solver_where_the_retry_finds_it():
    assert spice.KLU_OPTION in lane.DECK.read_text().splitlines()
    assert deck_statements(".tran ") == [".tran 1p {lane_stop} 0 3.5p"]
    assert ".option trtol=3" in lane.DECK.read_text().splitlines()


@pytest.mark.parametrize("cable", ["14", "17"])
def test_deck_length_leaves_every_compared_word_past_the_flight_bound(cable):
    bound = lane.FLIGHT_BOUND[cable]
    stop = lane.stop_time(bound)
    compared = (stop - bound - lane.SETTLE_BITS * UI - lane.PIPELINE) / UI
    assert compared >= 264 - 0.01
    assert spice.TX_START + (lane.sent_bits(cable) - 8) * UI >= stop


def test_cable_trim_keeps_the_phase_of_clocks_and_words():
    # the deck's cable is shorter by whole word periods, so the bits meet the clocks and words as through the cable
    words = lane.CABLE_TRIM / (16 * UI)
    assert words == pytest.approx(round(words), abs=1e-9) and round(words) >= 1
    assert lane.CABLE_TRIM < 4.1e-9


@pytest.mark.parametrize("cable", ["14", "17"])
def test_bench_cables_keep_their_trim_and_bound(cable):
    deck = lane.DeckCable(cable)
    assert deck.trim == lane.CABLE_TRIM
    assert deck.bound == lane.FLIGHT_BOUND[cable]
    # the rule for other lengths is no looser than the bench cables' own bounds
    assert lane.flight_bound(deck.length, deck.trim) <= deck.bound + 1e-15


# short cables through the deck's setup

SHORT_CABLES = ROOT / "tests" / "cases" / "lane_short_cables.sp"
SHORT = [("coax_half", 0.5, 1), ("coax_quarter", 0.25, 0)]


def short_stimulus(folder, cable):
    import types

    setup = types.SimpleNamespace(folder=folder, vdd=0.7)
    pattern = lane.write_stimulus_include(setup, cable, 31, 0, 109, source=SHORT_CABLES)
    return pattern, (folder / lane.STIMULUS_INCLUDE).read_text()


@pytest.mark.parametrize("cable, length, words", SHORT)
def test_short_cable_takes_whole_words_and_keeps_its_line(tmp_path, cable, length, words):
    print(f"writing the deck's stimulus for {cable}, {length} m")
    deck = lane.DeckCable(cable, SHORT_CABLES)
    pattern, text = short_stimulus(tmp_path, cable)
    assert deck.length == length

    # check the trim: whole words, at most three, the line left a positive delay
    trim_words = deck.trim / (16 * UI)
    assert trim_words == pytest.approx(round(trim_words), abs=1e-9) and round(trim_words) == words
    assert 0 <= deck.trim <= lane.CABLE_TRIM
    line = 4.1e-9 * length - deck.trim
    assert line > 0
    # another word would leave the line no delay
    assert line - 16 * UI < 1e-12
    assert f".include {SHORT_CABLES.resolve()}" in text
    assert f"xcoax inp inn outp outn {cable} trim={deck.trim:.5e}" in text
    assert f"* cable, its T line {16 * words} UI short" in text

    # check the stop time and the bits sent against the cable's own bound
    bound = 4.6e-9 * length + 0.4e-9 - deck.trim
    assert deck.bound == pytest.approx(bound, abs=1e-15)
    stop = lane.stop_time(bound)
    assert f".param lane_stop = {stop:.5e}" in text
    compared = (stop - bound - lane.SETTLE_BITS * UI - lane.PIPELINE) / UI
    assert compared >= 264 - 0.01
    assert len(pattern) == lane.sent_bits(cable, SHORT_CABLES)
    assert spice.TX_START + (len(pattern) - 8) * UI >= stop


@pytest.mark.parametrize("text, words", [
    (".subckt coax_half inp inn outp outn\nxp inp outp coax_side len=0.5\n.ends\n", "takes no parameter trim"),
    (".subckt coax_half inp inn outp outn params: trim=0\nxp inp outp coax_side len=0.5 trim={trim}\n"
     "xn inn outn coax_side len=0.5\n.ends\n", "does not take trim"),
    (".subckt coax_half inp inn outp outn params: trim=0\nxp inp outp coax_side len=0.5 trim={trim}\n"
     "xn inn outn coax_side len=0.4 trim={trim}\n.ends\n", "two coax_side legs of one length"),
    (".subckt coax_half inp inn outp outn params: trim=0\nxp inp outp coax_side len=0.5 trim={trim}\n"
     "rn inn outn 1\n.ends\n", "not a coax_side leg"),
    ("* no cable here\n", "defines no cable"),
])
def test_cable_the_deck_cannot_trim_is_named(tmp_path, text, words):
    source = tmp_path / "cable.sp"
    source.write_text(text)
    with pytest.raises(SystemExit, match=words):
        lane.DeckCable("coax_half", source)


@pytest.mark.parametrize("cable, length, words", SHORT)
def test_short_cable_line_runs_in_ngspice(tmp_path, cable, length, words):
    import os
    import shutil
    import subprocess

    # Fail, never skip, when the simulator is missing
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = lane.DeckCable(cable, SHORT_CABLES)
    short_stimulus(tmp_path, cable)

    # take the transmitter and cable from the lane deck, into 50 ohm a side
    network = [line for line in lane.deck_lines(lane.DECK.read_text())
               if line.split()[:1] and line.split()[0] in ("rtxp", "rtxn", "ctxp", "ctxn", "cacp", "cacn", "xcable")]
    assert len(network) == 7
    stop = deck.bound + 10 * UI
    lines = [f"* {cable} through the lane deck's cable", f".include {lane.COAX}", f".include {lane.STIMULUS_INCLUDE}"]
    lines += network + ["rpadp padp 0 50", "rpadn padn 0 50", ".control", f"tran 1p {stop:.5e} 0 3.5p",
                        "let far = abs(v(padp) - v(padn))", "meas tran arrival when far=0.04 cross=1",
                        'echo "arrival = $&arrival"', "echo cable-done", ".endc", ".end"]
    (tmp_path / "cable.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    # run the line alone
    print(f"running {cable} alone on ngspice to {stop * 1e9:.2f} ns")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "cable.sp"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "cable-done" in output, output[-2000:]
    found = re.findall(r"^arrival = (\S+)$", output, re.MULTILINE)
    assert len(found) == 1, output[-2000:]
    arrival = float(found[0])
    print(f"{cable}: first bit at the far end {arrival * 1e9:.3f} ns, deck bound {deck.bound * 1e9:.3f} ns")

    # check the first bit arrives after the trimmed cable's delay and inside the deck's bound
    delay = 4.6e-9 * length - deck.trim
    assert arrival == pytest.approx(spice.TX_START + delay, abs=50e-12)
    assert arrival < deck.bound


@pytest.mark.parametrize("cable", ["14", "17"])
def test_stimulus_include_carries_codes_cable_and_stop(tmp_path, cable):
    import types

    setup = types.SimpleNamespace(folder=tmp_path, vdd=0.7)
    pattern = lane.write_stimulus_include(setup, cable, 17, 2, 109)
    text = (tmp_path / lane.STIMULUS_INCLUDE).read_text()
    assert len(pattern) == lane.sent_bits(cable)
    assert f"xcoax inp inn outp outn coax{cable} trim={lane.CABLE_TRIM:.5e}" in text
    assert f".param lane_stop = {lane.stop_time(lane.FLIGHT_BOUND[cable]):.5e}" in text
    # code 17 raises therm16 down to therm0
    assert text.count("vk_therm") == 31
    assert "vk_therm16 k_therm16_s 0 dc 0.7000" in text and "vk_therm17 k_therm17_s 0 dc 0.0000" in text
    assert "vk_swing1 k_swing1_s 0 dc 0.7000" in text
    assert "vk_swing0 k_swing0_s 0 dc 0.0000" in text
    assert text.count("btxp ") == 1 and text.count("btxn ") == 1


@pytest.mark.parametrize("text, words", [
    ("31 0", ["'31 0'"]),
    ("31 0 x", ["'31 0 x'"]),
    ("31 0 -1", ["'31 0 -1'"]),
    ("32 0 109", ["CTLE code 32"]),
    ("31 8 109", ["swing code 8"]),
    ("31 0 128", ["interpolator code 128"]),
])
def test_bad_codes_name_the_value(text, words):
    with pytest.raises(SystemExit) as stop:
        lane.given_codes(text)
    for word in words:
        assert word in str(stop.value)


def test_given_codes_in_order():
    assert lane.given_codes(" 31 0 109 ") == [31, 0, 109]


def leaf_cells(leave_out=()):
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "beicap_rx.toml").read_text())
    return "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in config["library"]["cells"]
                     if cell not in leave_out)


def test_cells_lacking_a_leaf_are_named(tmp_path):
    import types

    cells = tmp_path / "cells.spice"
    setup = types.SimpleNamespace(cells_path=cells, netlist=cells)
    cells.write_text(leaf_cells())
    lane.check_cells(setup)
    cells.write_text(leaf_cells(["strongarm", "bias"]))
    with pytest.raises(SystemExit) as stop:
        lane.check_cells(setup)
    assert "strongarm (used in rx_lane.sp)" in str(stop.value) and "bias" in str(stop.value)


def test_garbled_lane_waves_fail_the_bench(tmp_path, monkeypatch):
    import types

    setup = types.SimpleNamespace(folder=tmp_path, vdd=0.7, includes=lambda composites: [".include header.spice"],
                                  cells=leaf_cells())
    names = lane.deck_names(lane.DECK.read_text())

    def garbled_run(setup, name, lines):
        assert lines == lane.DECK.read_text().splitlines()
        rows = ["0 " + " ".join(["0.1"] * len(names)), "1e-12 " + " ".join(["nan"] * len(names))]
        (tmp_path / lane.WAVES).write_text("\n".join(rows) + "\n")
        return 1.0

    monkeypatch.setattr(lane, "run_ngspice", garbled_run)
    with pytest.raises(SystemExit, match="non-finite"):
        lane.run_lane_deck(setup, "14", 31, 0, 109)
    assert (tmp_path / lane.SETUP_INCLUDE).is_file() and (tmp_path / lane.STIMULUS_INCLUDE).is_file()


def test_block_runs_drive_the_ctle_on_its_31_lines():
    lines = [f"therm{line}" for line in range(30, -1, -1)]
    instance = blocks.ctle_instance("17", "pad17p", "pad17n", "ctle17p", "ctle17n", "_17")[1].split()
    assert instance[5:5 + len(lines)] == lines
    assert instance[-1] == "ctle" and instance[-3:-1] == ["vdd", "vss"]
    sources = spice.ctle_therm_lines(0.7, 3)
    assert len(sources) == 2 * len(lines)
    assert "vk_therm2 k_therm2_s 0 dc 0.7000" in sources and "vk_therm3 k_therm3_s 0 dc 0.0000" in sources
    assert f"rk_therm0 k_therm0_s therm0 {spice.CONTROL_SOURCE_OHM}" in sources


class DeckWritten(Exception):
    pass


def captured_deck(monkeypatch, function, *arguments, skip=0):
    """The lines of the deck that function hands to ngspice after skip earlier decks, without running it."""
    import types

    decks = []

    def fake_run(setup, name, lines):
        decks.append(lines)
        if len(decks) > skip:
            raise DeckWritten
        return 0.0

    monkeypatch.setattr(blocks, "run_ngspice", fake_run)
    setup = types.SimpleNamespace(vdd=0.7, flight_estimate=5e-9, prologue=lambda title, composites: [f"* {title}"],
                                  cells=leaf_cells())
    with pytest.raises(DeckWritten):
        function(setup, *arguments)
    return decks[-1]


def test_code_sweep_sets_every_line_from_the_table(monkeypatch):
    lines = captured_deck(monkeypatch, blocks.ac_responses, 4, skip=1)
    alters = [line for line in lines if line.startswith("alter vk_therm")]
    assert len(alters) == 32 * 31
    # code 5 is the sixth group of 31: therm4 high, therm5 low
    code5 = alters[5 * 31:6 * 31]
    assert "alter vk_therm4 dc = 0.7000" in code5 and "alter vk_therm5 dc = 0.0000" in code5


def test_stepped_run_switches_the_lines_through_its_codes(monkeypatch):
    print("the stepped deck: code 0, then 29, then 31, through the 14 dB cable")
    lines = captured_deck(monkeypatch, blocks.stepped_transient, "14", [0, 29, 31], 4, 5e-9)
    sources = {line.split()[0]: line for line in lines if line.startswith("vk_therm")}
    assert len(sources) == 31
    levels = {name: [float(level) for level in line.split("pwl(")[1].rstrip(")").split()[1::2]]
              for name, line in sources.items()}
    assert levels["vk_therm0"] == [0.0, 0.0, 0.7, 0.7, 0.7]
    assert levels["vk_therm29"] == [0.0, 0.0, 0.0, 0.0, 0.7]
    assert any(line.endswith(" coax14") for line in lines)


def test_stepped_run_through_the_short_assembly(monkeypatch):
    print("the short assembly's deck loads the CTLE as the lane does and saves no headroom")
    lines = captured_deck(monkeypatch, blocks.stepped_transient, "short", [0, 13, 15, 17, 31], 1, 2e-9, False, "")
    assert any(line.endswith(" coax_short") for line in lines)
    assert not any("wrdata " + blocks.STEPPED_HEADROOM in line for line in lines)
    assert spice.LIMITER in lines and spice.DETECTOR in lines
    assert not any(line.startswith("xload ") for line in lines)
    assert "wrdata stepped_short.txt pad ctle limiter" in lines


def test_ctle_runs_carry_the_load_of_the_lane(monkeypatch):
    print("the CTLE code sweep and the stepped run load the CTLE with the limiter and detector of rx_lane")
    lane_text = (ROOT / "circuits" / "rx_lane.sp").read_text()
    instances = {line.split()[0]: line.split() for line in lane_text.splitlines() if line.startswith(("xla ", "xdet "))}
    assert spice.LIMITER.split()[:5] == instances["xla"][:5] and spice.DETECTOR.split()[:5] == instances["xdet"][:5]
    for net in spice.LOAD_WIRES:
        assert f"cw_{net} {net} vss {{1f*wire}}" in lane_text, net
    sweep = captured_deck(monkeypatch, blocks.ac_responses, 4, skip=1)
    stepped = captured_deck(monkeypatch, blocks.stepped_transient, "14", [0, 29, 31], 4, 5e-9)
    for lines in (sweep, stepped):
        assert spice.LIMITER in lines and spice.DETECTOR in lines
        assert "vk_az k_az_s 0 dc 0.7000" in lines and "vk_swap k_swap_s 0 dc 0.0000" in lines
        assert not any(line.startswith(("nload_ibias_rect", "nload_ibias_cmp", "nload_ibias_la")) for line in lines)


# the large-signal boost at the trained CTLE code

CTLE_DECK = (ROOT / "benches" / "ctle.sp").read_text()


def boost_deck(code, launch):
    import types

    setup = types.SimpleNamespace(vdd=0.7, prologue=lambda title, composites: [f"* {title}", spice.KLU_OPTION])
    return lane.boost_lines(setup, code, launch)


def netlist_of(lines):
    from spice_text import statements

    return statements("\n".join(lines).split(".control")[0])


def pwl_points(netlist, name):
    line = [line for line in netlist if line.split()[0] == name][0]
    values = [float(item) for item in line.split("pwl(time,")[1].rsplit(")", 1)[0].split(",")]
    return values[0::2], values[1::2]


def test_boost_deck_measures_as_bench_ctle():
    section = CTLE_DECK.split("* large-signal boost at code 31")[1]
    ctle_lines = [line.strip() for line in section.splitlines() if line.strip() and not line.strip().startswith("*")]
    start = ctle_lines.index(lane.BOOST_MEASURE[0])
    assert ctle_lines[start:start + len(lane.BOOST_MEASURE)] == lane.BOOST_MEASURE

    deck = boost_deck(31, 0.4)
    control = deck[deck.index(".control") + 1:]
    assert control[:len(lane.BOOST_MEASURE)] == lane.BOOST_MEASURE
    assert [line for line in control if line.startswith("echo ")][-1] == "echo lane-done"


@pytest.mark.parametrize("name, launch", lane.BOOST_LAUNCHES)
def test_boost_deck_sends_the_pattern_of_bench_ctle(name, launch):
    from spice_text import statements

    ctle_times, ctle_levels = pwl_points(statements(CTLE_DECK.split(".control")[0]), "btxp")
    for side, sign in (("btxp", 1), ("btxn", -1)):
        times, levels = pwl_points(netlist_of(boost_deck(31, launch)), side)
        assert times == pytest.approx(ctle_times, abs=1e-16)
        assert levels == pytest.approx([sign * launch * level for level in ctle_levels], abs=1e-9)
    assert dict(lane.BOOST_LAUNCHES) == {"ls": 0.4, "lin": 0.025}


def test_boost_deck_holds_the_circuit_of_bench_ctle():
    from spice_text import statements

    ctle_netlist = statements(CTLE_DECK.split(".control")[0])
    netlist = netlist_of(boost_deck(17, 0.4))
    wires = [f"cw_{net}" for net in spice.LOAD_WIRES]
    for name in ["xcable", "xterm", "xla", "xdet", "cw_padp", "cw_padn", "cw_ctlep", "cw_ctlen"] + wires:
        assert [line for line in netlist if line.split()[0] == name] == \
               [line for line in ctle_netlist if line.split()[0] == name], name

    # the same control lines, at swing code 0 with the detector in auto-zero
    controls = {line.split()[0]: line.split()[-1] for line in netlist if line.startswith("vk_") and "therm" not in line}
    assert controls == {"vk_swing2": "0.0000", "vk_swing1": "0.0000", "vk_swing0": "0.0000", "vk_swap": "0.0000",
                        "vk_az": "0.7000", "vk_dclk": "0.0000"}
    assert {line.split()[0] for line in ctle_netlist if line.startswith("vk_") and "therm" not in line} == set(controls)

    # the same bias outputs end in a diode
    assert {line.split()[1] for line in netlist if line.startswith("nload_")} == \
           {line.split()[1] for line in ctle_netlist if line.startswith("nload_")}

    # the Sparse solver of bench ctle, and the lines at the code given
    assert spice.SPARSE_OPTION in netlist and spice.KLU_OPTION not in netlist
    assert "vk_therm16 k_therm16_s 0 dc 0.7000" in netlist and "vk_therm17 k_therm17_s 0 dc 0.0000" in netlist


LEVELS_LOG = """Note: Simulation executed from .control section
base1               =  -7.496e-03 from=  5.600000e-09 to=  5.950000e-09
boost_base1 = -0.0075
boost_peak = 0.1925
boost_base2 = -0.0075
boost_level = 0.0925
lane-done
"""


def test_boost_levels_read_from_the_log():
    levels = lane.boost_levels(LEVELS_LOG)
    assert levels == {"base1": -0.0075, "peak": 0.1925, "base2": -0.0075, "level": 0.0925}
    assert lane.boost_db(levels) == pytest.approx(20 * np.log10(2), abs=1e-12)


@pytest.mark.parametrize("text, words", [
    (LEVELS_LOG.replace("boost_peak = 0.1925\n", ""), "0 values of boost_peak"),
    (LEVELS_LOG + "boost_level = 0.0925\n", "2 values of boost_level"),
    (LEVELS_LOG.replace("boost_base2 = -0.0075", "boost_base2 = nan"), "boost_base2 is nan"),
    (LEVELS_LOG.replace("boost_base1 = -0.0075", "boost_base1 = x1"), "not a number"),
])
def test_missing_or_garbled_levels_fail(text, words):
    with pytest.raises(lane.MeasureError, match=words):
        lane.boost_levels(text)


def test_a_run_at_its_zero_level_fails():
    levels = {"base1": 0.0, "peak": 0.2, "base2": 0.01, "level": 0.01}
    with pytest.raises(lane.MeasureError, match="run"):
        lane.boost_db(levels)


def test_boost_run_without_levels_stops_the_bench(tmp_path, monkeypatch):
    import types

    def silent_run(setup, name, lines):
        (tmp_path / f"{name}.log").write_text("lane-done\n")
        return 1.0

    monkeypatch.setattr(lane, "run_ngspice", silent_run)
    setup = types.SimpleNamespace(folder=tmp_path, vdd=0.7, prologue=lambda title, composites: [f"* {title}"])
    with pytest.raises(SystemExit, match="lane_boost_ls: the log holds 0 values of boost_base1"):
        lane.large_signal_boost(setup, 31)
