"""Channel loss and return loss."""

import numpy as np

from . import MeasureError, finite_number


def _magnitude_db(f, s, name):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s)
    if f.ndim != 1 or s.ndim != 1 or f.size != s.size:
        raise MeasureError(f"{name}: frequency and S-parameter must be one-dimensional and of equal length")
    if f.size < 2:
        raise MeasureError(f"{name}: needs at least two frequency points, has {f.size}")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(s)):
        raise MeasureError(f"{name}: non-finite frequency or S-parameter")
    if np.any(np.diff(f) <= 0):
        raise MeasureError(f"{name}: frequency is not strictly increasing")

    # Refuse dB or signed values passed as magnitudes
    if np.iscomplexobj(s):
        magnitude = np.abs(s)
    else:
        magnitude = s.astype(float)
        if np.any(magnitude < 0):
            raise MeasureError(f"{name}: a real S-parameter is a linear magnitude and cannot be negative (dB given?)")
    if np.any(magnitude == 0):
        raise MeasureError(f"{name}: zero magnitude has no dB value")
    return f, 20 * np.log10(magnitude)


def loss_db_at(f, s21, f0):
    """Return the insertion loss -20 log10 |S21| in dB at f0, positive for a lossy channel.

    s21 is complex or a linear magnitude. The dB values are interpolated linearly in f, and
    f0 must lie within the data.
    """
    f, gain = _magnitude_db(f, s21, "loss_db_at")
    f0 = finite_number(f0, "f0")
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"loss_db_at: {f0:.6g} Hz is outside the data, {f[0]:.6g} to {f[-1]:.6g} Hz")
    return float(-np.interp(f0, f, gain))


def worst_return_loss_db(f, s11, f_lo, f_hi):
    """Return the smallest return loss -20 log10 |S11| in dB over [f_lo, f_hi].

    s11 is complex or a linear magnitude. The dB values are interpolated linearly in f, so the
    band edges count as well as every point inside. The band must lie within the data.
    """
    f, gain = _magnitude_db(f, s11, "worst_return_loss_db")
    f_lo = finite_number(f_lo, "f_lo")
    f_hi = finite_number(f_hi, "f_hi")
    if not f[0] <= f_lo < f_hi <= f[-1]:
        raise MeasureError(
            f"worst_return_loss_db: band {f_lo:.6g} to {f_hi:.6g} Hz is not inside the data, {f[0]:.6g} to {f[-1]:.6g} Hz"
        )
    inner = (f > f_lo) & (f < f_hi)
    band = np.concatenate([[f_lo], f[inner], [f_hi]])
    return float(np.min(-np.interp(band, f, gain)))
