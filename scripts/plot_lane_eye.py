#!/usr/bin/env python3
# Lane eye plot
# Generates doc/plots/lane_eye_<corner>.png from the lane bench's run folder:
#   .venv/bin/python scripts/plot_lane_eye.py RUN_FOLDER OUTPUT.png

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, waves  # noqa: E402
from measure.figures import read_figures  # noqa: E402

UI = 1 / 12e9


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lane_eye.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])

    # check that the folder holds a lane run
    if not folder.is_dir():
        raise SystemExit(f"plot_lane_eye: no lane run in {folder}, the folder does not exist")
    for name in ("lane.sp", "lane.txt", "command.log"):
        if not (folder / name).is_file():
            raise SystemExit(f"plot_lane_eye: no lane run in {folder}, it holds no {name}")

    # read the saved vectors named in the deck's copy, its continuation lines joined
    deck = (folder / "lane.sp").read_text().replace("\n+", " ").splitlines()
    names = next((line.split()[2:] for line in deck if line.startswith("wrdata lane.txt")), None)
    if names is None:
        raise SystemExit(f"plot_lane_eye: {folder / 'lane.sp'} writes no lane.txt")
    try:
        table = waves.read_wrdata(folder / "lane.txt", names)
    except MeasureError as error:
        raise SystemExit(f"plot_lane_eye: {error}")

    # fold from 24 UI past the flight, so the settling bits are left out
    figures = read_figures(folder / "command.log")
    flight = figures.get("flight_ns", figures.get("flight_bound_ns"))
    if flight is None:
        raise SystemExit(f"plot_lane_eye: {folder / 'command.log'} gives no flight_ns or flight_bound_ns, "
                         "so the lane did not finish")
    start = flight * 1e-9 + 24 * UI

    # fold two UIs of the CTLE and limiter outputs
    print(f"plot_lane_eye: folding {folder / 'lane.txt'} from {start * 1e9:.2f} ns")
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for axis, name, title in ((axes[0], "ctle", "CTLE output"), (axes[1], "limiter", "sampler input")):
        t, v = table[name]
        keep = t > start
        t, v = t[keep], v[keep]
        phase = np.mod(t - start, 2 * UI)
        breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
        for segment_t, segment_v in zip(np.split(phase, breaks), np.split(v, breaks)):
            axis.plot(segment_t * 1e12, segment_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
        axis.set_title(title)
        axis.set_xlabel("time (ps)")
        axis.set_ylabel("differential (mV)")
        axis.grid(True, linewidth=0.3)
    fig.suptitle("PRBS7 at 12 Gb/s through the 14 dB cable, schematic")
    fig.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(output)
    print(f"plot_lane_eye: wrote {output}")


if __name__ == "__main__":
    main()
