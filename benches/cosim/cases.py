# Cocotb cases around the link model

import dataclasses
import json
import os
import time
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock

from linkmodel.fit import clock_delay_fit
from linkmodel.lane import LaneModel
from linkmodel.constants import PI_CODES
from linkmodel.params import LinkParams, nominal_params

from . import registers as reg
from .lane import Lane

CLOCK_PS = 666
CODES_PER_WORD_PER_PPM = 16 * 64 * 1e-6
HISTOGRAM_WORDS = 4096
CODE_TOLERANCE = 2

# The model has no offset loop to settle, and failing cases end sooner with shorter time-outs
QUICK = ((reg.OFFSET_WORDS, 64), (reg.LOCK_TIMEOUT, 4096), (reg.CHECK_TIMEOUT, 16384))

# Unlike CTLE and swing codes for the presets, none at a reset value, so that a swapped or ignored selection shows
UNLIKE_PRESETS = {"14": (9, 2), "17": (21, 5), "short": (4, 6)}
UNNAMED_CABLE = 3


def model_for(case):
    if "params_path" in case:
        params = LinkParams.load(case["params_path"])
    else:
        params = nominal_params(cable_loss_db=case.get("loss_db", 14.2))

    # Add clock delay errors at evenly spaced codes, interpolated in between as the block fit does
    if "clock_error_ps" in case:
        errors = np.asarray(case["clock_error_ps"]) * 1e-12
        codes = np.arange(errors.size) * (PI_CODES // errors.size)
        table = clock_delay_fit(codes, params.clock_delay[codes] + errors)
        params = dataclasses.replace(params, clock_delay=table)
    return LaneModel(params, cable=case.get("cable", "14"), ppm=case.get("ppm", 0.0),
                     jitter_rms=case.get("jitter_rms", 0.0), noise_rms=case.get("noise_rms", 0.0),
                     seed=case.get("seed", 1), pattern=case.get("pattern", "prbs7"))


def control_bits(case):
    control = 0
    if case.get("prbs31"):
        control |= reg.PRBS31
    if case.get("video"):
        control |= reg.VIDEO
    if case.get("skip_adapt"):
        control |= reg.SKIP_ADAPT
    return control


async def bring_up(lane, case, start_code):
    await lane.configure(control_bits(case), start_code=start_code, settings=QUICK, cable=case.get("cable", "14"))
    await lane.bring_up(case.get("max_words", 40000))
    status = await lane.status()
    flags = await lane.read(reg.FLAGS)
    return status, flags


def summary(lane, status, flags):
    ctle, swing, data_code = lane.codes
    return {"ctle_code": ctle, "swing_code": swing, "pi_code": data_code,
            "state": reg.STATES[min(status & reg.STATE_MASK, len(reg.STATES) - 1)],
            "ready": bool(status & reg.READY), "beyond_reach": bool(status & reg.BEYOND_REACH),
            "ctle_settled": bool(status & reg.CTLE_SETTLED), "swing_settled": bool(status & reg.SWING_SETTLED),
            "ctle_pinned": bool(status & reg.CTLE_PINNED), "swing_pinned": bool(status & reg.SWING_PINNED),
            "edge_misaligned": bool(flags & reg.EDGE_MISALIGNED), "flags": flags, "words": lane.words}


# Cases

async def case_reset(lane, case, unknown):
    return {"passed": unknown == 0, "unknown_bits": unknown,
            "message": f"{unknown} output bits unknown after reset"}


async def case_registers(lane, case, unknown):
    await lane.write(reg.CONTROL, 0)
    mismatches = []
    for address, data in ((reg.SCRATCH, 0xA5C3), (reg.SCRATCH, 0x5A3C), (reg.PHASE_WORDS, 300),
                          (reg.LOOP_GAINS, 0x00A3), (reg.PRESET_17DB, 0x031F), (reg.PRESET_SHORT, 0x0614),
                          (reg.CABLE, reg.CABLE_SHORT)):
        await lane.write(address, data)
        back = await lane.read(address)
        if back != data:
            mismatches.append(f"{address:#04x}: wrote {data:#06x}, read {back:#06x}")

    # Check that CONTROL drops its spare bit 3
    await lane.write(reg.CONTROL, 1 << 3)
    back = await lane.read(reg.CONTROL)
    if back:
        mismatches.append(f"CONTROL: wrote 0x0008, read {back:#06x}")

    # A read-only register keeps its value. The codes slew one step a word to the preset after reset, so
    # let them settle first.
    await lane.run_words(64)
    before = await lane.read(reg.CODES)
    await lane.write(reg.CODES, 0xFFFF)
    if await lane.read(reg.CODES) != before:
        mismatches.append("CODES took a write")
    return {"passed": not mismatches, "message": "; ".join(mismatches) or "all registers read back"}


async def write_presets(lane):
    """Write UNLIKE_PRESETS and return a problem for each preset that does not read back."""
    problems = []
    for cable, (ctle, swing) in UNLIKE_PRESETS.items():
        data = (swing << 8) | ctle
        await lane.write(reg.PRESETS[cable], data)
        back = await lane.read(reg.PRESETS[cable])
        if back != data:
            problems.append(f"{cable} preset: wrote {data:#06x}, read {back:#06x}")
    return problems


async def case_presets(lane, case, unknown):
    await lane.write(reg.CONTROL, 0)
    problems = await write_presets(lane)

    # Run each cable with adaptation off, the 14 dB cable last so that it follows another
    for cable in ("17", "short", "14"):
        await lane.configure(reg.SKIP_ADAPT, settings=QUICK, cable=cable)
        await lane.run_words(case.get("settle_words", 256))
        ctle, swing, _ = lane.codes
        if (ctle, swing) != UNLIKE_PRESETS[cable]:
            problems.append(f"cable {cable}: codes {ctle}, {swing} against the preset's {UNLIKE_PRESETS[cable]}")
        selected = await lane.read(reg.CABLE)
        if selected != reg.CABLES[cable]:
            problems.append(f"cable {cable}: CABLE read {selected}")
    return {"passed": not problems,
            "message": "; ".join(problems) or "every preset read back and its codes held with adaptation off"}


async def case_cable_unknown(lane, case, unknown):
    await lane.write(reg.CONTROL, 0)
    problems = await write_presets(lane)

    # Name the 17 dB cable, then write the value that names none
    await lane.write(reg.CABLE, reg.CABLE_17DB)
    await lane.write(reg.CABLE, UNNAMED_CABLE)
    selected = await lane.read(reg.CABLE)
    if selected != reg.CABLE_14DB:
        problems.append(f"CABLE read {selected} after a write of {UNNAMED_CABLE}")
    if not await lane.status() & reg.CABLE_UNKNOWN:
        problems.append("cable_unknown clear after the write")

    # Run with adaptation off on the stored cable
    for address, data in QUICK:
        await lane.write(address, data)
    await lane.write(reg.FLAGS, 0xFF)
    await lane.write(reg.CONTROL, reg.SKIP_ADAPT | reg.RUN)
    await lane.run_words(case.get("settle_words", 256))
    ctle, swing, _ = lane.codes
    if (ctle, swing) != UNLIKE_PRESETS["14"]:
        problems.append(f"codes {ctle}, {swing} against the 14 dB preset's {UNLIKE_PRESETS['14']}")
    if not await lane.status() & reg.CABLE_UNKNOWN:
        problems.append("cable_unknown cleared while running")

    # Name a cable again
    await lane.write(reg.CABLE, reg.CABLE_SHORT)
    if await lane.status() & reg.CABLE_UNKNOWN:
        problems.append("cable_unknown still set after the short assembly was named")
    selected = await lane.read(reg.CABLE)
    if selected != reg.CABLE_SHORT:
        problems.append(f"CABLE read {selected} after naming the short assembly")
    return {"passed": not problems,
            "message": "; ".join(problems) or f"a write of {UNNAMED_CABLE} read back as the 14 dB cable, ran its "
                                               "preset and set cable_unknown until a cable was named"}


def line_word(levels):
    """A table row, therm30 first, as the bits of ctle_therm."""
    return sum(level << (len(levels) - 1 - index) for index, level in enumerate(levels))


async def case_ctle_lines(lane, case, unknown):
    table = lane.model.ctle_lines
    problems = []

    # Reset gives the table's lines for the reset code
    code_text, lines_text = lane.reset_ctle
    if not code_text or set(code_text + lines_text) - {"0", "1"}:
        problems.append(f"reset left code {code_text or 'unread'} and lines {lines_text or 'unread'}")
    elif int(lines_text, 2) != line_word(table[int(code_text, 2)]):
        problems.append(f"reset left lines {lines_text} at code {int(code_text, 2)}")

    # Slew the code down, up and down again through the override, watching every word
    lane.line_history = []
    for target in (0, 31, 0):
        await lane.write(reg.CTLE_OVERRIDE, reg.OVERRIDE_ENABLE | target)
        await lane.run_words(case.get("slew_words", 40))
    history = lane.line_history
    lane.line_history = None

    steps = set()
    for word, (code, lines) in enumerate(history):
        if lines != line_word(table[code]):
            problems.append(f"word {word}: lines {lines:031b} at code {code}")
        if word == 0:
            continue
        last_code, last_lines = history[word - 1]
        moved = bin(lines ^ last_lines).count("1")
        if code != last_code and (abs(code - last_code) != 1 or moved != 1):
            problems.append(f"word {word}: code {last_code} to {code} moved {moved} lines")
        elif code == last_code and moved:
            problems.append(f"word {word}: {moved} lines moved at code {code}")
        if code != last_code:
            steps.add((last_code, code))
    every_step = {(code, code + 1) for code in range(31)} | {(code + 1, code) for code in range(31)}
    if every_step - steps:
        problems.append(f"{len(every_step - steps)} of the 62 code steps never seen")
    return {"passed": not problems, "steps": len(steps),
            "message": "; ".join(problems[:4]) or f"all {len(steps)} code steps moved one line, "
                                                   f"reset code {int(code_text, 2)} with its table lines"}


async def case_adapt(lane, case, unknown):
    best = lane.model.best_code()
    status, flags = await bring_up(lane, case, case["start_code"])
    result = summary(lane, status, flags)
    result["best_code"] = best
    result["adapt_words"] = await lane.read(reg.ADAPT_WORDS)
    problems = []
    if not result["ready"]:
        problems.append(f"ended in {result['state']} without ready")
    if abs(result["ctle_code"] - best) > CODE_TOLERANCE:
        problems.append(f"CTLE code {result['ctle_code']} against best {best}")
    if not result["ctle_settled"] or not result["swing_settled"]:
        problems.append("a loop did not settle")
    if result["beyond_reach"]:
        problems.append("beyond_reach raised")
    expected_pin = case.get("pinned_at")
    if result["ctle_pinned"] and result["ctle_code"] != expected_pin:
        problems.append(f"pinned at {result['ctle_code']}, which is not the end {expected_pin}")
    result["passed"] = not problems
    result["message"] = "; ".join(problems) or (f"CTLE {result['ctle_code']} (best {best}), "
                                                 f"pinned {result['ctle_pinned']}, {result['adapt_words']} words")
    return result


async def case_swing_freeze(lane, case, unknown):
    adapt = lane.logic.adapt
    await lane.configure(control_bits(case), start_code=case["start_code"], settings=QUICK,
                         cable=case.get("cable", "14"))

    # Run to the swing freeze
    start = lane.words
    while not int(adapt.swing_settled.value):
        if lane.words - start >= case.get("max_words", 40000):
            return {"passed": False, "message": f"swing loop not settled after {lane.words - start} words"}
        await lane.run_words(1)
    level = int(adapt.swing_level.value)
    low = level >> 2
    result = {"swing_level": level, "swing_pinned": bool(int(adapt.swing_pinned.value)),
              "freeze_word": lane.words - start}
    if level % 4 == 0:
        result.update(passed=False, message=f"swing settled on a whole code ({low}), so no dither can be judged")
        return result

    # Let the code slew onto the dithered target, then record it every word
    await lane.run_words(case.get("slew_words", 4))
    window = case.get("window_words", 8192)
    codes = np.empty(window, dtype=int)
    levels = np.empty(window, dtype=int)
    done = np.empty(window, dtype=bool)
    for index in range(window):
        await lane.run_words(1)
        codes[index] = lane.codes[1]
        levels[index] = int(adapt.swing_level.value)
        done[index] = bool(int(adapt.adapt_done.value))

    # Judge the duty over the window and after adaptation, because a held modulator output gives a steady code
    problems = []
    moved = np.flatnonzero(levels != level)
    if moved.size:
        problems.append(f"swing level moved from {level} to {levels[moved[0]]} quarter codes "
                        f"{moved[0]} words into the window")
    stray = sorted(set(codes.tolist()) - {low, low + 1})
    if stray:
        problems.append(f"codes {stray} outside {low} and {low + 1}")
    if not done.any():
        problems.append("adaptation did not end inside the window")
    spans = {"window": codes}
    if done.any():
        spans["after adaptation"] = codes[int(np.argmax(done)):]
    for span, values in spans.items():
        error = values.sum() - values.size * level / 4
        result[f"code_sum_error_{span.replace(' ', '_')}"] = float(error)
        if abs(error) > 1:
            problems.append(f"mean code {values.mean():.5f} over {values.size} words {span}, "
                            f"against {level / 4:.2f}")
    result["mean_code"] = float(codes.mean())
    result["passed"] = not problems
    result["message"] = "; ".join(problems) or (f"held level {level / 4:.2f}, mean code {codes.mean():.5f} over "
                                                 f"{window} words, {int(np.count_nonzero(np.diff(codes)))} moves")
    return result


async def case_no_lock(lane, case, unknown):
    start = case.get("start_code", lane.model.best_code())
    status, flags = await bring_up(lane, case, start)
    result = summary(lane, status, flags)
    result["ready_seen"] = lane.ready_seen
    result["beyond_reach_seen"] = lane.beyond_seen
    problems = []
    if lane.ready_seen:
        problems.append("ready asserted")
    if case.get("expect") == "beyond_reach" and not result["beyond_reach"]:
        problems.append(f"ended in {result['state']} without beyond_reach")
    if case.get("expect") == "misaligned" and not result["edge_misaligned"]:
        problems.append("edge_misaligned not flagged")
    if case.get("expect_pinned") and not (result["ctle_settled"] and result["ctle_pinned"]):
        problems.append("CTLE neither settled nor pinned")
    result["passed"] = not problems
    result["message"] = "; ".join(problems) or f"ended in {result['state']}, flags {flags:#04x}"
    return result


async def case_lock(lane, case, unknown):
    status, flags = await bring_up(lane, case, lane.model.best_code())
    result = summary(lane, status, flags)
    if not result["ready"]:
        result.update(passed=False, message=f"ended in {result['state']} without ready")
        return result
    codes = await lane.code_history(HISTOGRAM_WORDS)
    words = np.arange(codes.size)
    slope = np.polyfit(words, codes, 1)[0]
    expected = abs(case["ppm"]) * CODES_PER_WORD_PER_PPM
    residual = codes - np.polyval(np.polyfit(words, codes, 1), words)
    result["slope_codes_per_word"] = float(slope)
    result["dither_codes"] = float(np.ptp(residual))
    result["dither_rms_codes"] = float(np.std(residual))
    problems = []
    # Judge the rate only, because the direction of the drift is the model's convention
    if abs(abs(slope) - expected) > 0.1 * expected:
        problems.append(f"code moved {slope:+.4f} a word against {expected:.4f} either way")
    if result["edge_misaligned"]:
        problems.append("edge_misaligned flagged on an aligned lane")
    result["passed"] = not problems
    result["message"] = "; ".join(problems) or (f"tracked {slope:.4f} codes a word, "
                                                 f"dither {result['dither_codes']:.2f} codes")
    return result


async def case_eyescan(lane, case, unknown):
    # The scan moves the data slice alone, which a model that ties the edge slice to it cannot show
    if not lane.separate_edge:
        return {"passed": False, "message": "the model's cycle() takes no edge code, so it puts the edge slice "
                                            "at the data code + 32 and the data slice cannot be offset alone"}
    status, flags = await bring_up(lane, case, lane.model.best_code())
    result = summary(lane, status, flags)
    if not result["ready"]:
        result.update(passed=False, message=f"ended in {result['state']} without ready")
        return result

    # Note the lock phase, scan, then compare with where the lock phase has drifted to
    before = await lane.code_history(256)
    drift = np.polyfit(np.arange(before.size), before, 1)[0]
    slope = np.sign(drift) * abs(case["ppm"]) * CODES_PER_WORD_PER_PPM
    start_word = lane.words
    lock_phase = np.mean(before - slope * np.arange(-before.size, 0))
    await lane.write(reg.SCAN_WORDS, case.get("scan_words", 64))
    await lane.write(reg.CONTROL, control_bits(case) | reg.RUN | reg.SCAN_START)
    while lane.words < start_word + case.get("max_scan_words", 12000):
        await lane.run_words(256)
        if await lane.status() & reg.SCAN_DONE:
            break
    status = await lane.status()
    done = bool(status & reg.SCAN_DONE)
    after = await lane.code_history(64)
    elapsed = np.arange(lane.words - after.size, lane.words) - start_word
    # Unwrap the code after the scan onto the lock phase's turn
    expected = lock_phase + slope * elapsed
    offset = np.mean(after - expected)
    offset -= 128 * np.round(offset / 128)
    late = await lane.read(reg.SCAN_LATE)
    early = await lane.read(reg.SCAN_EARLY)
    limit = await lane.read(reg.SCAN_LIMIT)
    result.update(scan_done=done, return_error_codes=float(offset), late_reach=late, early_reach=early)
    problems = []
    if not done:
        problems.append("scan did not finish")
    if abs(offset) > CODE_TOLERANCE:
        problems.append(f"phase after return {offset:+.2f} codes from lock")
    if not (0 < late < limit and 0 < early < limit):
        problems.append(f"no eye edge found (reach {late} late, {early} early, limit {limit})")
    result["passed"] = not problems
    result["message"] = "; ".join(problems) or (f"returned {offset:+.2f} codes from lock, "
                                                 f"eye {early} early to {late} late")
    return result


async def case_errors(lane, case, unknown):
    status, flags = await bring_up(lane, case, lane.model.best_code())
    result = summary(lane, status, flags)
    if not result["ready"]:
        result.update(passed=False, message=f"ended in {result['state']} without ready")
        return result
    await lane.run_words(64)
    await lane.write(reg.ERROR_COUNT, 0)
    await lane.run_words(256)
    clean = await lane.read(reg.ERROR_COUNT)
    injected = case.get("errors", 4)
    for _ in range(injected):
        lane.model.inject_error(1)
        await lane.run_words(300)
    counted = await lane.read(reg.ERROR_COUNT) - clean
    result.update(errors_before=clean, injected=injected, counted=counted)
    result["passed"] = clean == 0 and counted == injected
    result["message"] = f"{injected} single errors injected, {counted} counted, {clean} before"
    return result


async def case_aligned(lane, case, unknown):
    status, flags = await bring_up(lane, case, lane.model.best_code())
    result = summary(lane, status, flags)
    problems = []
    if not result["ready"]:
        problems.append(f"ended in {result['state']} without ready")
    if result["edge_misaligned"]:
        problems.append("edge_misaligned flagged on an aligned lane")
    result["passed"] = not problems
    result["message"] = "; ".join(problems) or "ready with the edge word aligned"
    return result


async def case_train(lane, case, unknown):
    status, flags = await bring_up(lane, case, case["start_code"])
    result = summary(lane, status, flags)
    adapt_words = await lane.read(reg.ADAPT_WORDS)
    train = {key: result[key] for key in ("ctle_code", "swing_code", "pi_code", "ready", "beyond_reach",
                                          "ctle_settled", "swing_settled", "ctle_pinned", "swing_pinned")}
    train["settled"] = bool(result["ctle_settled"] and result["swing_settled"])
    train["pinned"] = bool(result["ctle_pinned"] or result["swing_pinned"])
    train["adapt_words"] = adapt_words if bool(flags & reg.ADAPT_DONE) else None
    train["histogram"] = {}
    train["errors_after_ready"] = None
    train["words_after_ready"] = 0
    if result["ready"]:
        await lane.write(reg.ERROR_COUNT, 0)
        start = lane.words
        codes = await lane.code_history(HISTOGRAM_WORDS)

        # Take out the drift that a frequency offset forces, keeping the code at mid-window as reference
        words = np.arange(codes.size)
        fit = np.polyfit(words, codes, 1)
        settled = codes - np.polyval(fit, words) + np.polyval(fit, codes.size / 2)
        wrapped = np.mod(np.round(settled).astype(int), 128)
        values, counts = np.unique(wrapped, return_counts=True)
        train["histogram"] = {str(int(v)): int(c) for v, c in zip(values, counts)}
        train["drift_codes_per_word"] = float(fit[0])
        train["errors_after_ready"] = await lane.read(reg.ERROR_COUNT)
        train["words_after_ready"] = lane.words - start
    train["trace"] = [{key: entry[key] for key in ("word", "ctle_code", "swing_code", "pi_code")}
                      for entry in lane.trace]
    result["train"] = train
    result["passed"] = True
    result["message"] = f"ended in {result['state']} at CTLE {result['ctle_code']}"
    return result


KINDS = {"reset": case_reset, "registers": case_registers, "presets": case_presets,
         "cable_unknown": case_cable_unknown, "ctle_lines": case_ctle_lines,
         "adapt": case_adapt, "swing_freeze": case_swing_freeze, "no_lock": case_no_lock, "lock": case_lock,
         "eyescan": case_eyescan,
         "errors": case_errors, "aligned": case_aligned, "train": case_train}


@cocotb.test()
async def run_cases(dut):
    config = json.loads(Path(os.environ["COSIM_CONFIG"]).read_text())
    results_path = Path(os.environ["COSIM_RESULTS"])
    cocotb.start_soon(Clock(dut.clk_half, CLOCK_PS, unit="ps", impl="gpi").start())
    results = []
    for case in config["cases"]:
        started = time.process_time()
        print(f"cosim: case {case['name']} starting", flush=True)
        try:
            lane = Lane(dut, model_for(case), edge_late=case.get("edge_late", False))
            await lane.reset()
            unknown = lane.unknown_output_bits()
            result = await KINDS[case["kind"]](lane, case, unknown)
            result["unknown_bits"] = unknown
        except Exception as error:
            result = {"passed": False, "message": f"{type(error).__name__}: {error}",
                      "traceback": traceback.format_exc()}
        result["name"] = case["name"]
        result["cpu_s"] = round(time.process_time() - started, 1)
        print(f"cosim: case {case['name']} {'passed' if result['passed'] else 'FAILED'}: {result['message']}",
              flush=True)
        results.append(result)
        results_path.write_text(json.dumps(results, indent=1, default=float))
