"""Insertion loss of coax14, coax17 and coax_short, written to doc/plots/channel_loss.png.

Usage: .venv/bin/python scripts/plot_channel_loss.py RUN_FOLDER [OUTPUT]
RUN_FOLDER holds coax14_s21.txt, coax17_s21.txt and coax_short_s21.txt from benches/channel.sp.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from channel_pulse import ChannelDataError, read_s21  # noqa: E402

TOP = 12e9
MARK = 6e9
CABLES = [("coax14", "s21"), ("coax17", "s21_17"), ("coax_short", "s21_short")]


def main(folder, output):
    # Read the three cables
    curves = []
    for name, vector in CABLES:
        path = Path(folder) / f"{name}_s21.txt"
        print(f"plot_channel_loss: reading {path}")
        frequency, s21 = read_s21(path, vector)
        keep = (frequency > 0) & (frequency <= TOP)
        curves.append((name, frequency[keep], -20 * np.log10(np.abs(s21[keep]))))

    # Draw the loss against frequency
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, frequency, loss in curves:
        at_mark = np.interp(MARK, frequency, loss)
        axes.plot(frequency / 1e9, loss, label=f"{name} ({at_mark:.2f} dB at 6 GHz)")
    axes.axvline(MARK / 1e9, color="gray", linestyle="--", linewidth=1)
    axes.set_xlim(0, TOP / 1e9)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("Channel insertion loss, 100 ohm differential")
    axes.grid(True, linewidth=0.5)
    axes.legend(loc="upper left")
    figure.tight_layout()

    # Write the PNG
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100, metadata={"Software": f"scripts/plot_channel_loss.py, Matplotlib {matplotlib.__version__}"})
    print(f"plot_channel_loss: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    target = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "doc" / "plots" / "channel_loss.png"
    try:
        main(sys.argv[1], target)
    except ChannelDataError as error:
        print(f"plot_channel_loss: {error}", file=sys.stderr)
        sys.exit(1)
