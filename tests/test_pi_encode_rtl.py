# Interpolator encoder RTL against pi/encode.py

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pi.encode import CODES, pi_controls  # noqa: E402

TESTBENCH = """`timescale 1ps/1ps
module encode_tb;
    logic [6:0] code;
    logic [31:0] therm;
    logic sign_i, sign_q;
    rx_pi_encode dut (.code, .therm, .sign_i, .sign_q);
    initial begin
        for (int c = 0; c < 128; c++) begin
            code = c[6:0];
            #1;
            $display("%0d %h %b %b", c, therm, sign_i, sign_q);
        end
        $finish;
    end
endmodule
"""


def simulate_encoder(folder):
    # Fail, never skip, when the simulator is missing
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    bench = folder / "encode_tb.sv"
    bench.write_text(TESTBENCH)
    image = folder / "encode_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(ROOT / "rtl" / "rx_pi_encode.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].isdigit():
            rows[int(fields[0])] = (int(fields[1], 16), int(fields[2]), int(fields[3]))
    return rows


def test_rtl_matches_python_at_every_code(tmp_path):
    print("simulating rx_pi_encode over all codes")
    rows = simulate_encoder(tmp_path)
    assert sorted(rows) == list(range(CODES))
    for code in range(CODES):
        therm, sign_i, sign_q = pi_controls(code)
        expected = sum(bit << unit for unit, bit in enumerate(therm))
        assert rows[code] == (expected, sign_i, sign_q), f"code {code}"
    print("all 128 codes match")


def test_quadrant_examples(tmp_path):
    # Units fill in quadrant 0 and empty in quadrant 1
    rows = simulate_encoder(tmp_path)
    assert rows[0] == (0, 0, 0)
    assert rows[5] == (0x1F, 0, 0)
    assert rows[33] == (0x7FFFFFFF, 1, 0)
    assert rows[64] == (0, 1, 1)
    assert rows[127] == (0x1, 0, 1)
