# Bench ctle's bias, pole sweeps and code table

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spice_text import statements

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "ctle.sp").read_text()
BIAS = (ROOT / "circuits" / "bias.sp").read_text()


def deck_netlist():
    return statements(DECK.split(".control")[0])


def test_ctle_is_biased_through_the_bias_cell():
    netlist = deck_netlist()
    # no ideal source feeds a bias input, as in the lane
    assert not [line for line in netlist if re.match(r"i\w+\s+vdd\s+ibias_", line, re.IGNORECASE)]
    bias = [line for line in netlist if line.lower().startswith("xbias ")]
    assert len(bias) == 1 and bias[0].split()[-1] == "bias"
    ports = [line for line in statements(BIAS) if line.lower().startswith(".subckt bias ")][0].split()[2:]
    assert len(bias[0].split()) - 2 == len(ports)


def test_every_bias_output_is_sunk():
    netlist = deck_netlist()
    bias = [line for line in netlist if line.lower().startswith("xbias ")][0].split()[2:-3]
    for output in bias:
        sinks = [line for line in netlist if not line.lower().startswith("xbias ") and output in line.split()]
        assert sinks, f"{output} drives nothing"


def test_pole_holds_leave_the_boost_sweep_alone():
    # the gate holds are tiny in the netlist and grow only for the pole sweeps, which every later transient resets
    holds = [line.split() for line in deck_netlist() if line.lower().startswith("chold")]
    # one hold on each sub-amplifier gate, both devices of both sides of both cells
    assert len(holds) == 8
    assert all(float(words[3]) <= 1e-18 for words in holds)
    control = DECK.split(".control")[1]
    first_alter = control.index("alter chold1gnp capacitance")
    assert first_alter > control.index("ceff_code31_ff")
    assert first_alter < control.index("reset")


# the code table check, cut out of the deck and run alone on ngspice

TABLE_INCLUDE = ".include circuits/ctle_code_table.sp"
CHECK_END = "* read the supply and the CTLE current from the operating point"
CASES = ROOT / "tests" / "cases"


def table_check():
    control = DECK.split(".control\n", 1)[1]
    assert CHECK_END in control, "the deck's control block no longer starts with the table check"
    return control.split(CHECK_END)[0]


def run_table_check(folder, table):
    # Fail, never skip, when the simulator is missing
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / "circuits").mkdir()
    (folder / "circuits" / "ctle_code_table.sp").write_text(table.read_text())
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "table_check.sp"
    deck.write_text("\n".join(["* ctle bench's code table check", TABLE_INCLUDE, "rload one 0 1k", ".control",
                               table_check(), "echo table-accepted", "quit 0", ".endc", ".end"]) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=60)


def test_deck_includes_the_table_before_its_control_block():
    assert TABLE_INCLUDE in DECK.splitlines()
    assert DECK.index(TABLE_INCLUDE) < DECK.index(".control")


def test_table_check_comes_before_any_figure():
    control = DECK.split(".control\n", 1)[1]
    check = table_check()
    assert "quit 1" in check
    assert "op" not in [line.strip() for line in check.splitlines()]
    assert control.index("quit 1") < control.index(" = $&")


def test_committed_table_passes_the_check(tmp_path):
    print("running the deck's table check on the committed table")
    result = run_table_check(tmp_path, ROOT / "circuits" / "ctle_code_table.sp")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "table-accepted" in result.stdout


@pytest.mark.parametrize("case, code, words", [
    ("ctle_code_table_missing_code.sp", 17, "has no row"),
    ("ctle_code_table_not_thermometer.sp", 9, "sets therm5 to 0 where a thermometer of 9 lines sets 1"),
    ("ctle_code_table_30_lines.sp", 12, "gives therm30 no level"),
    ("ctle_code_table_wrong_count.sp", 5, "sets therm5 to 1 where a thermometer of 5 lines sets 0"),
    ("ctle_code_table_half_level.sp", 20, "sets therm14 to 0.5, neither 0 (vss) nor 1 (vdd)"),
    ("ctle_code_table_extra_line.sp", 7, "sets therm31, a line the CTLE does not have"),
])
def test_faulty_table_stops_the_deck(tmp_path, case, code, words):
    print(f"running the deck's table check on {case}")
    result = run_table_check(tmp_path, CASES / case)
    assert result.returncode != 0
    assert "table-accepted" not in result.stdout
    assert "ctle: circuits/ctle_code_table.sp is faulty" in result.stdout
    assert f"ctle: code {code} in circuits/ctle_code_table.sp is not a thermometer of {code} lines" in result.stdout

    # the faulty line is named, and no other code is blamed
    faults = [line for line in result.stdout.splitlines() if line.startswith("ctle: code ")]
    assert any(words in line for line in faults), result.stdout
    assert all(line.startswith(f"ctle: code {code} ") for line in faults), result.stdout


def test_lines_follow_the_table_at_every_code():
    # each sweep sets all 31 lines from the table's row, after the reset of every transient
    control = DECK.split(".control\n", 1)[1].split(CHECK_END)[1]
    lines = [line.strip() for line in control.splitlines()]
    sweeps = [index for index, line in enumerate(lines) if line.startswith("foreach line ")]
    assert len(sweeps) == 2
    for index in sweeps:
        assert lines[index].split()[2:] == [str(line) for line in range(30, -1, -1)]
        assert lines[index - 1] == "let levels = therm_code$code * $supply"
        assert lines[index + 1:index + 3] == ["let value = levels[30 - $line]", "alter vk$line dc = $&value"]
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert resets and len(resets) == len(trans)
    for reset, tran in zip(resets, trans):
        assert reset < sweeps[1] < tran


def test_every_line_has_its_source():
    netlist = deck_netlist()
    for line in range(31):
        assert f"vk{line} k{line} 0 dc 0" in netlist
        assert f"rk{line} k{line} therm{line} 1k" in netlist
