# Miller capacitor operating-point bench: its decks and logs

import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import miller_cap_op as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
SOLVED = CASES / "miller_cap_op_code5_solved.log"
UNSEEDED = CASES / "miller_cap_op_code5_unseeded.log"
VDD = 0.7


def test_solved_log_gives_every_node():
    print(f"reading {SOLVED.name}, code 5 at tt")
    voltages = bench.read_operating_point(SOLVED)
    assert voltages["xdut.dp"] == pytest.approx(0.29146890724)
    assert voltages["seg30"] == pytest.approx(0.69999105049)
    assert bench.off_rail(voltages, VDD, 5) == pytest.approx(9.4871319140e-06)
    assert bench.output_common_mode(voltages) == pytest.approx(0.291468907245)


def test_solved_log_read_at_another_code_is_far_off_rail():
    # gate 4 sits at 0 V, where code 4 wants vdd
    voltages = bench.read_operating_point(SOLVED)
    assert bench.off_rail(voltages, VDD, 4) == pytest.approx(VDD - 9.4606917657e-06)


def test_too_many_iterations_is_unsolved():
    print(f"reading {UNSEEDED.name}, code 5 at tt without the gate seeds")
    assert "Too many iterations" in UNSEEDED.read_text()
    assert bench.read_operating_point(UNSEEDED) is None


@pytest.mark.parametrize("note", ["Warning: singular matrix:  check node seg18",
                                  "Starting dynamic gmin stepping",
                                  "Note: Starting source stepping",
                                  "Transient op started"])
def test_any_help_to_the_iteration_is_unsolved(tmp_path, note):
    # put the note ahead of a complete set of voltages, which must not count
    lines = SOLVED.read_text().splitlines()
    lines.insert(lines.index("No. of Data Rows : 1"), note)
    log = tmp_path / "code_5.log"
    log.write_text("\n".join(lines) + "\n")
    assert bench.read_operating_point(log) is None


def test_missing_log_fails(tmp_path):
    with pytest.raises(bench.LogError, match="missing"):
        bench.read_operating_point(tmp_path / "code_5.log")


def test_log_cut_short_fails(tmp_path):
    print("cutting the solved log after gate 12")
    text = SOLVED.read_text()
    log = tmp_path / "code_5.log"
    log.write_text(text[:text.index("v(seg13)")])
    with pytest.raises(bench.LogError, match="ends before"):
        bench.read_operating_point(log)


def test_log_without_a_gate_fails(tmp_path):
    lines = [line for line in SOLVED.read_text().splitlines() if not line.startswith("v(seg17)")]
    log = tmp_path / "code_5.log"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.LogError, match="seg17"):
        bench.read_operating_point(log)


def test_garbled_value_fails(tmp_path):
    log = tmp_path / "code_5.log"
    log.write_text(SOLVED.read_text().replace("v(xdut.dn) = 2.9146890723e-01", "v(xdut.dn) = 2.91468.90725"))
    with pytest.raises(bench.LogError, match="xdut.dn"):
        bench.read_operating_point(log)


def test_empty_log_fails(tmp_path):
    log = tmp_path / "code_5.log"
    log.write_text("")
    with pytest.raises(bench.LogError):
        bench.read_operating_point(log)


@pytest.mark.parametrize("code", [0, 5, 31])
def test_deck_seeds_each_gate_at_its_rail(code):
    print(f"writing the deck of code {code}")
    setup = types.SimpleNamespace(vdd=VDD, includes=lambda composites: [".include header.spice"])
    text = "\n".join(bench.code_deck(setup, code))
    seeds = " ".join(line.lstrip("+").strip() for line in text.splitlines()
                     if line.startswith((".nodeset", "+ v(seg")))
    for segment in range(31):
        level = VDD if segment >= code else 0
        assert f"v(seg{segment})={level:g}" in seeds.split()
    assert "v(ibias)=0.3" in seeds.split()
    assert ".option gminsteps=0 srcsteps=0" in text
    assert "optran 1 0 0 0 1n 0" in text
    assert "{rscale}" in text and "{cscale}" in text
