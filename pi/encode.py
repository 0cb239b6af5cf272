# Interpolator phase encoder

import math

UNITS = 32
CODES = 128


def pi_controls(code):
    # Split the code into quadrant and position
    code = code % CODES
    quadrant, step = divmod(code, UNITS)

    # Fill in even quadrants, empty in odd ones
    on_q = step if quadrant % 2 == 0 else UNITS - step
    therm = [1 if unit < on_q else 0 for unit in range(UNITS)]

    # Invert I in quadrants 1 and 2, Q in quadrants 2 and 3
    sign_i = 1 if quadrant in (1, 2) else 0
    sign_q = 1 if quadrant in (2, 3) else 0
    return therm, sign_i, sign_q


def ideal_phase_deg(code):
    # Phase of the weighted sum of ideal quadrature sines
    therm, sign_i, sign_q = pi_controls(code)
    weight_q = sum(therm) * (-1 if sign_q else 1)
    weight_i = (UNITS - sum(therm)) * (-1 if sign_i else 1)
    return math.degrees(math.atan2(weight_q, weight_i)) % 360.0


if __name__ == "__main__":
    # Check one unit or one idle sign a step over the whole circle
    print("checking the encoding over all codes")
    for code in range(CODES):
        therm, sign_i, sign_q = pi_controls(code)
        next_therm, next_i, next_q = pi_controls(code + 1)
        moved = sum(abs(a - b) for a, b in zip(therm, next_therm))
        assert moved == 1, code
        on_q = sum(next_therm)
        if next_i != sign_i:
            assert on_q == UNITS, code
        if next_q != sign_q:
            assert on_q == 0, code
        step = (ideal_phase_deg(code + 1) - ideal_phase_deg(code)) % 360.0
        assert 0.0 < step < 10.0, code
    print("encoding ok")
