#!/usr/bin/env python3
# Logic bench

import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (str(ROOT), str(ROOT / "benches")):
    if folder not in sys.path:
        sys.path.append(folder)

from cosim import run_cases  # noqa: E402
from cosim.runner import CosimError  # noqa: E402

NOMINAL_LOSS_DB = 14.2
SHORT_LOSS_DB = 4.0
LONG_LOSS_DB = 19.0
BEYOND_LOSS_DB = 32.0
PPM = 300.0
JITTER_RMS = 1e-12
NOISE_RMS = 1e-3

# Clock delay errors at codes 0, 32, 64 and 96 from a slow-corner block fit, which give code steps from 0.7
# to 1.9 ps
UNEVEN_CLOCK_PS = [0.0, 0.54, 8.35, 5.07]

CASES = [
    {"name": "reset", "kind": "reset"},
    {"name": "registers", "kind": "registers"},
    {"name": "cable_presets", "kind": "presets"},
    {"name": "cable_unknown", "kind": "cable_unknown"},
    {"name": "ctle_lines", "kind": "ctle_lines"},
    {"name": "adapt_from_code0", "kind": "adapt", "start_code": 0},
    {"name": "adapt_from_code31", "kind": "adapt", "start_code": 31},
    {"name": "best_code_at_0", "kind": "adapt", "loss_db": SHORT_LOSS_DB, "start_code": 16, "pinned_at": 0},
    {"name": "best_code_at_31", "kind": "adapt", "loss_db": LONG_LOSS_DB, "start_code": 16, "pinned_at": 31},
    {"name": "swing_freeze_dither", "kind": "swing_freeze", "start_code": 16},
    {"name": "beyond_reach_prbs", "kind": "no_lock", "loss_db": BEYOND_LOSS_DB, "start_code": 16,
     "expect": "beyond_reach", "expect_pinned": True, "beyond_reach_channel": True},
    {"name": "beyond_reach_video", "kind": "no_lock", "loss_db": BEYOND_LOSS_DB, "start_code": 16, "video": True,
     "expect": "beyond_reach", "expect_pinned": True, "beyond_reach_channel": True},
    {"name": "stuck_at_0", "kind": "no_lock", "pattern": "zeros", "skip_adapt": True, "expect": "beyond_reach"},
    {"name": "stuck_at_1", "kind": "no_lock", "pattern": "ones", "skip_adapt": True, "expect": "beyond_reach"},
    {"name": "dead_input", "kind": "no_lock", "pattern": "dead", "noise_rms": NOISE_RMS, "skip_adapt": True,
     "expect": "beyond_reach"},
    {"name": "lock_plus300", "kind": "lock", "ppm": PPM, "jitter_rms": JITTER_RMS, "noise_rms": NOISE_RMS,
     "skip_adapt": True},
    {"name": "lock_minus300", "kind": "lock", "ppm": -PPM, "jitter_rms": JITTER_RMS, "noise_rms": NOISE_RMS,
     "skip_adapt": True},
    {"name": "lock_uneven_plus300", "kind": "lock", "ppm": PPM, "jitter_rms": JITTER_RMS, "noise_rms": NOISE_RMS,
     "skip_adapt": True, "clock_error_ps": UNEVEN_CLOCK_PS},
    {"name": "lock_uneven_minus300", "kind": "lock", "ppm": -PPM, "jitter_rms": JITTER_RMS, "noise_rms": NOISE_RMS,
     "skip_adapt": True, "clock_error_ps": UNEVEN_CLOCK_PS},
    {"name": "eyescan_plus300", "kind": "eyescan", "ppm": PPM, "jitter_rms": JITTER_RMS, "noise_rms": NOISE_RMS,
     "skip_adapt": True},
    {"name": "eyescan_minus300", "kind": "eyescan", "ppm": -PPM, "jitter_rms": JITTER_RMS, "noise_rms": NOISE_RMS,
     "skip_adapt": True},
    {"name": "single_errors_prbs7", "kind": "errors", "skip_adapt": True},
    {"name": "single_errors_prbs31", "kind": "errors", "pattern": "prbs31", "prbs31": True, "skip_adapt": True},
    {"name": "edge_word_aligned", "kind": "aligned", "skip_adapt": True},
    {"name": "edge_divider_late", "kind": "no_lock", "edge_late": True, "skip_adapt": True, "expect": "misaligned"},
]


def log(message):
    print(f"logic: {message}", flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    log(f"running {len(CASES)} cases in Icarus around the link model, in {folder}")
    try:
        results = run_cases(folder / "rtl_build", CASES, folder / "logic_cases.json")
    except CosimError as error:
        log(f"cannot run: {error}")
        results = [{"name": case["name"], "passed": False, "message": str(error)} for case in CASES]

    # Report each case
    for case, result in zip(CASES, results):
        verdict = "passed" if result.get("passed") else "FAILED"
        log(f"{case['name']}: {verdict}, {result.get('message', '')}")

    failures = sum(1 for result in results if not result.get("passed"))
    reset = results[0]
    unknown = reset.get("unknown_bits")
    beyond = [(case, result) for case, result in zip(CASES, results) if case.get("beyond_reach_channel")]
    false_locks = sum(1 for _, result in beyond if result.get("ready_seen", True))
    flagged = sum(1 for _, result in beyond if result.get("beyond_reach"))
    dither = {case["ppm"]: result.get("dither_codes") for case, result in zip(CASES, results)
              if case["kind"] == "lock" and "clock_error_ps" not in case}

    (folder / "logic_summary.json").write_text(json.dumps(results, indent=1, default=float))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"the simulator took {usage.ru_utime + usage.ru_stime:.1f} CPU s")
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    # Leave the figure out when the reset case could not count, so that its row fails
    if unknown is not None:
        print(f"reset_unknown_outputs = {unknown}")
    print(f"false_locks = {false_locks}")
    print(f"beyond_reach_flagged = {flagged}")
    for ppm, codes in sorted(dither.items(), reverse=True):
        if codes is not None:
            sign = "plus" if ppm > 0 else "minus"
            print(f"dither_{sign}{abs(ppm):.0f}_codes = {codes:.3g}")
    not_run = [result["name"] for result in results if "cpu_s" not in result]
    if not_run:
        log(f"cases that did not run: {', '.join(not_run)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
