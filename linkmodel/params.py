"""Link parameters."""

import dataclasses
import zipfile
from pathlib import Path

import numpy as np

from . import channel, clock, ctle, detector, limiter
from .constants import CABLES, CTLE_CODES, PERIOD, PI_CODES, SWING_CODES, frequency_grid


class ParamsError(ValueError):
    """Raised when link parameters are missing, garbled or inconsistent."""


@dataclasses.dataclass
class LinkParams:
    corner: str
    freq: np.ndarray
    pad14: np.ndarray
    pad17: np.ndarray
    pad_short: np.ndarray
    ctle: np.ndarray
    ls_freq: np.ndarray
    ls_ratio14: np.ndarray
    ls_ratio17: np.ndarray
    ls_ratio_short: np.ndarray
    limiter_gain: float
    limiter_pole_hz: float
    limiter_swing: np.ndarray
    limiter_delay: float
    hp_filter: np.ndarray
    lp_filter: np.ndarray
    rectifier_gain: float
    rectifier_tau: float
    detector_offset_hp: float
    detector_offset_lp: float
    sampler_offset: float
    sampler_aperture: float
    clock_delay: np.ndarray
    tx_emf: float

    def __post_init__(self):
        self.check()

    def check(self, source="LinkParams"):
        # Coerce and check every field
        if not isinstance(self.corner, str) or not self.corner:
            raise ParamsError(f"{source}: corner must be a non-empty string")
        for field in dataclasses.fields(self):
            if field.name != "corner":
                setattr(self, field.name, self._coerce(field.name, SHAPES[field.name], source))
        nf = self.freq.size
        for name in ("pad14", "pad17", "pad_short", "hp_filter", "lp_filter"):
            if getattr(self, name).shape != (nf,):
                raise ParamsError(f"{source}: {name} has shape {getattr(self, name).shape}, expected ({nf},)")

        # Frequency grid and signs
        steps = np.diff(self.freq)
        if self.freq[0] <= 0 or np.any(steps <= 0) or not np.allclose(steps, steps[0], rtol=1e-6):
            raise ParamsError(f"{source}: freq must be a uniform, increasing grid above 0 Hz")
        if self.ctle.shape != (CTLE_CODES, self.freq.size):
            raise ParamsError(f"{source}: ctle has shape {self.ctle.shape}, expected ({CTLE_CODES}, {self.freq.size})")
        for name in ("limiter_gain", "limiter_pole_hz", "rectifier_gain", "rectifier_tau", "tx_emf"):
            if getattr(self, name) <= 0:
                raise ParamsError(f"{source}: {name} must be positive")
        if np.any(self.limiter_swing <= 0):
            raise ParamsError(f"{source}: limiter_swing must be positive")

        # Large-signal ratios at the pattern's lines, below the frequency where they fade out
        lines = self.ls_freq
        if lines[0] <= 0 or np.any(np.diff(lines) <= 0) or lines[-1] >= ctle.LARGE_SIGNAL_FADE_HZ:
            raise ParamsError(f"{source}: ls_freq must rise from above 0 Hz to below "
                              f"{ctle.LARGE_SIGNAL_FADE_HZ / 1e9:g} GHz")
        for name in ("ls_ratio14", "ls_ratio17", "ls_ratio_short"):
            ratio = getattr(self, name)
            if ratio.shape != (CTLE_CODES, lines.size):
                raise ParamsError(f"{source}: {name} has shape {ratio.shape}, expected ({CTLE_CODES}, {lines.size})")
            if np.any(ratio == 0):
                raise ParamsError(f"{source}: {name} holds a zero")
        if self.sampler_aperture < 0:
            raise ParamsError(f"{source}: sampler_aperture must not be negative")
        if np.any(self.clock_delay < 0) or np.any(self.clock_delay >= PERIOD * (1 + 1e-9)):
            raise ParamsError(f"{source}: clock_delay must lie in [0, PERIOD)")

    def _coerce(self, name, shape, source):
        raw = getattr(self, name)
        complex_field = name in COMPLEX_FIELDS
        try:
            value = np.asarray(raw, dtype=complex if complex_field else float)
        except (TypeError, ValueError):
            raise ParamsError(f"{source}: {name} is not numeric") from None
        if not np.all(np.isfinite(value)):
            raise ParamsError(f"{source}: {name} holds a non-finite value")
        if shape == "scalar":
            if value.ndim != 0:
                raise ParamsError(f"{source}: {name} must be a scalar, has shape {value.shape}")
            return float(value)
        if isinstance(shape, tuple) and value.shape != shape:
            raise ParamsError(f"{source}: {name} has shape {value.shape}, expected {shape}")
        if shape == "nf" and value.ndim != 1:
            raise ParamsError(f"{source}: {name} must be one-dimensional")
        if shape == "code_nf" and value.ndim != 2:
            raise ParamsError(f"{source}: {name} must be two-dimensional")
        return value

    def pad(self, cable):
        pads = {"14": self.pad14, "17": self.pad17, "short": self.pad_short}
        if str(cable) not in pads:
            raise ParamsError(f"cable must be one of {', '.join(CABLES)}, got {cable!r}")
        return pads[str(cable)]

    def ls_ratio(self, cable):
        ratios = {"14": self.ls_ratio14, "17": self.ls_ratio17, "short": self.ls_ratio_short}
        if str(cable) not in ratios:
            raise ParamsError(f"cable must be one of {', '.join(CABLES)}, got {cable!r}")
        return ratios[str(cable)]

    def save(self, path):
        path = Path(path)
        arrays = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        arrays["corner"] = np.array(self.corner)
        # np.savez appends .npz to a name without it, so write through a handle
        with open(path, "wb") as handle:
            np.savez(handle, **arrays)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParamsError(f"{path}: parameter file is missing")
        try:
            with np.load(path, allow_pickle=False) as data:
                names = set(data.files)
                missing = [field.name for field in dataclasses.fields(cls) if field.name not in names]
                if missing:
                    raise ParamsError(f"{path}: parameter file lacks {', '.join(missing)}")
                values = {field.name: data[field.name] for field in dataclasses.fields(cls)}
        except ParamsError:
            raise
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as error:
            raise ParamsError(f"{path}: garbled parameter file ({error})") from None
        corner = values.pop("corner")
        if corner.ndim != 0 or corner.dtype.kind != "U":
            raise ParamsError(f"{path}: corner must be a string")
        try:
            return cls(corner=str(corner), **values)
        except ParamsError as error:
            message = str(error).replace("LinkParams", str(path), 1)
            raise ParamsError(message) from None


COMPLEX_FIELDS = {"pad14", "pad17", "pad_short", "ctle", "ls_ratio14", "ls_ratio17", "ls_ratio_short", "hp_filter",
                  "lp_filter"}
SHAPES = {
    "freq": "nf", "pad14": "nf", "pad17": "nf", "pad_short": "nf", "ctle": "code_nf", "ls_freq": "nf",
    "ls_ratio14": "code_nf", "ls_ratio17": "code_nf", "ls_ratio_short": "code_nf",
    "limiter_gain": "scalar", "limiter_pole_hz": "scalar", "limiter_swing": (SWING_CODES,),
    "limiter_delay": "scalar", "hp_filter": "nf", "lp_filter": "nf", "rectifier_gain": "scalar",
    "rectifier_tau": "scalar", "detector_offset_hp": "scalar", "detector_offset_lp": "scalar",
    "sampler_offset": "scalar", "sampler_aperture": "scalar", "clock_delay": (PI_CODES,), "tx_emf": "scalar",
}


# The nominal CTLE is linear: a ratio of 1 at two lines
NOMINAL_LINES = np.array([1e8, ctle.LARGE_SIGNAL_TOP_HZ])


def nominal_params(cable_loss_db=14.2, corner="nominal"):
    # Build every block from its equations
    freq = frequency_grid()
    ctle_response = ctle.nominal_response(freq)
    hp_filter, lp_filter = detector.nominal_filters(freq)
    return LinkParams(
        corner=corner,
        freq=freq,
        pad14=channel.nominal_pad(freq, cable_loss_db),
        pad17=channel.nominal_pad(freq, cable_loss_db * channel.LENGTH_17, channel.LENGTH_17),
        pad_short=channel.nominal_pad(freq, cable_loss_db * channel.LENGTH_SHORT, channel.LENGTH_SHORT),
        ctle=ctle_response,
        ls_freq=NOMINAL_LINES,
        ls_ratio14=np.ones((CTLE_CODES, NOMINAL_LINES.size)),
        ls_ratio17=np.ones((CTLE_CODES, NOMINAL_LINES.size)),
        ls_ratio_short=np.ones((CTLE_CODES, NOMINAL_LINES.size)),
        limiter_gain=limiter.NOMINAL_GAIN,
        limiter_pole_hz=limiter.NOMINAL_POLE_HZ,
        limiter_swing=limiter.nominal_swing(),
        limiter_delay=limiter.NOMINAL_DELAY,
        hp_filter=hp_filter,
        lp_filter=lp_filter,
        rectifier_gain=detector.NOMINAL_RECTIFIER_GAIN,
        rectifier_tau=detector.NOMINAL_RECTIFIER_TAU,
        detector_offset_hp=0.0,
        detector_offset_lp=0.0,
        sampler_offset=0.0,
        sampler_aperture=0.0,
        clock_delay=clock.nominal_delay(),
        tx_emf=2 * 0.4,
    )
