"""Supply energy."""

import numpy as np

from . import MeasureError, as_series, finite_number, positive_number


def _integral(t, y, t_start, t_stop, name):
    """Integrate the piecewise-linear y(t) from t_start to t_stop."""
    t, y = as_series(t, y, name)
    t_start = finite_number(t_start, "t_start")
    t_stop = finite_number(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(
            f"{name}: window {t_start:.6g} to {t_stop:.6g} s is not inside the data, {t[0]:.6g} to {t[-1]:.6g} s"
        )
    inner = (t > t_start) & (t < t_stop)
    grid = np.concatenate([[t_start], t[inner], [t_stop]])
    values = np.interp(grid, t, y)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def average_power(t, p, t_start, t_stop):
    """Return the mean of the power p(t) over [t_start, t_stop], in the unit of p."""
    energy = _integral(t, p, t_start, t_stop, "average_power")
    return energy / (float(t_stop) - float(t_start))


def energy_per_bit(t, i_supply, vdd, t_start, t_stop, bits):
    """Return the supply energy per bit in pJ over [t_start, t_stop].

    i_supply is the current drawn from the supply (positive when drawn). Note that ngspice's
    i(vdd) of a source from vdd to ground is negative when it delivers current, so negate it.
    vdd is a number or an array on the same time points. bits is the number of bits received
    in the window. A total energy at or below zero is refused, since it means a sign slip.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(i_supply, dtype=float)
    if np.ndim(vdd) == 0:
        supply = positive_number(vdd, "vdd")
    else:
        supply = np.asarray(vdd, dtype=float)
        if supply.shape != current.shape:
            raise MeasureError(f"energy_per_bit: vdd has {supply.size} points, i_supply has {current.size}")
        if not np.all(np.isfinite(supply)):
            raise MeasureError("energy_per_bit: non-finite vdd")
    try:
        count = int(bits)
    except (TypeError, ValueError):
        raise MeasureError(f"energy_per_bit: bits must be an integer, got {bits!r}") from None
    if count != bits or count < 1:
        raise MeasureError(f"energy_per_bit: bits must be a positive integer, got {bits!r}")

    energy = _integral(t, supply * current, t_start, t_stop, "energy_per_bit")
    if energy <= 0:
        raise MeasureError(
            f"energy_per_bit: supply energy {energy:.6g} J is not positive; the current must be the one drawn from the supply"
        )
    return energy / count * 1e12
