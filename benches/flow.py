#!/usr/bin/env python3
# Layout flow bench

import os
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.append(str(ROOT))

from measure import flow_reports  # noqa: E402
from measure import MeasureError  # noqa: E402

FLOW_DIR = ROOT / "flow"
SDC = FLOW_DIR / "constraints.sdc"
DIVISION_BENCH = ROOT / "benches" / "word_clock_division.sv"
DESIGN = "rx_logic"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
# Wall-clock limits, sized for a two-core machine on which every other bench of make check runs beside the flow
FLOW_MINUTES = 85
SESSION_MINUTES = 20
ICARUS_MINUTES = 20

SYNTHESIS_TCL = """\
foreach library {{{libraries}}} {{
  read_liberty $library
}}
read_db {odb}
read_sdc {sdc}

report_clock_properties
"""

TIMING_TCL = """\
set ::clock_tree_built 1
foreach library {{{libraries}}} {{
  read_liberty $library
}}
read_db {odb}
read_spef {spef}
read_sdc {sdc}
write_sdc {written_sdc}

report_clock_properties
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {{
  set master [$instance getMaster]
  if {{[$master isFiller] || [string match *WELLTAP* [$master getType]] || [string match DECAP* [$master getName]]}} {{
    continue
  }}
  incr cells
  set cell_area [expr {{$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
}}
set core [$block getCoreArea]
puts "flow_timing: cells $cells"
puts "flow_timing: cell_area_um2 [format %.2f $cell_area]"
puts "flow_timing: core_area_um2 [format %.2f [expr {{double([$core dx]) * [$core dy] / $dbu / $dbu}}]]"
"""


class FlowStopped(MeasureError):
    """Raised when the flow is stopped before placement, with the figures that stopped it."""

    def __init__(self, reason, figures):
        super().__init__(reason)
        self.figures = figures


def log(message):
    print(f"flow: {message}", flush=True)


def run_flow(work, flow_log, deadline, targets=(), mode="w"):
    # Stream the stage names, keep the whole output in the run folder
    command = [str(FLOW_DIR / "run_flow.sh"), str(work), *targets]
    log(f"running {' '.join(command)}, output in {flow_log}")
    with open(flow_log, mode) as output:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
        for line in process.stdout:
            output.write(line)
            if line.startswith(("Running ", "run_flow:")) or "Elapsed time" in line:
                log(line.rstrip())
            # Stop make and its tools with the script, which leads their process group
            if time.monotonic() > deadline:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                raise MeasureError(f"the flow ran longer than {FLOW_MINUTES} minutes")
        status = process.wait()
    if status != 0:
        tail = flow_log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), flush=True)
        raise MeasureError(f"the flow exited with status {status}")


def flow_variable(work, name):
    # Ask the flow's own makefiles, so that the timing reads the libraries the flow used
    result = subprocess.run([str(FLOW_DIR / "run_flow.sh"), str(work), f"print-{name}"], capture_output=True,
                            text=True, timeout=SESSION_MINUTES * 60)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            value = line.split(":", 1)[1].split()
            if value:
                return value
    raise MeasureError(f"the flow does not define {name}")


def rtl_word_clock_division(folder):
    # Count clk_half cycles per word clock cycle in an Icarus run of rx_logic, so that the check follows the RTL
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(DIVISION_BENCH)]
    simulation = folder / "word_clock_division.vvp"
    simulation_log = folder / "word_clock_division.log"
    log(f"counting the word clock division of rx_logic in Icarus, log in {simulation_log.name}")
    steps = [["iverilog", "-g2012", "-s", "word_clock_division", "-o", str(simulation), *sources],
             ["vvp", "-n", str(simulation)]]
    output = ""
    for step in steps:
        try:
            result = subprocess.run(step, capture_output=True, text=True, timeout=ICARUS_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{step[0]} ran longer than {ICARUS_MINUTES} minutes") from None
        output += result.stdout + result.stderr
        simulation_log.write_text(output)
        if result.returncode != 0:
            print("\n".join(output.splitlines()[-20:]), flush=True)
            raise MeasureError(f"{step[0]} exited with status {result.returncode}")
    return flow_reports.word_clock_division(output)


def run_session(name, script_text, folder):
    script = folder / f"{name}.tcl"
    script.write_text(script_text)
    report_path = folder / f"{name}.log"
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                text=True, timeout=SESSION_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: the session ran longer than {SESSION_MINUTES} minutes") from None
    report = result.stdout + result.stderr
    report_path.write_text(report)
    if result.returncode != 0:
        print("\n".join(report.splitlines()[-20:]), flush=True)
        raise MeasureError(f"{name}: the session exited with status {result.returncode}")
    return report


def check_synthesis(work, results, folder, division):
    # Time the synthesised netlist at the slow corner and hold its clocks against the RTL
    odb = results / "1_synth.odb"
    if not odb.is_file():
        raise MeasureError(f"{odb} is missing")
    libraries = flow_variable(work, CORNERS["slow"])
    log(f"timing 1_synth.odb with {SDC.name} at the slow corner, log in timing_synthesis.log")
    report = run_session("timing_synthesis", SYNTHESIS_TCL.format(libraries=" ".join(libraries), odb=odb, sdc=SDC),
                         folder)
    figures = {
        "word_clock_period_ps": flow_reports.clock_period(report, "clk_word"),
        "fast_clock_period_ps": flow_reports.clock_period(report, "clk_half"),
    }
    log(f"synthesised netlist: word clock {figures['word_clock_period_ps']:g} ps, "
        f"clk_half {figures['fast_clock_period_ps']:g} ps")
    mismatch = flow_reports.generated_clock_mismatch(figures["word_clock_period_ps"],
                                                     figures["fast_clock_period_ps"], division)
    if mismatch:
        raise FlowStopped(f"stopped after synthesis without placing or routing, because {mismatch}", figures)
    log(f"the word clock is clk_half divided by {division}, as in the RTL")


def time_corner(corner, libraries, results, folder):
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    written_sdc = folder / f"timing_{corner}.sdc"
    log(f"{corner}: timing 6_final.odb with its extracted 6_final.spef and {SDC.name}, "
        f"{len(libraries)} libraries, log in timing_{corner}.log")
    report = run_session(f"timing_{corner}", TIMING_TCL.format(libraries=" ".join(libraries), odb=odb, spef=spef,
                                                               sdc=SDC, written_sdc=written_sdc), folder)
    if not written_sdc.is_file():
        raise MeasureError(f"{corner}: the timing session wrote no SDC")
    return {
        "setup": flow_reports.worst_slack(report, "max"),
        "hold": flow_reports.worst_slack(report, "min"),
        "word_period": flow_reports.clock_period(report, "clk_word"),
        "half_period": flow_reports.clock_period(report, "clk_half"),
        "derate": flow_reports.derate_pct(written_sdc.read_text()),
        "cells": flow_reports.session_lines(report, "cells"),
        "cell_area": flow_reports.session_lines(report, "cell_area_um2"),
        "core_area": flow_reports.session_lines(report, "core_area_um2"),
    }


def agreed(timings, key):
    values = {corner: timing[key] for corner, timing in timings.items()}
    if len(set(values.values())) != 1:
        raise MeasureError(f"the corners disagree on {key}: {values}")
    return next(iter(values.values()))


def measure(folder):
    work = folder / "orfs"
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    flow_log = folder / "orfs_flow.log"
    deadline = time.monotonic() + FLOW_MINUTES * 60
    figures = {}

    # Start from an empty work folder, so that no stage is taken from an earlier run
    if "FLOW_HOME" not in os.environ:
        raise MeasureError("FLOW_HOME is not set")
    shutil.rmtree(work, ignore_errors=True)
    division = rtl_word_clock_division(folder)
    log(f"rx_logic divides clk_half by {division} for the word clock")

    # Check the generated clocks on the synthesised netlist before placement, then go on from synthesis
    run_flow(work, flow_log, deadline, ["synth"])
    check_synthesis(work, results, folder, division)
    run_flow(work, flow_log, deadline, mode="a")

    # Router violations
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise MeasureError(f"{route_log} is missing")
    figures["route_violations"] = flow_reports.route_violations(route_log.read_text(errors="replace"))
    log(f"detailed route left {figures['route_violations']} violations")

    # Time each corner in its own session
    timings = {}
    for corner, variable in CORNERS.items():
        timings[corner] = time_corner(corner, flow_variable(work, variable), results, folder)
        timing = timings[corner]
        log(f"{corner}: setup slack {timing['setup']:.1f} ps, hold slack {timing['hold']:.1f} ps")

    figures["setup_slack_ps"] = flow_reports.worst({corner: t["setup"] for corner, t in timings.items()})
    figures["hold_slack_ps"] = flow_reports.worst({corner: t["hold"] for corner, t in timings.items()})
    figures["derate_pct"] = agreed(timings, "derate")
    figures["word_clock_period_ps"] = agreed(timings, "word_period")
    figures["fast_clock_period_ps"] = agreed(timings, "half_period")
    log(f"{agreed(timings, 'cells'):.0f} cells of {agreed(timings, 'cell_area'):.1f} um2 "
        f"in a core of {agreed(timings, 'core_area'):.1f} um2")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("NUM_CORES", "2")
    started = time.monotonic()
    try:
        figures = measure(folder)
        status = 0
    except FlowStopped as error:
        # Every tool ran to its end, so the bench exits 0 and prints the clock periods that stopped it. The rows
        # of the routed design get no figure and fail as not measured.
        log(f"stopped: {error}")
        figures = error.figures
        status = 0
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        log(f"failed: {error}")
        figures = {}
        status = 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"took {time.monotonic() - started:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} CPU s")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
