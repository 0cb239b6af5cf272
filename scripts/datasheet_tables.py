#!/usr/bin/env python3
# Datasheet performance tables

import argparse
import fnmatch
import itertools
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import FIGURE, read_figures  # noqa: E402

LOGS = ("command.log", "run.log", "post.log")

# Source of each figure, by bench, with exceptions by figure
SOURCES = {
    # the cable's RLGC ladder and the pads in ngspice, a bench model that no silicon corner moves
    "channel": "cable model",
    # pad, ESD load and first CTLE stage in ngspice
    "rx_input": "schematic",
    # both CTLE stages loaded by the limiter and the detector in ngspice
    "ctle": "schematic",
    # dividers and reset retimer in ngspice
    "dividers": "schematic",
    # the Miller capacitor cell and its code driver on an ideal bias in ngspice
    "miller_cap_op": "schematic",
    # StrongARM, clock driver and demux load in ngspice
    "sampler": "schematic",
    # clock buffers, interpolator slices and converters in ngspice
    "interpolator": "schematic",
    # link model fitted to this run's block simulations, trained by the RTL in Icarus
    "blocks": "model",
    # transistor lane in ngspice at the codes found on the model
    "lane": "schematic",
    # the model's eye compared with the transistor lane's eye
    "lane.model_height_error_pct": "model against schematic",
    "lane.model_width_error_pct": "model against schematic",
    # the model's adaptation, direction and opening, which bench lane prints at wire 2 from its own fit
    "lane.adapt_from0_code_error": "model",
    "lane.adapt_from31_code_error": "model",
    "lane.adapt_words": "model",
    "lane.adapt_swing_code_min": "model",
    "lane.adapt_swing_code_max": "model",
    "lane.opening_1e12_ui": "model",
    # the transistor detector's direction through the transistor CTLE and limiter, at either wire
    "lane.direction_misses": "schematic",
    "blocks.direction_misses": "schematic",
    "blocks.direction_decisions": "schematic",
    # the RTL in Icarus around the link model
    "logic": "RTL",
    # the logic through the stock OpenROAD flow of the kit
    "flow": "routed layout",
}


class TableError(RuntimeError):
    pass


# configuration

def load_rows(config):
    # Return the merged settings, the included files' rows (the specification's) and the file's own rows
    own = tomllib.loads(config.read_text())
    included = own.get("include", [])
    settings = {}
    for name in [included] if isinstance(included, str) else included:
        settings = merge(settings, tomllib.loads((ROOT / name).read_text()))
    specification_rows = settings.pop("spec", [])
    project_rows = own.pop("spec", [])
    return merge(settings, own), specification_rows, project_rows


def merge(first, second):
    merged = dict(first)
    for key, value in second.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def read_pending(path, design):
    # Keep the keys of the form NAME:spec:ROW whose NAME, which may hold *, matches this design
    keys = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key = line.split()[0]
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(design, parts[0]):
            keys.append(key)
    return keys


def pending_keys(row, keys):
    return [key for key in keys if fnmatch.fnmatchcase(row["name"], key.split(":")[2])]


# run folders

def expected_runs(row, corners):
    # List (corner, settings) for each corner and combination of the row's conditions, keys sorted
    at = {key: value if isinstance(value, list) else [value] for key, value in sorted(row.get("at", {}).items())}
    return [(corner, dict(zip(at, values))) for corner in row.get("corners", corners)
            for values in itertools.product(*at.values())]


def folder_key(name, corners):
    # Folder names look like tt, ss_temp_-40, ss_temp_105_wire_2 or tt_wire_2.0
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            parts = name[len(corner) + 1:].split("_") if name != corner else []
            if len(parts) % 2:
                break
            try:
                return corner, {key: float(value) for key, value in zip(parts[::2], parts[1::2])}
            except ValueError:
                break
    raise TableError(f"cannot read the run folder name {name}")


def find_run(spec, bench, corner, settings, corners):
    folder = spec / bench
    if not folder.is_dir():
        raise TableError(f"no folder of bench {bench} in {spec}")
    wanted = (corner, {key: float(value) for key, value in settings.items()})
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        if folder_key(run.name, corners) == wanted:
            return run
    raise TableError(f"no run folder of bench {bench} at {where(corner, settings)} in {folder}")


def where(corner, settings):
    return " ".join([corner] + [f"{key}={value}" for key, value in settings.items()])


def run_value(run, figure):
    # Take the figure from the run's logs, and stop on a line that names it without one finite number
    logs = [run / name for name in LOGS if (run / name).is_file()]
    if not logs:
        raise TableError(f"no {', '.join(LOGS)} in {run}")
    values = []
    for log in logs:
        figures = read_figures(log)
        for line in log.read_text(errors="replace").splitlines():
            if line.partition("=")[0].strip() != figure:
                continue
            match = FIGURE.match(line)
            value = finite(match.group(2)) if match else None
            if value is None or figure not in figures:
                raise TableError(f"garbled line for {figure} in {log}: {line.strip()!r}")
            values.append(value)
    if not values:
        raise TableError(f"{figure} was not printed in {run}")
    if len(set(values)) > 1:
        raise TableError(f"{figure} was printed with {len(set(values))} different values in {run}")
    return values[0]


def finite(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# text

def number(value):
    if value == int(value) and abs(value) < 1e7:
        return f"{int(value):d}"
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    if "max" in row:
        return f"at most {number(row['max'])}{unit}"
    raise TableError(f"row {row['name']} has no min or max")


def setting_text(settings):
    parts = []
    for key, value in settings.items():
        parts.append(f"{number(value)} °C" if key == "temp" else f"{key} {number(value)}")
    return ", ".join(parts)


def source_of(figure):
    bench = figure.split(".")[0]
    if figure in SOURCES:
        return SOURCES[figure]
    if bench in SOURCES:
        return SOURCES[bench]
    raise TableError(f"no source label for bench {bench} in the script's table")


def row_cells(row, spec, corners, pending, skipped):
    # Return the cells of one row, with each value in the column of its corner
    name = row["name"]
    if "figure" not in row:
        raise TableError(f"row {name} has no figure")
    bench, _, figure = row["figure"].partition(".")
    if row.get("samples"):
        raise TableError(f"row {name} has mismatch samples, which this script does not read")
    columns = {corner: [] for corner in corners}
    for corner, settings in expected_runs(row, corners):
        label = setting_text(settings)
        if bench in skipped:
            text = "not in this run"
        else:
            try:
                text = number(run_value(find_run(spec, bench, corner, settings, corners), figure))
            except TableError as error:
                raise TableError(f"row {name}: {error}") from None
        columns[corner].append(f"{label}: {text}" if label else text)
    title = f"**{name}**" + (" (stretch)" if row.get("stretch") else "")
    # a bar in the text would open a reStructuredText substitution, as in |Vdsat|
    about = row.get('about', '').replace('|', '\\|')
    return [f"{title}\n\n{about}", limit_text(row)] + \
        ["\n\n".join(columns[corner]) for corner in corners] + \
        [source_of(row["figure"]), ", ".join(f"``{key}``" for key in pending_keys(row, pending))]


def list_table(title, header, rows):
    widths = " ".join(["34", "12"] + ["14"] * (len(header) - 4) + ["10", "16"])
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            marker = "   * - " if index == 0 else "     - "
            paragraphs = cell.split("\n") if cell else [""]
            lines.append((marker + paragraphs[0]).rstrip())
            lines += [("       " + paragraph).rstrip() for paragraph in paragraphs[1:]]
    return lines


def render(label, tables, corners, no_corners, skipped_rows):
    lines = [
        f".. Generated by scripts/datasheet_tables.py from the {label}.",
        ".. Do not edit this file by hand. Run the script again on a new run.",
        "",
        f"The figures below come from the {label}, as its benches printed them into their logs. Each value is",
        "given in the unit of its limit, in the column of the corner at which it ran, after the temperature or",
        "wire setting of the run where the row names one. The source column says whether a figure comes from",
        "the cable model, the link model, the schematic, the RTL or the routed layout. Nothing is extracted. The verdict on each",
        "row is signoff's own, and the pending column gives the key under which a row stands in the pending list.",
        "",
    ]
    for bench, reason in no_corners.items():
        lines += [f"Bench ``{bench}`` runs once, with no process corner ({reason}). Its figures stand in the",
                  "column of the corner that its rows name.", ""]
    if skipped_rows:
        lines += ["These rows were not in this run and show no figure: "
                  + ", ".join(f"``{name}``" for name in skipped_rows) + ".", ""]
    header = ["row", "limit"] + corners + ["source", "pending"]
    for title, rows in tables:
        lines += list_table(title, header, rows) + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's performance tables from one signoff run.")
    parser.add_argument("spec", type=Path, help="spec folder of the run, such as build/signoff/beicap_rx/spec")
    parser.add_argument("--run", required=True, help='the run, such as "release run of commit abc1234"')
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/beicap_rx.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet_figures.rst")
    parser.add_argument("--skip-bench", action="append", default=[], metavar="BENCH",
                        help="mark this bench's rows as not in this run, for a run that lacks the bench")
    args = parser.parse_args()

    # Read the configuration and the pending list
    print(f"datasheet_tables: reading {args.config} and {args.pending}")
    settings, specification_rows, project_rows = load_rows(args.config)
    corners = [corner["name"] for corner in settings.get("corner", [])]
    if not corners:
        raise SystemExit(f"datasheet_tables: no [[corner]] in {args.config} or its includes")
    no_corners = {bench["name"]: bench["no_corners"] for bench in settings.get("bench", []) if "no_corners" in bench}
    pending = read_pending(args.pending, settings.get("name", args.config.stem))
    if not args.spec.is_dir():
        raise SystemExit(f"datasheet_tables: no spec folder {args.spec}")

    # Read every row's figures
    skipped_rows = [row["name"] for row in specification_rows + project_rows
                    if row.get("figure", "").partition(".")[0] in args.skip_bench]
    tables = []
    for title, rows in (("Rows of the specification", specification_rows), ("Project rows", project_rows)):
        print(f"datasheet_tables: reading {len(rows)} {title.lower()} from {args.spec}")
        try:
            tables.append((title, [row_cells(row, args.spec, corners, pending, args.skip_bench) for row in rows]))
        except TableError as error:
            raise SystemExit(f"datasheet_tables: {error}")
    if skipped_rows:
        print(f"datasheet_tables: left out, as not in this run: {', '.join(skipped_rows)}")

    # Write the tables
    args.out.write_text(render(args.run, tables, corners, no_corners, skipped_rows) + "\n")
    print(f"datasheet_tables: wrote {args.out}")


if __name__ == "__main__":
    main()
