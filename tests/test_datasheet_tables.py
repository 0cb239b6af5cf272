"""Tests of the datasheet's performance tables."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet_tables.py"
CASES = ROOT / "tests" / "cases" / "datasheet"


def tables(config, out, *extra):
    print(f"running the script on {config}")
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / "spec"), "--run", "test run", "--config", str(CASES / config),
         "--pending", str(CASES / "pending"), "--out", str(out), *extra],
        capture_output=True, text=True, cwd=ROOT)


def row_cells(text, name):
    # Collect one list-table row's cells, from its name to the next row or the end of the table
    found = None
    for line in text.splitlines():
        if line.startswith("   * - "):
            if found is not None:
                break
            if line[7:].split(" ")[0] == f"**{name}**":
                found = [line[7:]]
        elif found is None:
            continue
        elif line.startswith("     -"):
            found.append(line[7:])
        elif line.startswith("       "):
            found[-1] += "\n" + line.strip()
        elif line.strip():
            break
    assert found, f"no row {name}"
    return [cell.strip("\n") for cell in found]


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    out = tmp_path_factory.mktemp("datasheet") / "figures.rst"
    result = tables("good.toml", out)
    assert result.returncode == 0, result.stderr
    return out.read_text()


def test_header_names_the_script_and_run(good):
    first = good.splitlines()[:2]
    assert "scripts/datasheet_tables.py" in first[0] and "test run" in first[0]
    assert "by hand" in first[1]


def test_known_figure_lands_in_its_corner_column(good):
    # columns: row, limit, tt, ss, ff, source, pending
    row = row_cells(good, "return_loss")
    assert row[1] == "at least 10 dB"
    assert row[2:5] == ["16.78", "13.66", "16.39"]
    assert row[5] == "schematic"


def test_row_with_several_runs_lists_each(good):
    row = row_cells(good, "boost_code31")
    assert row[2] == "" and row[4] == ""
    assert row[3].split("\n") == ["-40 °C: 11.54", "105 °C: 9.309"]
    assert row[6] == "``beicap_rx:spec:boost_code31``"


def test_wire_setting_and_no_corner_bench(good):
    assert row_cells(good, "boost_code31_wire2x")[3] == "105 °C, wire 2: 9.22"
    logic = row_cells(good, "logic_failures")
    assert logic[2] == "0" and logic[5] == "RTL"
    assert "Bench ``logic`` runs once" in good


def test_stretch_row_is_marked_and_post_log_read(good):
    row = row_cells(good, "channel17_loss")
    assert row[0].startswith("**channel17_loss** (stretch)")
    assert row[1] == "17 to 17.5 dB" and row[2] == "17.24"


def test_no_verdict_is_printed(good):
    for word in ("met", "pass", "fail", "missed"):
        assert f" {word} " not in good.lower().replace("\n", " ").split(".. list-table", 1)[1]


@pytest.mark.parametrize("config, words", [
    ("missing_figure.toml", ["absent_row", "absent_db", "was not printed", "rx_input/tt"]),
    ("missing_run.toml", ["boost_code31_cold_wire2x", "no run folder", "ss temp=-40 wire=2", "spec/ctle"]),
    ("garbled.toml", ["garbled_row", "garbled line", "dividers/ss/run.log"]),
    ("garbled_nan.toml", ["nan_row", "garbled line", "sampler/ss_temp_105/command.log"]),
])
def test_broken_input_stops_the_script(tmp_path, config, words):
    out = tmp_path / "figures.rst"
    result = tables(config, out)
    print(result.stderr.strip())
    assert result.returncode != 0
    for word in words:
        assert word in result.stderr
    assert not out.exists()


def test_missing_bench_stops_unless_skipped(tmp_path):
    result = tables("flow.toml", tmp_path / "stopped.rst")
    assert result.returncode != 0
    assert "flow_setup_slack" in result.stderr and "no folder of bench flow" in result.stderr

    result = tables("flow.toml", tmp_path / "skipped.rst", "--skip-bench", "flow")
    assert result.returncode == 0, result.stderr
    assert "left out" in result.stdout and "flow_setup_slack" in result.stdout
    assert row_cells((tmp_path / "skipped.rst").read_text(), "flow_setup_slack")[2] == "not in this run"


def test_model_row_at_wire_2_reads_bench_blocks(good):
    row = row_cells(good, "opening_1e12_wire2x")
    assert row[1] == "at least 0.25 UI"
    assert row[2:5] == ["wire 2: 0.568", "wire 2: 0.617", "wire 2: 0.486"]
    assert row[5] == "model"
