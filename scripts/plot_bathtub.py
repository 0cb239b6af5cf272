#!/usr/bin/env python3
"""Bathtub at +300 and -300 ppm from link parameters and the logic's phase histograms.

Usage: .venv/bin/python scripts/plot_bathtub.py PARAMS_NPZ HISTOGRAM_JSON OUTPUT_PNG [RUN_NAME]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from linkmodel import stats  # noqa: E402
from linkmodel.constants import UI  # noqa: E402
from linkmodel.params import LinkParams, ParamsError  # noqa: E402

PPMS = (300.0, -300.0)
JITTER_RMS = 1e-12
NOISE_RMS = 1e-3
FLOOR = 1e-18
SIZE_LIMIT = 100_000


def main(params_path, histogram_path, output, run):
    # Read the parameters and histograms
    print(f"plot_bathtub: reading {params_path} and {histogram_path}")
    params = LinkParams.load(params_path)
    ctle_code, swing_code, histograms = stats.load_phase_histograms(histogram_path)
    missing = [ppm for ppm in PPMS if ppm not in histograms]
    if missing:
        raise ParamsError(f"{histogram_path}: no histogram at {', '.join(f'{ppm:+.0f}' for ppm in missing)} ppm")

    # Draw one curve for each frequency offset
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=80)
    for ppm in PPMS:
        print(f"plot_bathtub: {ppm:+.0f} ppm at CTLE code {ctle_code}, swing code {swing_code}")
        phases, rates = stats.ber_curve(params, ctle_code, swing_code, histograms[ppm], JITTER_RMS, NOISE_RMS)
        width = stats.opening(phases, rates) / UI
        axes.semilogy(phases / UI, np.maximum(rates, FLOOR), label=f"{ppm:+.0f} ppm, {width:.3f} UI at 1e-12")
    axes.axhline(stats.BER_TARGET, color="gray", linestyle="--", linewidth=1)
    axes.set_ylim(FLOOR, 1)
    axes.set_xlabel("sampling phase from the pulse peak (UI)")
    axes.set_ylabel("errors per transition")
    axes.set_title(f"Bathtub, {params.corner}, {run}", fontsize=10)
    axes.grid(True, linewidth=0.5)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()

    # Write the PNG and hold it to its size
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    size = output.stat().st_size
    if size > SIZE_LIMIT:
        raise SystemExit(f"plot_bathtub: {output} is {size} bytes, over {SIZE_LIMIT}")
    print(f"plot_bathtub: wrote {output} ({size} bytes)")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    params_file, histogram_file, output_file = (Path(arg) for arg in sys.argv[1:4])
    run_name = sys.argv[4] if len(sys.argv) == 5 else params_file.parent.name
    try:
        main(params_file, histogram_file, output_file, run_name)
    except ParamsError as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        sys.exit(1)
