"""Tests of insertion and return loss."""

import numpy as np
import pytest

from measure import MeasureError
from measure.loss import loss_db_at, worst_return_loss_db

FREQUENCY = np.logspace(8, 10.3, 461)


def rc_s21(corner):
    return 1 / (1 + 1j * FREQUENCY / corner)


def test_rc_loss_at_6_ghz():
    s21 = rc_s21(2e9)
    assert loss_db_at(FREQUENCY, s21, 6e9) == pytest.approx(10.0, abs=0.01)
    assert loss_db_at(FREQUENCY, np.abs(s21), 6e9) == pytest.approx(10.0, abs=0.01)
    assert loss_db_at(FREQUENCY, rc_s21(6e9), 6e9) == pytest.approx(3.0103, abs=0.01)


def test_loss_on_a_grid_point_and_between():
    f = np.array([1e9, 2e9, 4e9])
    s21 = 10 ** (-np.array([2.0, 4.0, 10.0]) / 20)
    assert loss_db_at(f, s21, 2e9) == pytest.approx(4.0, abs=1e-12)
    assert loss_db_at(f, s21, 3e9) == pytest.approx(7.0, abs=1e-12)


@pytest.mark.parametrize(
    "case", ["below_data", "above_data", "db_given", "zero", "nan", "frequency_backwards", "short"]
)
def test_loss_bad_input_raises(case):
    f, s21, f0 = FREQUENCY.copy(), rc_s21(2e9), 6e9
    if case == "below_data":
        f0 = 1e7
    elif case == "above_data":
        f0 = 3e10
    elif case == "db_given":
        s21 = 20 * np.log10(np.abs(s21))
    elif case == "zero":
        s21[100] = 0
    elif case == "nan":
        s21[100] = np.nan
    elif case == "frequency_backwards":
        f[100], f[101] = f[101], f[100]
    elif case == "short":
        f, s21 = f[:1], s21[:1]
    with pytest.raises(MeasureError):
        loss_db_at(f, s21, f0)


@pytest.mark.parametrize("rising", [True, False], ids=["worst_at_top", "worst_at_bottom"])
def test_worst_return_loss_at_band_edges(rising):
    f = np.linspace(0, 10e9, 11)
    return_loss = 30 - 2e-9 * f if rising else 10 + 2e-9 * f
    s11 = 10 ** (-return_loss / 20)
    expected = 30 - 2e-9 * 5.5e9 if rising else 10 + 2e-9 * 0.5e9
    assert worst_return_loss_db(f, s11, 0.5e9, 5.5e9) == pytest.approx(expected, abs=1e-9)


def test_worst_return_loss_inside_the_band():
    f = np.linspace(0, 10e9, 11)
    s11 = np.full(f.size, 0.05 + 0.0j)
    s11[3] = 0.5j
    s11[8] = 0.9
    assert worst_return_loss_db(f, s11, 1e9, 6e9) == pytest.approx(6.0206, abs=1e-4)


def test_return_loss_band_outside_data_raises():
    f = np.linspace(1e8, 10e9, 11)
    with pytest.raises(MeasureError):
        worst_return_loss_db(f, np.full(f.size, 0.1), 0, 6e9)
    with pytest.raises(MeasureError):
        worst_return_loss_db(f, np.full(f.size, 0.1), 6e9, 2e9)
