"""Bit-by-bit lane model."""

import math

import numba
import numpy as np
from scipy import signal

from measure.bits import prbs7
from measure.eye import eye_opening

from . import channel, clock, code_table, ctle, detector, limiter, sampler
from .constants import CABLES, CLOCK_START, CTLE_CODES, PERIOD, PI_CODES, SWING_CODES, TX_START, UI, WORD
from .params import ParamsError

PATTERNS = ("prbs7", "prbs31", "zeros", "ones", "dead")
CYCLE_BITS = 8
PRE_UI = 4
POST_UI = 160
PRBS31_PERIOD_BITS = 8192
RANDOM_BLOCK = 1 << 16
RUN_CHUNK = 1 << 14
WAVEFORM_STEP = 0.5e-12


@numba.njit(cache=False)
def prbs31_fill(out, state):
    # Fibonacci x^31 + x^28 + 1: b[k] = b[k-31] xor b[k-28], bit 30 of the state the oldest
    for index in range(out.size):
        new = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | new) & 0x7FFFFFFF
        out[index] = new
    return state


@numba.njit(cache=False)
def sample_kernel(times, jitter, noise, pulse, first, dt, symbols, tx_start, tx_ui, half, offset, out):
    last = first + (pulse.size - 1) * dt
    stride = tx_ui / dt
    for n in range(times.size):
        since = times[n] + jitter[n] - tx_start

        # Sum every launched symbol whose pulse covers this instant, newest first
        newest = min(int(math.floor((since - first) / tx_ui)), symbols.size - 1)
        oldest = max(int(math.ceil((since - last) / tx_ui)), 0)
        position = (since - newest * tx_ui - first) / dt
        v = 0.0
        for k in range(newest, oldest - 1, -1):
            index = int(position)
            if index < pulse.size - 1:
                v += symbols[k] * (pulse[index] + (position - index) * (pulse[index + 1] - pulse[index]))
            position += stride

        # Limit, then decide with offset and noise
        limited = half * math.tanh(v / half)
        out[n] = 1 if limited + offset + noise[n] > 0 else 0


class LaneModel:
    def __init__(self, params, cable="14", ppm=0.0, jitter_rms=0.0, noise_rms=0.0, seed=1, pattern="prbs7",
                 phase_words=270):
        if pattern not in PATTERNS:
            raise ValueError(f"LaneModel: pattern must be one of {', '.join(PATTERNS)}, got {pattern!r}")
        if str(cable) not in CABLES:
            raise ValueError(f"LaneModel: cable must be one of {', '.join(CABLES)}, got {cable!r}")
        for name, value in (("ppm", ppm), ("jitter_rms", jitter_rms), ("noise_rms", noise_rms)):
            if not math.isfinite(value):
                raise ValueError(f"LaneModel: {name} must be finite")
        if jitter_rms < 0 or noise_rms < 0 or phase_words <= 0:
            raise ValueError("LaneModel: jitter_rms and noise_rms must not be negative, phase_words must be positive")
        self.params = params
        self.ctle_lines = code_table.read_table()
        self.cable = str(cable)
        self.ppm = float(ppm)
        self.jitter_rms = float(jitter_rms)
        self.noise_rms = float(noise_rms)
        self.pattern = pattern
        self.phase_words = int(phase_words)
        self.tx_ui = UI / (1 + self.ppm * 1e-6)
        self._random = np.random.default_rng(seed)
        self._normals = np.zeros(0)
        self._normal_next = 0
        self._bits = np.zeros(0, dtype=np.uint8)
        self._symbols = np.zeros(0)
        self._prbs31_state = 0x7FFFFFFF
        self._pulses = {}
        self._powers = {}
        self._cycle = 0
        self._code = None
        self._phase = 0.0
        self._edge_code = None
        self._edge_phase = 0.0
        self._rectifier_state = {"hp": 0.0, "lp": 0.0}
        self._data_steps = UI * np.arange(CYCLE_BITS)
        self._out = np.zeros(2 * CYCLE_BITS, dtype=np.uint8)
        self._times = np.zeros(2 * CYCLE_BITS)

    # Transmitter

    def _extend(self, count):
        # Generate transmitted bits up to index count - 1
        have = self._bits.size
        if count <= have:
            return
        count = max(count, 2 * have, 4096)
        new = count - have
        if self.pattern == "prbs7":
            fresh = prbs7(count)[have:]
        elif self.pattern == "prbs31":
            fresh = np.zeros(new, dtype=np.uint8)
            self._prbs31_state = prbs31_fill(fresh, self._prbs31_state)
        elif self.pattern == "ones":
            fresh = np.ones(new, dtype=np.uint8)
        else:
            fresh = np.zeros(new, dtype=np.uint8)
        levels = np.zeros(new) if self.pattern == "dead" else self.params.tx_emf * (2.0 * fresh - 1.0)
        self._bits = np.concatenate([self._bits, fresh])
        self._symbols = np.concatenate([self._symbols, levels])

    def sent_bits(self, n):
        """The first n bits on the wire, injected errors included (zeros for a dead transmitter)."""
        self._extend(int(n))
        return self._bits[:int(n)].copy()

    def inject_error(self, count=1):
        """Flip the next count bits that the transmitter launches after the current cycle, once each."""
        now = CLOCK_START + self._cycle * 4 * PERIOD
        first = max(int(math.ceil((now - TX_START) / self.tx_ui)), 0)
        self._extend(first + count)
        self._bits[first:first + count] ^= 1
        self._symbols[first:first + count] *= -1
        return first

    # Pulses

    def sampler_pulse(self, ctle_code):
        """Linear pulse at the sampler input, with limiter gain, pole and delay and the aperture."""
        if ctle_code not in self._pulses:
            params = self.params
            path = (params.pad(self.cable) * ctle.response(params, ctle_code, self.cable)
                    * limiter.response(params, params.freq) * sampler.aperture(params.freq, params.sampler_aperture))
            t, pulse = channel.without_baseline(*channel.pulse_response(params.freq, path, params.tx_emf))
            dt = t[1] - t[0]
            per_ui = int(round(UI / dt))
            peak = int(np.argmax(np.abs(pulse)))
            start = max(peak - PRE_UI * per_ui, 0)
            stop = min(peak + POST_UI * per_ui, pulse.size)
            self._pulses[ctle_code] = (t[start], dt, np.ascontiguousarray(pulse[start:stop]), t, pulse)
        return self._pulses[ctle_code]

    def ctle_pulse(self, ctle_code):
        params = self.params
        path = params.pad(self.cable) * ctle.response(params, ctle_code, self.cable)
        return channel.pulse_response(params.freq, path, params.tx_emf)

    def eye_heights(self):
        return np.array([channel.pulse_eye(*self.ctle_pulse(code))[0] for code in range(CTLE_CODES)])

    def best_code(self):
        """CTLE code of the largest inner eye at the CTLE output (first one on a tie)."""
        return int(np.argmax(self.eye_heights()))

    def centre_code(self, ctle_code):
        """Data code whose clock rises at the centre of the eye at the sampler input, at 0 ppm."""
        _, _, _, t, pulse = self.sampler_pulse(ctle_code)
        _, centre = channel.pulse_eye(t, pulse)
        target = TX_START + centre - CLOCK_START
        errors = (self.params.clock_delay - target + UI / 2) % UI - UI / 2
        return int(np.argmin(np.abs(errors)))

    # Receiver

    def _draw(self, count, rms):
        if rms == 0.0:
            return np.zeros(count)
        if self._normal_next + count > self._normals.size:
            self._normals = self._random.standard_normal(max(RANDOM_BLOCK, count))
            self._normal_next = 0
        values = self._normals[self._normal_next:self._normal_next + count] * rms
        self._normal_next += count
        return values

    def _sample(self, ctle_code, swing_code, times, out):
        first, dt, pulse, _, _ = self.sampler_pulse(ctle_code)
        newest = int((times[-1] + 10 * self.jitter_rms - TX_START - first) / self.tx_ui) + 2
        self._extend(newest + 1)
        jitter = self._draw(times.size, self.jitter_rms)
        noise = self._draw(times.size, self.noise_rms)
        sample_kernel(times, jitter, noise, pulse, first, dt, self._symbols, TX_START, self.tx_ui,
                      limiter.half_swing(self.params, swing_code), self.params.sampler_offset, out)
        return out

    def _set_phase(self, data_code, edge_code=None):
        # Accumulate each slice's moves so that a turn through code 0 is one period and not a jump
        delays = self.params.clock_delay
        edge_code = clock.edge_code(data_code) if edge_code is None else edge_code
        if self._code is None:
            self._phase = delays[data_code]
            self._edge_phase = self._phase + (delays[edge_code] - delays[data_code]) % PERIOD
        else:
            self._phase += clock.phase_move(delays, self._code, data_code)
            self._edge_phase += clock.phase_move(delays, self._edge_code, edge_code)
        self._code = data_code
        self._edge_code = edge_code

    @property
    def data_phase(self):
        """Data clock phase after the bench I edge (s), accumulated over every code move so far."""
        return self._phase

    def _check_codes(self, ctle_code, swing_code, data_code):
        if not (0 <= ctle_code < CTLE_CODES and 0 <= swing_code < SWING_CODES and 0 <= data_code < PI_CODES):
            raise ValueError(f"LaneModel: codes out of range: ctle {ctle_code}, swing {swing_code}, data {data_code}")

    def cycle(self, ctle_code, swing_code, data_code, edge_code=None):
        """Data and edge bits of the next 1.5 GHz cycle, oldest first.

        The edge slice runs at data_code + 32 unless edge_code is given.
        """
        ctle_code, swing_code, data_code = int(ctle_code), int(swing_code), int(data_code)
        self._check_codes(ctle_code, swing_code, data_code)
        if edge_code is not None:
            edge_code = int(edge_code)
            self._check_codes(ctle_code, swing_code, edge_code)
        self._set_phase(data_code, edge_code)

        # D0 and D180 alternate a UI apart, and so do E90 and E270 on the edge clock
        base = CLOCK_START + self._cycle * 4 * PERIOD
        times = self._times
        np.add(self._data_steps, base + self._phase, out=times[:CYCLE_BITS])
        np.add(self._data_steps, base + self._edge_phase, out=times[CYCLE_BITS:])
        self._cycle += 1
        out = self._sample(ctle_code, swing_code, times, self._out)
        return out[:CYCLE_BITS].copy(), out[CYCLE_BITS:].copy()

    def run(self, ctle_code, swing_code, data_code, cycles):
        """Data and edge bits of the next cycles at a static phase, oldest first."""
        ctle_code, swing_code, data_code = int(ctle_code), int(swing_code), int(data_code)
        self._check_codes(ctle_code, swing_code, data_code)
        self._set_phase(data_code)
        lag = self._edge_phase - self._phase
        data_bits = np.empty(cycles * CYCLE_BITS, dtype=np.uint8)
        edge_bits = np.empty(cycles * CYCLE_BITS, dtype=np.uint8)
        done = 0
        while done < cycles:
            count = min(RUN_CHUNK, cycles - done)
            start = CLOCK_START + self._cycle * 4 * PERIOD + self._phase
            data = start + UI * np.arange(count * CYCLE_BITS)
            out = np.empty(2 * data.size, dtype=np.uint8)
            self._sample(ctle_code, swing_code, np.concatenate([data, data + lag]), out)
            data_bits[done * CYCLE_BITS:(done + count) * CYCLE_BITS] = out[:data.size]
            edge_bits[done * CYCLE_BITS:(done + count) * CYCLE_BITS] = out[data.size:]
            self._cycle += count
            done += count
        return data_bits, edge_bits

    # Detector

    def _period_symbols(self):
        if self.pattern == "prbs7":
            return self.params.tx_emf * (2.0 * prbs7(127) - 1.0)
        if self.pattern == "prbs31":
            bits = np.zeros(PRBS31_PERIOD_BITS, dtype=np.uint8)
            prbs31_fill(bits, 0x7FFFFFFF)
            return self.params.tx_emf * (2.0 * bits - 1.0)
        level = {"zeros": -1.0, "ones": 1.0, "dead": 0.0}[self.pattern]
        return np.full(128, level * self.params.tx_emf)

    def _code_powers(self, ctle_code, swing_code):
        key = (int(ctle_code), int(swing_code))
        if key not in self._powers:
            self._powers[key] = detector.code_powers(self.params, key[0], key[1], self._period_symbols(), self.cable)
        return self._powers[key]

    def band_powers(self, ctle_code, swing):
        """Band powers (ctle_hp, limiter_hp, ctle_lp, limiter_lp) at a CTLE code and a mean swing."""
        return detector.band_powers(self.params, int(ctle_code), swing, None, self.cable, self._code_powers)

    def detector(self, ctle_code, swing, swap_first):
        """Comparator outputs (hp, lp) of one two-phase decision started with det_swap = swap_first.

        swing is the mean swing code over the decision, a real number, since the logic dithers its last bit.
        """
        ctle_code = int(ctle_code)
        self._check_codes(ctle_code, 0, 0)
        ctle_hp, limiter_hp, ctle_lp, limiter_lp = self.band_powers(ctle_code, swing)
        params = self.params
        sense = -1.0 if swap_first else 1.0
        duration = self.phase_words * WORD
        outputs = []
        for band, ctle_power, limiter_power, offset in (("hp", ctle_hp, limiter_hp, params.detector_offset_hp),
                                                        ("lp", ctle_lp, limiter_lp, params.detector_offset_lp)):
            difference = sense * detector.rectify(ctle_power - limiter_power, params.rectifier_gain)
            decision, self._rectifier_state[band] = detector.two_phase(
                difference, self._rectifier_state[band], duration, params.rectifier_tau, offset)
            outputs.append(decision)
        return outputs[0], outputs[1]

    def balance_codes(self, swing_code=None):
        return detector.balance_codes(self.params, swing_code, None, self.cable, self._code_powers)

    # Waveforms

    def ctle_waveform(self, ctle_code, pattern_bits, t):
        """CTLE-output differential voltage at times t for bits launched from TX_START at 0 ppm."""
        bits = np.asarray(pattern_bits, dtype=float)
        t = np.asarray(t, dtype=float)
        pulse_t, pulse = channel.without_baseline(*self.ctle_pulse(int(ctle_code)))
        dt = pulse_t[1] - pulse_t[0]
        per_ui = int(round(UI / dt))
        train = np.zeros(bits.size * per_ui)
        train[::per_ui] = 2 * bits - 1
        wave = signal.fftconvolve(train, pulse)[:train.size + pulse.size // 2]
        grid = TX_START + dt * np.arange(wave.size)
        return np.interp(t, grid, wave, left=0.0, right=np.nan)


def best_code(params, cable="14"):
    return LaneModel(params, cable=cable).best_code()


def balance_codes(params, swing_code=None, cable="14", pattern="prbs7"):
    """CTLE code where the high-pass decision changes sign and swing code where the low-pass one does."""
    return LaneModel(params, cable=cable, pattern=pattern).balance_codes(swing_code)


def model_eye(params, ctle_code, bits, t_start, t_stop, cable="14"):
    """Eye height (V) and width (UI) of the model's CTLE output for the bits, over t_start to t_stop."""
    model = LaneModel(params, cable=cable)
    t = np.arange(0.0, t_stop + WAVEFORM_STEP, WAVEFORM_STEP)
    v = model.ctle_waveform(ctle_code, bits, t)
    if not np.all(np.isfinite(v)):
        raise ParamsError("model_eye: the window runs past the bits given")
    opening = eye_opening(t, v, UI, t_start, t_stop, sent=bits)
    return opening["height"], opening["width"]
