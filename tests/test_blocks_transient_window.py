# CTLE transient window of bench blocks

import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
from linkmodel import channel, fit  # noqa: E402
from linkmodel.constants import UI  # noqa: E402
from linkmodel.params import nominal_params  # noqa: E402


def transient_through(length):
    """A stand-in CTLE transient through a nominal cable of the given length, on bench blocks' own window."""
    params = nominal_params()
    pad = channel.nominal_pad(params.freq, 14.2 * length, length)
    setup = types.SimpleNamespace(flight_estimate=blocks.cable_flight(params.freq, pad, params.ctle[0]))
    switch = blocks.transient_switch(setup)
    t = np.arange(0.0, switch + blocks.TRANSIENT_BITS * UI, 1e-12)
    wave = 0.1 * np.sin(2 * np.pi * 1.5e9 * t)
    return params, {"t": t, "pad": wave, "ctle": 0.8 * wave, "switch": switch}


def test_window_follows_the_cable():
    print("the code-0 part of the transient lasts 64 bits and the flight through its cable")
    _, long = transient_through(1.0)
    _, short = transient_through(0.1)
    assert long["switch"] - short["switch"] == pytest.approx(0.9 * channel.DELAY_PER_METRE, rel=0.05)


def test_a_tenth_of_a_metre_is_too_short():
    print("through 0.1 m of cable the code-0 part cannot drop its start-up")
    params, tran = transient_through(0.1)
    code, t, pad, out = next(blocks.transient_codes(tran))
    assert code == 0
    with pytest.raises(fit.FitError, match=r"the transient spans 5\.9\de-09 s, too short to drop the first 3e-09 s"):
        fit.ctle_scale(t, pad, out, params.freq, params.ctle[0])
