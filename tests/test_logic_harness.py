# Logic harness: demux mapping, word assembly and failing inputs

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT))
sys.path.append(str(ROOT / "benches"))

from cosim.lane import cycle_stream  # noqa: E402
from cosim.runner import CosimError, run_cases, train  # noqa: E402

WORD_BENCH = """`timescale 1ps/1ps
module word_tb;
    logic clk_half = 0, rst = 1;
    logic [3:0] d0, d180, e90, e270;
    logic clk_word;
    logic [15:0] data_word, edge_word;
    rx_word dut (.clk_half, .rst_half(rst), .d0, .d180, .e90, .e270, .clk_word, .data_word, .edge_word);
    always #333 clk_half = ~clk_half;
    initial begin
        {d0, d180, e90, e270} = '0;
        #1000 rst = 0;
        // Two cycles: data bits 0..7 then 8..15, edge bits the complement
        @(negedge clk_half) while (clk_word) @(negedge clk_half);
        d0 = 4'b0011; d180 = 4'b0101; e90 = ~d0; e270 = ~d180;
        @(negedge clk_half);
        d0 = 4'b1000; d180 = 4'b0001; e90 = ~d0; e270 = ~d180;
        @(negedge clk_half);
        @(negedge clk_half);
        $display("%h %h", data_word, edge_word);
        $finish;
    end
endmodule
"""


def bits(values):
    return np.array(values, dtype=np.uint8)


def test_stream_maps_bits_to_demux_outputs():
    # Bit 0 of a cycle is D0.q0, bit 1 D180.q0, bit 7 D180.q3; edges likewise on E90 and E270
    print("checking the demux mapping of single bits")
    zeros = bits([0] * 8)
    assert cycle_stream(bits([1, 0, 0, 0, 0, 0, 0, 0]), zeros) == 0x0001
    assert cycle_stream(bits([0, 1, 0, 0, 0, 0, 0, 0]), zeros) == 0x0010
    assert cycle_stream(bits([0, 0, 1, 0, 0, 0, 0, 0]), zeros) == 0x0002
    assert cycle_stream(bits([0, 0, 0, 0, 0, 0, 0, 1]), zeros) == 0x0080
    assert cycle_stream(zeros, bits([1, 0, 0, 0, 0, 0, 0, 0])) == 0x0100
    assert cycle_stream(zeros, bits([0, 0, 0, 0, 0, 0, 0, 1])) == 0x8000


def test_word_stage_keeps_bit_order(tmp_path):
    # Fail, never skip, when the simulator is missing
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    print("simulating rx_word over two cycles")
    bench = tmp_path / "word_tb.sv"
    bench.write_text(WORD_BENCH)
    image = tmp_path / "word_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(ROOT / "rtl" / "rx_word.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    data_word, edge_word = (int(field, 16) for field in output.split()[:2])

    # First cycle D0 0011, D180 0101 interleave to 0b00100111, the second to 0b01000010, oldest at bit 0
    assert data_word == 0b01000010_00100111
    assert edge_word == 0xFFFF ^ data_word


def test_train_fails_on_a_missing_parameter_file(tmp_path):
    missing = tmp_path / "absent.npz"
    with pytest.raises(CosimError, match="absent.npz"):
        train(missing, 0, 0.0, "14", 1000, tmp_path / "out.json")


def test_a_case_that_cannot_run_fails(tmp_path):
    print("running an unknown case kind in Icarus")
    results = run_cases(tmp_path / "build", [{"name": "nonsense", "kind": "no_such_kind"}], tmp_path / "cases.json")
    assert len(results) == 1
    assert results[0]["passed"] is False
    assert "no_such_kind" in results[0]["message"]
