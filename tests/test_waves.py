"""Tests of the wrdata reader."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.margin import crossings
from measure.waves import read_wrdata

CASES = Path(__file__).parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("name", ["rc_paired.txt", "rc_single.txt", "rc_named.txt"])
def test_ngspice_files_give_the_pulse_edges(name):
    waves = read_wrdata(CASES / name, ["v(a)", "v(b)"])
    t, v = waves["v(a)"]
    assert crossings(t, v, 0.5, rising=True) == pytest.approx([12.5e-12], abs=1e-15)
    assert crossings(t, v, 0.5, rising=False) == pytest.approx([57.5e-12], abs=1e-15)
    assert 0 < waves["v(b)"][1].max() < v.max()


def test_paired_and_single_layouts_agree():
    paired = read_wrdata(CASES / "rc_paired.txt", ["v(a)", "v(b)"])
    single = read_wrdata(CASES / "rc_single.txt", ["v(a)", "v(b)"])
    for name in paired:
        assert np.array_equal(paired[name][0], single[name][0])
        assert np.array_equal(paired[name][1], single[name][1])


def test_each_vector_keeps_its_own_time_column(tmp_path):
    path = write(tmp_path / "w.txt", "0 1 0 5\n1e-12 2 2e-12 6\n2e-12 3 4e-12 7\n")
    waves = read_wrdata(path, ["a", "b"])
    assert np.array_equal(waves["a"][0], [0, 1e-12, 2e-12])
    assert np.array_equal(waves["b"][0], [0, 2e-12, 4e-12])
    assert np.array_equal(waves["a"][1], [1, 2, 3])
    assert np.array_equal(waves["b"][1], [5, 6, 7])


def test_single_scale_three_vectors(tmp_path):
    path = write(tmp_path / "w.txt", " 0 1 2 3\n 1 4 5 6\n")
    waves = read_wrdata(path, ["x", "y", "z"])
    assert np.array_equal(waves["z"][1], [3, 6])
    assert np.array_equal(waves["x"][0], [0, 1])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize(
    "text",
    [
        "",
        "0 1 0 2\n",
        "0 1 0 2\n1 2 1 3\nsimulation aborted\n",
        "0 1 0 2\n1 2 1 3\n2 x 2 4\n",
        "Error: no such vector\n0 1 0 2\n1 2 1 3\n",
        "0 1 0 2\n1 2 1\n",
        "0 1 0 2 9\n1 2 1 3 9\n",
        "0 1 0 2\n1 nan 1 3\n",
        "0 1 0 2\n2 2 2 3\n1 3 1 4\n",
        "0 1 0 2\n0 2 0 3\n",
        "time v(b) time v(a)\n0 1 0 2\n1 2 1 3\n",
    ],
    ids=["empty", "one_row", "garbled_line", "garbled_value", "garbled_header", "ragged", "wrong_columns", "nan", "time_backwards", "time_repeated", "header_order"],
)
def test_bad_files_raise(tmp_path, text):
    path = write(tmp_path / "w.txt", text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_names_must_be_given_once(tmp_path):
    path = write(tmp_path / "w.txt", "0 1 0 2\n1 2 1 3\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["a", "a"])
    with pytest.raises(MeasureError):
        read_wrdata(path, [])


def test_read_figures_keeps_numbers_only(tmp_path):
    from measure.figures import read_figures

    log = tmp_path / "command.log"
    log.write_text("lane: bench lane, corner tt\nprbs_errors = 0\nctle_eye_mv = 121.8\nnote = text\n"
                   "vsupply             =  6.65e-01\n")
    assert read_figures(log) == {"prbs_errors": 0.0, "ctle_eye_mv": 121.8}
