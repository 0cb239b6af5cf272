# Margin tables from a run folder

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "margin_table.py"

LANE_RUNS = ["tt", "tt_wire_2", "ss", "ss_wire_2.0", "ff", "ff_wire_2", "ss_temp_-40"]
BLOCKS_RUNS = ["tt", "ss", "ff"]
MODEL_RUNS = ["tt", "tt_wire_2", "ss", "ss_wire_2.0", "ff", "ff_wire_2"]
SLOW_RUNS = ["ss_temp_-40", "ss_temp_-40_wire_2", "ss_temp_105", "ss_temp_105_wire_2"]


def write_run(spec, bench, name, figures, log="command.log"):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    lines = [f"{bench}: bench {bench}"] + [f"{key} = {value}" for key, value in figures.items()]
    (folder / log).write_text("\n".join(lines) + "\n")


def lane_figures(index):
    figures = {"prbs_errors": 0, "prbs_bits": 264, "ctle_eye_mv": 120 + index, "ctle_eye_ui": 0.8,
               "sampler_early_ps": 25, "sampler_late_ps": 43, "model_height_error_pct": 13.6,
               "model_width_error_pct": 3.7}
    for stream in ("d0", "e90"):
        figures[f"demux_{stream}_word_setup_ps"] = 72 + index
        figures[f"demux_{stream}_word_hold_ps"] = 24 + index
    return figures


def model_figures(index):
    return {"opening_1e12_ui": 0.5 + index / 100, "adapt_from0_code_error": index, "adapt_from31_code_error": 0,
            "adapt_words": 6506}


@pytest.fixture
def spec(tmp_path):
    spec = tmp_path / "spec"
    # the model's figures at wire 1 from bench blocks, at wire 2 from bench lane
    for index, name in enumerate(LANE_RUNS):
        figures = lane_figures(index)
        if "wire_2" in name:
            figures.update(model_figures(MODEL_RUNS.index(name)))
        write_run(spec, "lane", name, figures)
    for name in BLOCKS_RUNS:
        write_run(spec, "blocks", name, model_figures(MODEL_RUNS.index(name)))
    for name in SLOW_RUNS:
        write_run(spec, "sampler", name, {"resolve_ps": 41.2, "wrong_decisions": 0})
        write_run(spec, "interpolator", name, {"step_avg_deg": 2.81, "inl_deg": 4.92, "reversals": 0,
                                               "crossing_jump_codes": 1.75})
        write_run(spec, "ctle", name, {"boost_code0_db": 3.9, "boost_code31_db": 9.3}, log="run.log")
    return spec


def margin_table(spec):
    print(f"running the script on {spec}")
    return subprocess.run([sys.executable, str(SCRIPT), str(spec)], capture_output=True, text=True, cwd=ROOT)


def table_rows(text):
    # gather each list-table row from its first cell to the next
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
    return rows


def table_row(text, label):
    for cells in table_rows(text):
        if cells[0] == label:
            return cells[1:]
    raise AssertionError(f"no row {label}")


def test_model_rows_come_from_blocks_and_the_wire2_lane(spec):
    result = margin_table(spec)
    assert result.returncode == 0, result.stderr
    assert table_row(result.stdout, "opening at 1e-12 (model)") == [
        "0.500 UI", "0.510 UI", "0.520 UI", "0.530 UI", "0.540 UI", "0.550 UI", "not run"]
    assert table_row(result.stdout, "adapted code error from 0 and 31 (model)")[:6] == [
        "0, 0", "1, 0", "2, 0", "3, 0", "4, 0", "5, 0"]


def test_lane_rows_keep_their_columns(spec):
    result = margin_table(spec)
    assert table_row(result.stdout, "CTLE eye height")[-1] == "126.0 mV"
    assert table_row(result.stdout, "smallest demux hold margin")[1] == "25.0 ps"
    assert table_row(result.stdout, "CTLE boost at code 31") == ["9.30 dB"] * 4


def test_missing_blocks_run_stops_the_script(spec):
    (spec / "blocks" / "ff" / "command.log").unlink()
    (spec / "blocks" / "ff").rmdir()
    result = margin_table(spec)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "no run of bench blocks" in result.stderr and "'ff'" in result.stderr


@pytest.mark.parametrize("bench, run, name", [("lane", "ss_wire_2.0", "adapt_from31_code_error"),
                                               ("blocks", "ss", "opening_1e12_ui")])
def test_missing_model_figure_stops_the_script(spec, bench, run, name):
    path = spec / bench / run / "command.log"
    path.write_text(path.read_text().replace(name, "other"))
    result = margin_table(spec)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert f"bench {bench}" in result.stderr and f"printed no {name}" in result.stderr
