"""Eye opening."""

import numpy as np

from . import MeasureError, as_series, finite_number, positive_number
from .bits import compare
from .margin import crossings

PHASES_PER_UI = 64


def eye_opening(t, v, ui, t_start, t_stop=None, sent=None):
    """Measure the eye of a differential NRZ signal v(t) about 0 V over [t_start, t_stop].

    Width: the 0 V crossings in the window are folded modulo ui, and the eye is the largest
    circular gap between them, as a fraction of the UI. Its middle is the eye centre.

    Height: every UI whose span (centre - ui/2 to centre + ui/2) lies in the window is one bit.
    Each bit is sampled at 64 phases, p = j * ui / 64 in absolute time modulo ui, by linear
    interpolation, taking the instant of each phase that lies within that bit's span. The
    height at a phase is min over '1' bits minus max over '0' bits, and the result is the best
    phase (the one nearest the centre on a tie). Without `sent`, a bit is '1' when v > 0 at the
    eye centre, which measures an open eye exactly but can never report a closed one. With the
    sent bit stream, the decisions at the centre are aligned to it by bits.compare and each bit
    takes its sent value, so a closed eye gives a zero or negative height.

    Returns a dict: height (V), width (UI), phase (s, modulo ui), centre (s, modulo ui),
    bits (UIs used), and decision_errors (only with `sent`).
    """
    t, v = as_series(t, v, "eye_opening")
    ui = positive_number(ui, "ui")
    t_start = finite_number(t_start, "t_start")
    t_stop = t[-1] if t_stop is None else finite_number(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(
            f"eye_opening: window {t_start:.6g} to {t_stop:.6g} s is not inside the data, {t[0]:.6g} to {t[-1]:.6g} s"
        )

    # Fold the crossings and find the widest gap
    times = crossings(t, v, 0.0)
    times = times[(times >= t_start) & (times <= t_stop)]
    if times.size == 0:
        raise MeasureError("eye_opening: no 0 V crossing in the window")
    folded = np.sort(np.mod(times, ui))
    gaps = np.append(np.diff(folded), ui - folded[-1] + folded[0])
    widest = int(np.argmax(gaps))
    width = gaps[widest] / ui
    centre = float(np.mod(folded[widest] + gaps[widest] / 2, ui))

    # Pick the whole bits inside the window
    tolerance = 1e-9 * ui
    first = int(np.ceil((t_start - centre + ui / 2 - tolerance) / ui))
    last = int(np.floor((t_stop - centre - ui / 2 + tolerance) / ui))
    if last < first:
        raise MeasureError("eye_opening: the window holds no whole UI")
    bit_centres = centre + ui * np.arange(first, last + 1)

    # Sample every bit at every phase
    phases = np.arange(PHASES_PER_UI) * ui / PHASES_PER_UI
    offsets = np.mod(phases - centre + ui / 2, ui) - ui / 2
    instants = np.clip(bit_centres[:, None] + offsets[None, :], t[0], t[-1])
    samples = np.interp(instants, t, v)

    # Classify each bit
    decisions = (np.interp(bit_centres, t, v) > 0).astype(np.int8)
    result = {}
    if sent is None:
        ones = decisions == 1
    else:
        errors, compared, lag = compare(sent, decisions, decisions.size)
        ones = np.asarray(sent, dtype=float)[lag : lag + compared] == 1
        result["decision_errors"] = errors
    if ones.all() or not ones.any():
        raise MeasureError(f"eye_opening: the {decisions.size} bits in the window are all of one value")

    # Take the best phase
    heights = samples[ones].min(axis=0) - samples[~ones].max(axis=0)
    scale = max(float(np.max(np.abs(v))), 1e-30)
    candidates = np.nonzero(heights >= heights.max() - 1e-9 * scale)[0]
    best = int(candidates[np.argmin(np.abs(offsets[candidates]))])
    result.update(
        height=float(heights[best]),
        width=float(width),
        phase=float(phases[best]),
        centre=centre,
        bits=int(decisions.size),
    )
    return result
