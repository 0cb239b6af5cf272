#!/usr/bin/env python3
# Interpolator phase sweep

import argparse
import os
import re
import subprocess
import sys

from encode import CODES, UNITS, pi_controls

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = ["clk_buffer", "pi_slice", "cml2cmos"]
BENCH = os.path.join(ROOT, "benches", "pi_phase.sp")
PERIOD_DEG = 360.0


def control_sources(code):
    # Write the static code levels for the data slice at code and the edge slice at code + 32
    lines = []
    for side, value in (("d", code), ("e", (code + 32) % CODES)):
        therm, sign_i, sign_q = pi_controls(value)
        for unit in range(UNITS):
            lines.append(f"Vt{side}{unit} t{side}{unit}_src 0 {{vdd*{therm[unit]}}}")
            lines.append(f"Rt{side}{unit} t{side}{unit}_src t{side}{unit} 1k")
        lines.append(f"Vsi{side} si{side}_src 0 {{vdd*{sign_i}}}")
        lines.append(f"Rsi{side} si{side}_src si{side} 1k")
        lines.append(f"Vsq{side} sq{side}_src 0 {{vdd*{sign_q}}}")
        lines.append(f"Rsq{side} sq{side}_src sq{side} 1k")
    return lines


def make_deck(code, header, step=None):
    # Put the header, the cells and the bench body together with this code's sources
    body = open(BENCH).read().splitlines()[1:]
    start = body.index("* phase code sources")
    end = body.index("", start)
    body = body[:start + 1] + control_sources(code) + body[end:]
    body = [re.sub(r"^\.param code=.*", f".param code={code}", line) for line in body]
    if step:
        body = [re.sub(r"^tran .*", f"tran {step}", line) for line in body]
    deck = [f"* pi_phase at code {code}", f".include {header}"]
    deck += [f".include {os.path.join(ROOT, 'circuits', cell + '.sp')}" for cell in LEAVES + ["pi"]]
    return "\n".join(deck + body) + "\n"


def run_code(code, header, workdir, step=None):
    # Run one code and read the printed figures
    deck = os.path.abspath(os.path.join(workdir, f"pi_phase_{code}.sp"))
    with open(deck, "w") as handle:
        handle.write(make_deck(code, header, step))
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if result.returncode != 0 or "phase_deg" not in figures or "edge_phase_deg" not in figures:
        raise RuntimeError(f"code {code}: simulation failed, see {deck}")
    return figures


def phase_statistics(phases):
    # Unwrap the phase over the codes, then count reversals and fit a line
    unwrapped = [phases[0]]
    for value in phases[1:]:
        step = (value - unwrapped[-1]) % PERIOD_DEG
        if step > PERIOD_DEG / 2:
            step -= PERIOD_DEG
        unwrapped.append(unwrapped[-1] + step)
    count = len(unwrapped)
    steps = [b - a for a, b in zip(unwrapped, unwrapped[1:])]
    wrap = (unwrapped[0] + PERIOD_DEG - unwrapped[-1]) if count == CODES else None
    all_steps = steps + ([wrap] if wrap is not None else [])
    mean_code = (count - 1) / 2.0
    mean_phase = sum(unwrapped) / count
    slope = sum((k - mean_code) * (p - mean_phase) for k, p in enumerate(unwrapped))
    slope /= sum((k - mean_code) ** 2 for k in range(count))
    residual = [p - (mean_phase + slope * (k - mean_code)) for k, p in enumerate(unwrapped)]
    return {
        "step_avg_deg": (unwrapped[-1] - unwrapped[0]) / (count - 1),
        "step_fit_deg": slope,
        "step_min_deg": min(all_steps),
        "step_max_deg": max(all_steps),
        "reversals": sum(1 for s in all_steps if s < 0),
        "inl_deg": max(abs(r) for r in residual),
        "unwrapped": unwrapped,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--step", default=None, help="transient step and stop, e.g. '1p 1.7n'")
    parser.add_argument("--codes", default=None, help="comma-separated data codes; default all through both slices")
    args = parser.parse_args()
    if not args.header:
        sys.exit("no header: give --header or set SIGNOFF_HEADER")

    # Each run gives the data slice at code and the edge slice at code + 32
    if args.codes:
        data_codes = [int(c) for c in args.codes.split(",")]
    else:
        data_codes = [c for c in range(CODES) if (c // 32) % 2 == 0]
    phases = {}
    delay_code0 = None
    for number, code in enumerate(data_codes):
        figures = run_code(code, args.header, args.workdir, args.step)
        phases[code] = figures["phase_deg"] % PERIOD_DEG
        phases[(code + 32) % CODES] = figures["edge_phase_deg"] % PERIOD_DEG
        if code == 0:
            delay_code0 = figures["delay_ps"]
            print(" ".join(f"{k} = {v:.4g}" for k, v in figures.items()), flush=True)
        print(f"run {number + 1}/{len(data_codes)}: code {code} phase {phases[code]:.2f}, "
              f"code {(code + 32) % CODES} phase {phases[(code + 32) % CODES]:.2f}", flush=True)

    codes = sorted(phases)
    for code in codes:
        print(f"phase[{code}] = {phases[code]:.3f}")
    if codes == list(range(CODES)):
        stats = phase_statistics([phases[c] for c in codes])
        for name in ("step_avg_deg", "step_fit_deg", "step_min_deg", "step_max_deg", "reversals", "inl_deg"):
            print(f"{name} = {stats[name]:.4g}")
    if delay_code0 is not None:
        print(f"delay_code0_ps = {delay_code0:.4g}")


if __name__ == "__main__":
    main()
