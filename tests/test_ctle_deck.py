# Bench ctle's bias and pole sweeps

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "ctle.sp").read_text()
BIAS = (ROOT / "circuits" / "bias.sp").read_text()


def statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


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
    assert len(holds) == 4
    assert all(float(words[3]) <= 1e-18 for words in holds)
    control = DECK.split(".control")[1]
    assert control.index("alter chold1p capacitance") > control.index("ceff_code31_ff")
    assert control.index("alter chold1p capacitance") < control.index("reset")
