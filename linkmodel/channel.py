"""Channel and pulse response."""

import numpy as np

from .constants import TX_EDGE, UI

SAMPLES_PER_UI = 64
PRE_CURSORS = 3
POST_CURSORS = 40
BASELINE_HALF_WIDTH = 1e-9

# Bench coax per metre of length
LENGTH_17 = 1.213
LENGTH_SHORT = 0.35
DELAY_PER_METRE = 4.6e-9
SKIN_KNEE_HZ = 3.44e6
SKIN_SHARE = 0.9
LOSS_FREQ = 6e9

# Pads, termination and coupling
PAD_CAP = 150e-15
HALF_OHM = 25.0
LOOP_OHM = 100.0
COUPLING_CAP = 100e-9


def interpolate_smooth(f_from, values, f_to):
    # Interpolate log magnitude and unwrapped phase, which stay smooth where real and imaginary parts ring
    magnitude = np.interp(f_to, f_from, np.log(np.maximum(np.abs(values), 1e-300)))
    phase = np.interp(f_to, f_from, np.unwrap(np.angle(values)))
    return np.exp(magnitude + 1j * phase)


def coax(freq, loss_db, length=1.0):
    # Skin loss with its DC part and internal inductance
    nepers = loss_db / (20 * np.log10(np.e))
    skin = np.sqrt(1 + 1j * freq / SKIN_KNEE_HZ)
    skin_scale = SKIN_SHARE * nepers / np.sqrt(1 + 1j * LOSS_FREQ / SKIN_KNEE_HZ).real

    # Dielectric loss rising with f, with the dispersion that keeps it causal
    dielectric_scale = (1 - SKIN_SHARE) * nepers
    ratio = freq / LOSS_FREQ
    dielectric = ratio * (1 + 1j * (2 / np.pi) * np.log(1 / ratio))

    delay = DELAY_PER_METRE * length
    return np.exp(-skin_scale * skin - dielectric_scale * dielectric - 2j * np.pi * freq * delay)


def pads(freq):
    # Launch and receive pads against 25 ohm each, and the AC coupling around the 100 ohm loop
    omega = 2 * np.pi * freq
    launch = 0.5 / (1 + 1j * omega * HALF_OHM * PAD_CAP)
    receive = 1 / (1 + 1j * omega * HALF_OHM * PAD_CAP)
    coupling = 1j * omega * LOOP_OHM * COUPLING_CAP / (1 + 1j * omega * LOOP_OHM * COUPLING_CAP)
    return launch * receive * coupling


def nominal_pad(freq, loss_db, length=1.0):
    return pads(freq) * coax(freq, loss_db, length)


def launch_spectrum(freq, amplitude):
    # One UI of the given differential EMF with TX_EDGE linear edges, launched at t = 0
    return amplitude * UI * np.sinc(freq * UI) * np.sinc(freq * TX_EDGE) * np.exp(-1j * np.pi * freq * UI)


def pulse_response(freq, response, amplitude):
    # Zero-pad to UI/64 steps; the AC coupling makes the DC term zero
    step = freq[1] - freq[0]
    count = int(round(SAMPLES_PER_UI / 2 / UI / step)) + 1
    full = np.zeros(count, dtype=complex)
    full[1:len(freq) + 1] = response * launch_spectrum(freq, amplitude)
    n = 2 * (count - 1)
    samples = np.fft.irfft(full, n=n) * step * n
    t = np.arange(n) / (step * n)
    return t, samples


def without_baseline(t, pulse):
    # The inverse FFT spreads the pulse area evenly over its 100 ns period, because the 16 kHz AC coupling
    # cannot show in it. Take that level back out, read half a period away from the peak.
    span = t[-1] + (t[1] - t[0])
    far = (t[int(np.argmax(np.abs(pulse)))] + span / 2) % span
    window = np.abs(t - far) < BASELINE_HALF_WIDTH
    return t, pulse - np.mean(pulse[window])


def step_response(freq, response, amplitude):
    # Sum the pulses of every UI from launch on
    t, pulse = without_baseline(*pulse_response(freq, response, amplitude))
    per_ui = int(round(UI / (t[1] - t[0])))
    return t, np.cumsum(pulse.reshape(-1, per_ui), axis=0).reshape(-1)


def pulse_eye(t, pulse):
    # Inner NRZ eye from the pulse: twice the main cursor less every other cursor
    dt = t[1] - t[0]
    per_ui = int(round(UI / dt))
    peak = int(np.argmax(pulse))
    best = (-np.inf, t[peak])
    for shift in range(-per_ui // 2, per_ui // 2 + 1):
        centre = peak + shift
        cursors = pulse[centre - PRE_CURSORS * per_ui:centre + (POST_CURSORS + 1) * per_ui:per_ui]
        main = pulse[centre]
        height = 2 * (main - (np.sum(np.abs(cursors)) - abs(main)))
        if height > best[0]:
            best = (height, t[centre])
    return best
