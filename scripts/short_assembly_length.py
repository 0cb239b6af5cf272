#!/usr/bin/env python3
# Short assembly length from the model

"""Detector balance and best-eye code of the short assembly at candidate lengths, on the model.

Reads the run folders of bench blocks at tt, ss and ff (their params.npz and their cable AC deck), runs that deck
again with the 17 dB cable replaced by coax_side legs of each candidate length, and prints, for each length and
corner, the joint balance of the two detector loops (CTLE code and mean swing, the swing on quarter codes) and the
best-eye code. The length of coax_short in channel/coax.sp was chosen once from this table, so that the balance lies
inside codes 6 to 25 at every corner; the runs that judge the length never choose it.

usage: short_assembly_length.py LENGTH_M [LENGTH_M ...] --runs TT_FOLDER SS_FOLDER FF_FOLDER --work FOLDER
"""

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (str(ROOT), str(ROOT / "benches")):
    if folder not in sys.path:
        sys.path.append(folder)

import blocks  # noqa: E402
from linkmodel.lane import LaneModel  # noqa: E402
from linkmodel.params import LinkParams  # noqa: E402

CABLE_DECK = "blocks_cable_ac.sp"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
LEG = ".subckt coax_candidate inp inn outp outn\nxp inp outp coax_side len={length}\nxn inn outn coax_side len={length}\n.ends\n"


def load_params(folder):
    # A run folder from before the short assembly has no pad_short, which each candidate supplies
    with np.load(folder / "params.npz", allow_pickle=False) as data:
        values = {name: data[name] for name in data.files}
    values["corner"] = str(values["corner"])
    values.setdefault("pad_short", values["pad14"])
    names = {field.name for field in dataclasses.fields(LinkParams)}
    return LinkParams(**{name: value for name, value in values.items() if name in names})


def candidate_pad(run_folder, work, length):
    # The run's own cable deck, its 17 dB cable swapped for the candidate
    work.mkdir(parents=True, exist_ok=True)
    deck = (run_folder / CABLE_DECK).read_text()
    if not re.search(r"^xcable17 .* coax17$", deck, re.M):
        raise SystemExit(f"short_assembly_length: {run_folder / CABLE_DECK} has no 17 dB cable line to replace")
    deck = re.sub(r"^(xcable17 .*) coax17$", r"\1 coax_candidate", deck, flags=re.M)
    deck = deck.replace("\n.control", "\n" + LEG.format(length=length) + ".control", 1)
    for line in deck.splitlines():
        if line.startswith(".include"):
            included = Path(line.split()[1])
            if not included.is_absolute():
                shutil.copy(run_folder / included, work / included)
    (work / CABLE_DECK).write_text(deck)

    # load the kit's compact model as the sign-off tool does, one thread a run
    (work / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    with open(work / "ngspice.log", "w") as output:
        status = subprocess.run(["ngspice", "-b", CABLE_DECK], cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if status.returncode != 0 or "lane-done" not in (work / "ngspice.log").read_text():
        raise SystemExit(f"short_assembly_length: ngspice failed in {work}")
    return blocks.cable_on_grid(work, "pad17", blocks.frequency_grid())


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("lengths", type=float, nargs="+")
    parser.add_argument("--runs", type=Path, nargs=3, required=True, metavar=("TT", "SS", "FF"))
    parser.add_argument("--work", type=Path, required=True)
    arguments = parser.parse_args()
    for length in arguments.lengths:
        if not 0.05 <= length <= 1.0:
            raise SystemExit(f"short_assembly_length: a length of {length} m is no short assembly")

    print("length  corner  balance code  balance swing  best-eye code  eye at balance %", flush=True)
    for length in arguments.lengths:
        for run_folder in arguments.runs:
            params = load_params(run_folder)
            work = arguments.work / f"{params.corner}_{length:.3f}"
            pad = candidate_pad(run_folder, work, length)
            params = dataclasses.replace(params, pad_short=pad)
            model = LaneModel(params, cable="short")
            code, swing = model.balance_codes(None)
            eyes = model.eye_heights()
            best = int(np.argmax(eyes))
            print(f"{length:6.3f}  {params.corner:6}  {code:12d}  {swing:13.2f}  {best:13d}  "
                  f"{100 * eyes[code] / eyes[best]:16.1f}", flush=True)


if __name__ == "__main__":
    main()
