# Lane eye plot from a run folder

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_lane_eye.py"
UI = 1 / 12e9


def write_run(folder, flight="flight_ns = 4.78"):
    folder.mkdir(parents=True)
    (folder / "lane.sp").write_text("* lane\n.control\nwrdata lane.txt ctle\n+ limiter\n.endc\n")

    # a 6 GHz tone on both outputs, each column pair time and value as wrdata writes them
    t = np.arange(0, 12e-9, 2e-12)
    ctle = 0.1 * np.sin(np.pi * t / UI)
    limiter = 0.3 * np.tanh(4 * ctle / 0.1)
    np.savetxt(folder / "lane.txt", np.column_stack([t, ctle, t, limiter]))
    (folder / "command.log").write_text(f"lane: bench lane, corner tt\n{flight}\nprbs_errors = 0\n")


def plot(folder, output):
    print(f"running the script on {folder}")
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(output)], capture_output=True, text=True)


def test_draws_the_eye(tmp_path):
    run = tmp_path / "tt_wire_1.0"
    write_run(run)
    output = tmp_path / "plots" / "lane_eye_tt.png"
    result = plot(run, output)
    assert result.returncode == 0, result.stderr
    assert "plot_lane_eye: folding" in result.stdout
    assert output.is_file() and output.stat().st_size > 0


def test_missing_folder(tmp_path):
    run = tmp_path / "typ_wire_1.0"
    result = plot(run, tmp_path / "eye.png")
    assert result.returncode == 1
    assert result.stderr.strip() == f"plot_lane_eye: no lane run in {run}, the folder does not exist"
    assert not (tmp_path / "eye.png").exists()


@pytest.mark.parametrize("name", ["lane.sp", "lane.txt", "command.log"])
def test_missing_file(tmp_path, name):
    run = tmp_path / "tt_wire_1.0"
    write_run(run)
    (run / name).unlink()
    result = plot(run, tmp_path / "eye.png")
    assert result.returncode == 1
    assert result.stderr.strip() == f"plot_lane_eye: no lane run in {run}, it holds no {name}"


def test_unfinished_run(tmp_path):
    run = tmp_path / "tt_wire_1.0"
    write_run(run, flight="lane: measurement failed")
    result = plot(run, tmp_path / "eye.png")
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [
        f"plot_lane_eye: {run / 'command.log'} gives no flight_ns or flight_bound_ns, so the lane did not finish"]
