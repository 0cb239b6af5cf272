"""Model eye height at the CTLE output against CTLE code, for the three cables at tt, ss and ff.

Usage: .venv/bin/python scripts/plot_eye_against_code.py OUTPUT LABEL RUN_FOLDER [RUN_FOLDER ...]
Each RUN_FOLDER is a bench blocks run folder holding eye_against_code.json; LABEL names the runs in the title.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CABLES = [("14", "14 dB cable"), ("17", "17 dB cable"), ("short", "short assembly")]
STYLES = {"tt": "-", "ss": "--", "ff": ":"}


def main(output, label, folders):
    # Read each corner's curves
    runs = []
    for folder in folders:
        path = Path(folder) / "eye_against_code.json"
        print(f"plot_eye_against_code: reading {path}")
        record = json.loads(path.read_text())
        runs.append((record["corner"], record["eye_v"]))

    # Draw one panel a cable, one line a corner, the best code marked
    figure, panels = plt.subplots(1, len(CABLES), figsize=(9, 3.4), dpi=100, sharey=True)
    for axes, (cable, title) in zip(panels, CABLES):
        for corner, curves in runs:
            eyes = np.asarray(curves[cable]) * 1e3
            best = int(np.argmax(eyes))
            line, = axes.plot(np.arange(eyes.size), eyes, STYLES.get(corner, "-"), label=f"{corner} (best {best})")
            axes.plot(best, eyes[best], "o", color=line.get_color(), markersize=4)
        axes.set_title(title, fontsize=10)
        axes.set_xlabel("CTLE code")
        axes.grid(True, linewidth=0.5)
        axes.legend(fontsize=8, loc="lower right")
    panels[0].set_ylabel("inner eye height (mV)")
    figure.suptitle(f"Model eye at the CTLE output against code, {label}", fontsize=10)
    figure.tight_layout()

    # Write the PNG
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100,
                   metadata={"Software": f"scripts/plot_eye_against_code.py, Matplotlib {matplotlib.__version__}"})
    print(f"plot_eye_against_code: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    main(Path(sys.argv[1]), sys.argv[2], sys.argv[3:])
