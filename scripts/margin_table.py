#!/usr/bin/env python3
# Margin tables at wire 1 and wire 2 from one signoff run
#
# Usage: margin_table.py RUN_SPEC_FOLDER
# RUN_SPEC_FOLDER is the spec folder of a signoff run, for example build/signoff/beicap_rx/spec. The script
# reads the figures that each bench printed into its log and prints the margin tables of doc/results.rst as
# reStructuredText list tables. A figure that a run did not print is an error. The model rows come from bench
# blocks at wire 1 and from bench lane at wire 2, which fits the model and trains the logic there itself; neither
# bench prints them at ss and -40 C.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import read_figures  # noqa: E402


def run_figures(folder):
    # a command bench logs to command.log, a deck to run.log
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise SystemExit(f"margin_table: no command.log or run.log in {folder}")
    return read_figures(logs[0])


def run_key(name):
    # folder names look like tt, tt_wire_2, ss_temp_-40, ss_temp_105_wire_2 or ss_wire_2.0
    parts = name.split("_")
    corner = parts[0]
    settings = {}
    for key, value in zip(parts[1::2], parts[2::2]):
        settings[key] = float(value)
    return corner, settings.get("temp"), settings.get("wire", 1.0)


def runs(spec, bench):
    found = {}
    folder = spec / bench
    if not folder.is_dir():
        raise SystemExit(f"margin_table: no runs of bench {bench} in {spec}")
    for run in sorted(folder.iterdir()):
        if run.is_dir():
            found[run_key(run.name)] = run_figures(run)
    return found


def figure(table, key, name):
    if key not in table:
        raise SystemExit(f"margin_table: no run at {key}")
    if name not in table[key]:
        raise SystemExit(f"margin_table: the run at {key} printed no {name}")
    return table[key][name]


def demux_smallest(figures, kind):
    values = [value for name, value in figures.items() if name.startswith("demux_") and name.endswith(f"_{kind}_ps")]
    if not values:
        raise SystemExit(f"margin_table: no demux {kind} margins printed")
    return min(values)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def model_runs(spec, lane):
    # bench blocks runs at wire 1, and bench lane prints the model's figures at wire 2
    model = {key: figures for key, figures in runs(spec, "blocks").items() if key[2] == 1.0}
    model.update({key: figures for key, figures in lane.items() if key[2] == 2.0})
    return model


def lane_table(spec):
    lane = runs(spec, "lane")
    blocks = model_runs(spec, lane)
    # the slow corner at -40 C runs at wire 1 only, and no model figure is printed there
    keys = [(corner, None, wire) for corner in ("tt", "ss", "ff") for wire in (1.0, 2.0)] + [("ss", -40.0, 1.0)]
    model_keys = keys[:-1]
    header = ["figure"] + [f"{corner}, wire {wire:.0f}" if temp is None else f"{corner}, {temp:.0f} C, wire {wire:.0f}"
                           for corner, temp, wire in keys]
    entries = [
        ("PRBS7 errors in bits", lane, lambda f: f"{f['prbs_errors']:.0f} in {f['prbs_bits']:.0f}"),
        ("CTLE eye height", lane, lambda f: f"{f['ctle_eye_mv']:.1f} mV"),
        ("CTLE eye width", lane, lambda f: f"{f['ctle_eye_ui']:.3f} UI"),
        ("data sampler margin, early", lane, lambda f: f"{f['sampler_early_ps']:.1f} ps"),
        ("data sampler margin, late", lane, lambda f: f"{f['sampler_late_ps']:.1f} ps"),
        ("smallest demux setup margin", lane, lambda f: f"{demux_smallest(f, 'setup'):.1f} ps"),
        ("smallest demux hold margin", lane, lambda f: f"{demux_smallest(f, 'hold'):.1f} ps"),
        ("model error, eye height", lane, lambda f: f"{f['model_height_error_pct']:.1f} %"),
        ("model error, eye width", lane, lambda f: f"{f['model_width_error_pct']:.1f} %"),
        ("opening at 1e-12 (model)", blocks, lambda f: f"{f['opening_1e12_ui']:.3f} UI"),
        ("adapted code error from 0 and 31 (model)", blocks,
         lambda f: f"{f['adapt_from0_code_error']:.0f}, {f['adapt_from31_code_error']:.0f}"),
    ]
    rows = []
    for label, table, text in entries:
        row = [label]
        for key in keys:
            bench = "lane" if table is lane or key[2] == 2.0 else "blocks"
            if table is blocks and key not in model_keys:
                row.append("not run")
                continue
            if key not in table:
                raise SystemExit(f"margin_table: no run of bench {bench} at {key}")
            try:
                row.append(text(table[key]))
            except KeyError as error:
                raise SystemExit(f"margin_table: the run of bench {bench} at {key} printed no {error.args[0]}")
        rows.append(row)
    return list_table(header, rows)


def slow_table(spec):
    sampler = runs(spec, "sampler")
    interpolator = runs(spec, "interpolator")
    ctle = runs(spec, "ctle")
    keys = [("ss", temp, wire) for temp in (-40.0, 105.0) for wire in (1.0, 2.0)]
    header = ["figure"] + [f"ss, {temp:.0f} C, wire {wire:.0f}" for _, temp, wire in keys]
    entries = [
        (sampler, "resolve_ps", "sampler resolve time", "{:.1f} ps"),
        (sampler, "wrong_decisions", "sampler wrong decisions", "{:.0f}"),
        (interpolator, "step_avg_deg", "interpolator average step", "{:.2f} degrees"),
        (interpolator, "inl_deg", "interpolator INL", "{:.2f} degrees"),
        (interpolator, "reversals", "interpolator reversals", "{:.0f}"),
        (interpolator, "crossing_jump_codes", "edge jump at a quadrant crossing", "{:.2f} codes"),
        (ctle, "boost_code0_db", "CTLE boost at code 0", "{:.2f} dB"),
        (ctle, "boost_code31_db", "CTLE boost at code 31", "{:.2f} dB"),
    ]
    rows = [[label] + [form.format(figure(table, key, name)) for key in keys] for table, name, label, form in entries]
    return list_table(header, rows)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: margin_table.py RUN_SPEC_FOLDER")
    spec = Path(sys.argv[1])
    print("reading", spec, file=sys.stderr)
    print(lane_table(spec))
    print()
    print(slow_table(spec))


if __name__ == "__main__":
    main()
