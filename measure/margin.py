"""Crossings and timing margins."""

import numpy as np

from . import MeasureError, as_series, finite_number, positive_number


def crossings(t, v, level=0.0, rising=None):
    """Return the times at which v crosses `level`, by linear interpolation between samples.

    A rising crossing lies between samples with v[i] < level <= v[i+1], a falling one between
    v[i] >= level > v[i+1]. rising=True keeps only rising crossings, rising=False only falling
    ones, None keeps both. An empty array means that v never crosses the level.
    """
    t, v = as_series(t, v, "crossings")
    level = finite_number(level, "level")
    above = v >= level
    up = ~above[:-1] & above[1:]
    down = above[:-1] & ~above[1:]
    if rising is None:
        selected = up | down
    elif rising:
        selected = up
    else:
        selected = down
    index = np.nonzero(selected)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _sorted_times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name}: needs a non-empty one-dimensional list of times")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: non-finite time")
    if np.any(np.diff(values) < 0):
        raise MeasureError(f"{name}: times are not in increasing order")
    return values


def _distances(events, edges):
    """Return, per edge, the time back to the latest event at or before it and on to the next event after it."""
    after = np.searchsorted(events, edges, side="right")
    before_time = np.where(after > 0, events[np.maximum(after - 1, 0)], np.nan)
    after_time = np.where(after < events.size, events[np.minimum(after, events.size - 1)], np.nan)
    return edges - before_time, after_time - edges


def sampler_margin(crossings, clock_edges, ui):
    """Return the worst (early_ps, late_ps) sampling margin of a data signal against its sampler clock.

    For each sampling instant, early = instant - latest data crossing at or before it and
    late = next data crossing after it - instant. A side counts only where that crossing lies
    within one UI of the instant, so a run without a transition gives no figure on that side.
    Each result is the minimum over all instants, in ps.
    """
    events = _sorted_times(crossings, "sampler_margin crossings")
    edges = _sorted_times(clock_edges, "sampler_margin clock_edges")
    ui = positive_number(ui, "ui")

    early, late = _distances(events, edges)
    early = early[early <= ui]
    late = late[late <= ui]
    if early.size == 0 or late.size == 0:
        raise MeasureError(
            f"sampler_margin: no crossing within one UI of any clock edge on the {'early' if early.size == 0 else 'late'} side"
        )
    return float(early.min() * 1e12), float(late.min() * 1e12)


def capture_margin(data_change_times, capture_edges):
    """Return the worst (setup_ps, hold_ps) of a capture flop against its data.

    For each capture edge, setup = edge - latest data change at or before it and
    hold = next data change after it - edge. Edges with no change before (or after) give no
    setup (or hold) figure. Each result is the minimum over all edges, in ps.
    """
    changes = _sorted_times(data_change_times, "capture_margin data_change_times")
    edges = _sorted_times(capture_edges, "capture_margin capture_edges")

    setup, hold = _distances(changes, edges)
    setup = setup[np.isfinite(setup)]
    hold = hold[np.isfinite(hold)]
    if setup.size == 0 or hold.size == 0:
        raise MeasureError(
            f"capture_margin: no data change {'before' if setup.size == 0 else 'after'} any capture edge"
        )
    return float(setup.min() * 1e12), float(hold.min() * 1e12)
