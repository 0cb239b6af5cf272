#!/usr/bin/env python3
# Training trace plot
# Generates doc/plots/training_<corner>.png from the training results of a blocks or lane run:
#   .venv/bin/python scripts/plot_training.py RUN_FOLDER OUTPUT.png RUN_NAME

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE_LIMIT = 100_000
CASES = (("train_from0", "from code 0"), ("train_from31", "from code 31"))


def read_traces(path):
    try:
        results = {entry["name"]: entry for entry in json.loads(path.read_text())}
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise SystemExit(f"plot_training: cannot read {path}: {error}")
    traces = {}
    for name, _ in CASES:
        trace = results.get(name, {}).get("train", {}).get("trace")
        if not trace:
            raise SystemExit(f"plot_training: no trace of {name} in {path}")
        traces[name] = trace
    return traces


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_training.py RUN_FOLDER OUTPUT.png RUN_NAME")
    folder, output, run = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    traces = read_traces(folder / "train.cases.json")
    print(f"plot_training: {', '.join(f'{name} {len(trace)} points' for name, trace in traces.items())}")

    # codes against words, both starts
    fig, axes = plt.subplots(2, 1, figsize=(7, 4.2), dpi=80, sharex=True)
    for (name, label), style in zip(CASES, ("-", "--")):
        trace = traces[name]
        words = [entry["word"] for entry in trace]
        axes[0].step(words, [entry["ctle_code"] for entry in trace], style, where="post", label=label)
        axes[1].step(words, [entry["swing_code"] for entry in trace], style, where="post", label=label)
    axes[0].set_ylabel("CTLE code")
    axes[0].set_ylim(-1, 32)
    axes[1].set_ylabel("swing code")
    axes[1].set_ylim(-0.5, 7.5)
    axes[1].set_xlabel("word (750 MHz)")
    axes[0].legend(loc="best", fontsize=8)
    axes[0].set_title(f"Adaptation on the link model, {run}", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output)
    size = output.stat().st_size
    if size > SIZE_LIMIT:
        raise SystemExit(f"plot_training: {output} is {size} bytes, over {SIZE_LIMIT}")
    print(f"plot_training: wrote {output} ({size} bytes)")


if __name__ == "__main__":
    main()
