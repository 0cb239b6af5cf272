# Bench decks that run the cable more than once

import re
from pathlib import Path

import pytest

from spice_text import statements

ROOT = Path(__file__).resolve().parent.parent
LOOP_START = re.compile(r"^\s*(foreach|dowhile|while|repeat)\b", re.IGNORECASE)
IF_START = re.compile(r"^\s*if\b", re.IGNORECASE)
BLOCK_END = re.compile(r"^\s*end\s*$", re.IGNORECASE)


def control_lines(text):
    inside = False
    for line in text.splitlines():
        if line.strip().lower() == ".control":
            inside = True
            continue
        if line.strip().lower() == ".endc":
            inside = False
        if inside and not line.lstrip().startswith("*"):
            yield line


def unreset_transients(text):
    """Transients that can follow another transient in the same ngspice session with no reset between."""
    found = []
    since_reset = 0        # transients run since the last reset
    blocks = []            # open loops and ifs, each with whether a reset came before in its body
    for line in control_lines(text):
        if LOOP_START.match(line):
            blocks.append(["loop", False])
            continue
        if IF_START.match(line):
            blocks.append(["if", False])
            continue
        if BLOCK_END.match(line) and blocks:
            blocks.pop()
            continue
        word = line.split()[0].lower() if line.split() else ""
        if word == "reset":
            since_reset = 0
            for block in blocks:
                block[1] = True
        elif word == "tran":
            # a loop runs its body again, so the reset must come inside the innermost loop, before the tran
            loops = [reset for kind, reset in blocks if kind == "loop"]
            if since_reset or (loops and not loops[-1]):
                found.append(line.strip())
            since_reset += 1
    return found


def cable_decks():
    return sorted(path for path in (ROOT / "benches").glob("*.sp") if "coax.sp" in path.read_text())


def test_some_deck_runs_the_cable():
    assert cable_decks(), "no bench deck includes channel/coax.sp"


@pytest.mark.parametrize("deck", cable_decks(), ids=lambda path: path.name)
def test_every_transient_with_the_cable_starts_from_a_reset(deck):
    # ngspice 45's T line reads past its delay table on a second transient that is not reset first
    assert unreset_transients(deck.read_text()) == []


def test_lane_boost_decks_run_one_transient_each():
    # bench lane writes these decks itself, so the glob above does not read them
    import sys
    import types

    sys.path.insert(0, str(ROOT / "benches"))
    import lane

    setup = types.SimpleNamespace(vdd=0.7, prologue=lambda title, composites: [f"* {title}"])
    for _, launch in lane.BOOST_LAUNCHES:
        text = "\n".join(lane.boost_lines(setup, 31, launch))
        assert "coax14" in text
        assert unreset_transients(text) == []
        assert [line for line in control_lines(text) if line.split()[:1] == ["tran"]] == ["tran 1p 9.4n 0 3p"]


def test_a_second_transient_without_reset_is_found():
    text = ".control\nforeach amp 1 2\n  alter vamp dc = $amp\n  tran 1p 9n\nend\n.endc\n"
    assert unreset_transients(text) == ["tran 1p 9n"]


def test_a_reset_in_the_loop_is_accepted():
    text = ".control\nforeach amp 1 2\n  reset\n  alter vamp dc = $amp\n  tran 1p 9n\nend\n.endc\n"
    assert unreset_transients(text) == []


def test_two_transients_in_a_row_are_found():
    text = ".control\ntran 1p 9n\nmeas tran a avg v(x)\ntran 1p 9n\n.endc\n"
    assert unreset_transients(text) == ["tran 1p 9n"]


# the CTLE's code lines, from the lane down to each miller_cap

THERM_LINES = [f"therm{line}" for line in range(30, -1, -1)]


def subckt_ports(path, name):
    for line in statements(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path.name} defines no {name}")


def instances(path, model):
    return [line.split()[1:-1] for line in statements(path.read_text())
            if line.lower().startswith("x") and line.split()[-1] == model]


def test_ctle_takes_the_31_lines_and_drives_both_miller_caps_through_one_driver():
    ctle = ROOT / "circuits" / "ctle.sp"
    ports = subckt_ports(ctle, "ctle")
    assert ports == ["inp", "inn", "outp", "outn"] + THERM_LINES + ["ibias_ctle1", "ibias_ctle2", "ibias_mil1",
                                                                     "ibias_mil2", "vdd", "vss"]
    segments = [name.replace("therm", "seg") for name in THERM_LINES]
    driver_ports = subckt_ports(ROOT / "circuits" / "ctle_code_driver.sp", "ctle_code_driver")
    assert driver_ports == THERM_LINES + segments + ["vdd", "vss"]
    drivers = instances(ctle, "ctle_code_driver")
    assert drivers == [THERM_LINES + segments + ["vdd", "vss"]]
    millers = instances(ctle, "miller_cap")
    assert len(millers) == 2
    for stage, nodes in zip((1, 2), millers):
        assert nodes == [f"src{stage}p", f"src{stage}n"] + segments + [f"ibias_mil{stage}", "vdd", "vss"]
    wires = [line.split()[:3] for line in statements(ctle.read_text()) if line.startswith("cw_therm")]
    assert wires == [[f"cw_{name}", name, "vss"] for name in THERM_LINES]
    wires = [line.split()[:3] for line in statements(ctle.read_text()) if line.startswith("cw_seg")]
    assert wires == [[f"cw_{name}", name, "vss"] for name in segments]


def test_driver_inverts_each_line_onto_its_segment():
    driver = ROOT / "circuits" / "ctle_code_driver.sp"
    devices = [line.split()[:4] for line in statements(driver.read_text()) if line[0] in "Nn"]
    for line in THERM_LINES:
        segment = line.replace("therm", "seg")
        pair = [device for device in devices if device[2] == line]
        assert sorted(device[1] for device in pair) == [segment, segment]
        assert sorted(device[3] for device in pair) == ["vdd", "vss"]


@pytest.mark.parametrize("path", ["circuits/rx_lane.sp", "benches/ctle.sp", "benches/rx_input.sp"])
def test_every_ctle_instance_names_the_lines_in_port_order(path):
    found = instances(ROOT / path, "ctle")
    assert len(found) == 1
    assert found[0][4:4 + len(THERM_LINES)] == THERM_LINES
    assert len(found[0]) == len(subckt_ports(ROOT / "circuits" / "ctle.sp", "ctle"))


def test_lane_deck_drives_the_lines_of_rx_lane():
    ports = subckt_ports(ROOT / "circuits" / "rx_lane.sp", "rx_lane")
    assert ports[7:7 + len(THERM_LINES)] == THERM_LINES
    found = instances(ROOT / "benches" / "lane.sp", "rx_lane")
    assert len(found) == 1 and len(found[0]) == len(ports)
    assert found[0][7:7 + len(THERM_LINES)] == THERM_LINES
    assert not [port for port in ports if re.fullmatch(r"code\d", port)]
