# Detector block runs

import re

import numpy as np

from spice import DECK_WORKERS, log, run_deck, run_ngspice, side_by_side

WORD = 1 / 750e6
BIAS_CURRENT = 20e-6
MISMATCH_SIGMA_2FIN = 0.010

# rectifier drive
GAIN_LEVEL = 0.03             # differential DC inputs swept to either side, inside the square-law range
GAIN_POINTS = 6
STEP_LEVEL = 0.03
STEP_START = 1e-9
STEP_STOP = 41e-9

# residual offset runs
HP_LEVEL = 0.03               # differential DC levels near the rms at each rectifier input at tt
LP_LEVEL = 0.035
AZ_RELEASE = 1.0e-9
RAMP_START = 1.2e-9
# The first descent is not sampled, so it is fast. It takes 0.4875 ns rather than 0.5 ns, at which one draw at tt
# stalled at an early clock edge on the 10 ps step.
DESCENT_TIME = 0.4875e-9
RAMP_SPAN = 0.006             # the ends of the ramp, where the decisions are only checked
BAND_SPAN = 0.004             # every trip must fall inside this band, where the ramp is slow
CLOCK_PERIOD = 300e-12        # the preamplifier recovers from the latch kickback between decisions
# The way up is fast, slow and fast again for these clock periods, and the way down mirrors it. The turn falls a
# quarter period before an edge, so the way down samples halfway between the way up's points.
WAY_PERIODS = (0.75, 11.5, 0.5)
CLOCK_SHARPNESS = 4.0
OFFSET_STEP = 1e-12
OFFSET_MAX_STEPS = (10e-12, 5e-12, 3e-12)
RECTIFIER_CAP = 1.49e-12      # integrator capacitor at cscale 1; the ramp is measured, so its rate may move

CHAINS = ("hp", "lp")
DETECTOR_BIASES = ["ibias_rect_hp1", "ibias_rect_lp1", "ibias_rect_hp2", "ibias_rect_lp2", "ibias_cmp_hp",
                   "ibias_cmp_lp"]
CTLE_SOURCE_OHM = 330         # CTLE stage load
LIMITER_SOURCE_OHM = 357      # last limiter stage load


def fail(message):
    raise SystemExit(f"detector: {message}")


def read_columns(path, columns):
    # one row a point, at least `columns` numbers, all finite
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if table.shape[0] < 2 or table.shape[1] < columns or not np.all(np.isfinite(table)):
        fail(f"garbled {path}")
    return table


def bias_sources(tags):
    lines = []
    for tag in tags:
        lines += [f"i{tag} vdd {tag} {{{BIAS_CURRENT:g}/rscale}}", f"cw_{tag} {tag} vss {{1f*wire}}"]
    return lines


def supplies():
    return ["vdd vdd 0 {vdd}", "vss vss 0 0"]


# filter responses

def interpolate_response(f_from, values, f_to):
    # Below the first simulated point both filters are AC-coupled, so they pass nothing.
    f_to = np.asarray(f_to, dtype=float)
    if f_to.max() > f_from[-1] * (1 + 1e-9):
        fail(f"frequency {f_to.max():.4g} Hz lies above the simulated sweep")
    magnitude = np.interp(np.clip(f_to, f_from[0], None), f_from, np.log(np.abs(values)))
    phase = np.interp(np.clip(f_to, f_from[0], None), f_from, np.unwrap(np.angle(values)))
    result = np.exp(magnitude + 1j * phase)
    result[f_to < f_from[0]] = 0
    return result


def detector_bias_lines():
    return bias_sources(DETECTOR_BIASES)


def detector_instance(swap, az, clk):
    return ["xdet ctlep ctlen lap lan " + f"{swap} {az} {clk} hp lp " + " ".join(DETECTOR_BIASES) +
            " vdd vss detector"] + [f"cw_{net} {net} vss {{1f*wire}}" for net in ("ctlep", "ctlen", "lap", "lan")]


def path_responses(setup, freq):
    # Both inputs are driven at once: with swap low the CTLE input reaches only path a and the
    # limiter input only path b. Each response is taken from the port and from the source EMF.
    freq = np.asarray(freq, dtype=float)
    start = max(1e3, min(freq[freq > 0]) if np.any(freq > 0) else 1e3)
    stop = float(freq.max())
    common = setup.vdd - 0.15
    lines = setup.prologue("detector: filter responses", ["detector"])
    lines += supplies() + detector_bias_lines()
    for side, nets, ohm in (("c", ("ctlep", "ctlen"), CTLE_SOURCE_OHM), ("l", ("lap", "lan"), LIMITER_SOURCE_OHM)):
        lines += [f"v{side}p {side}p_s 0 dc {common:.4f} ac 0.5", f"v{side}n {side}n_s 0 dc {common:.4f} ac 0.5 180",
                  f"r{side}p {side}p_s {nets[0]} {ohm}", f"r{side}n {side}n_s {nets[1]} {ohm}"]
    lines += ["vswap swap 0 dc 0", "vaz az 0 dc {vdd}", "vclk clk 0 dc 0"] + detector_instance("swap", "az", "clk")
    outputs = {"hp_a": "v(xdet.hp1p)-v(xdet.hp1n)", "lp_a": "v(xdet.lp1p)-v(xdet.lp1n)",
               "hp_b": "v(xdet.hp2p)-v(xdet.hp2n)", "lp_b": "v(xdet.lp2p)-v(xdet.lp2n)"}
    ports = {"a": "(v(ctlep)-v(ctlen))", "b": "(v(lap)-v(lan))"}
    columns = []
    for name, expression in outputs.items():
        port = ports[name[-1]]
        columns += [f"real(({expression})/{port})", f"imag(({expression})/{port})",
                    f"real({expression})", f"imag({expression})"]
    lines += [".control", "set wr_singlescale", "option numdgt=8",
              f"ac dec 50 {start:.6e} {stop:.6e}", f"wrdata detector_ac.txt {' '.join(columns)}",
              "echo lane-done", ".endc"]
    cpu = run_ngspice(setup, "detector_filters", lines)
    path = setup.folder / "detector_ac.txt"
    table = read_columns(path, 1 + 4 * len(outputs))
    f_sim = table[:, 0]
    if np.any(np.diff(f_sim) <= 0):
        fail(f"frequency not increasing in {path}")
    responses = {}
    for index, name in enumerate(outputs):
        column = 1 + 4 * index
        responses[name] = interpolate_response(f_sim, table[:, column] + 1j * table[:, column + 1], freq)
        responses[name + "_emf"] = interpolate_response(f_sim, table[:, column + 2] + 1j * table[:, column + 3], freq)
    return responses, f_sim, table, cpu


def half_power_band(f, response):
    # first and last frequency within 3 dB of the peak
    magnitude = np.abs(response)
    inside = np.nonzero(magnitude >= magnitude.max() / np.sqrt(2))[0]
    return f[inside[0]], f[inside[-1]]


def filter_responses(setup, freq):
    log("detector filters: AC through the swap and both filters of each path")
    responses, f_sim, table, cpu = path_responses(setup, freq)
    hp_sim = table[:, 1] + 1j * table[:, 2]
    lp_sim = table[:, 5] + 1j * table[:, 6]
    hp_low, hp_high = half_power_band(f_sim, hp_sim)
    lp_low, lp_high = half_power_band(f_sim, lp_sim)
    log(f"detector filters: high-pass peak {np.abs(hp_sim).max():.3f}, 3 dB band {hp_low / 1e9:.2f} to "
        f"{hp_high / 1e9:.2f} GHz; low-pass peak {np.abs(lp_sim).max():.3f}, 3 dB band {lp_low / 1e6:.1f} MHz "
        f"to {lp_high / 1e9:.2f} GHz")
    return responses["hp_a"], responses["lp_a"], cpu


# rectifier gain and time constant

def fit_square_gain(levels, outputs, rest):
    # least squares of out - rest = gain * v^2 through the origin
    levels = np.asarray(levels, dtype=float)
    change = np.asarray(outputs, dtype=float) - rest
    squares = levels ** 2
    if not np.all(np.isfinite(change)) or np.sum(squares ** 2) == 0:
        fail("rectifier gain fit has no usable points")
    return float(np.sum(squares * change) / np.sum(squares ** 2))


def fit_time_constant(t, y, start, initial, final):
    # ln of the remaining fraction is linear in time for a single pole
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    span = final - initial
    if span == 0:
        fail("rectifier step gives no output change")
    fraction = (y - initial) / span
    use = (t > start) & (fraction > 0.1) & (fraction < 0.8)
    if np.count_nonzero(use) < 5:
        fail("rectifier step has too few points between 10% and 80% of its change")
    slope, _ = np.polyfit(t[use] - start, np.log(1 - fraction[use]), 1)
    if slope >= 0:
        fail("rectifier step does not settle")
    return float(-1 / slope)


def rectifier_drive(level_expression):
    # inputs forced around the rectifier's own gate bias
    return [f"binp inp 0 v = v(ibias_r) + ({level_expression})/2",
            f"binn inn 0 v = v(ibias_r) - ({level_expression})/2",
            "xrect inp inn out ibias_r vdd vss rectifier", "cw_out out vss {1f*wire}"]


def rectifier_transfer(setup):
    log("detector rectifier: gain from DC inputs and one step")
    lines = setup.prologue("detector: rectifier gain", [])
    lines += supplies() + bias_sources(["ibias_r"])
    lines += ["vlevel level 0 dc 0"] + rectifier_drive("v(level)")
    lines += [".control", "set wr_singlescale", "option numdgt=8",
              f"dc vlevel {-GAIN_LEVEL:.4f} {GAIN_LEVEL:.4f} {GAIN_LEVEL / GAIN_POINTS:.5f}",
              "wrdata rect_dc.txt v(out)", "echo lane-done", ".endc"]
    cpu = run_ngspice(setup, "detector_rectifier_dc", lines)
    sweep = read_columns(setup.folder / "rect_dc.txt", 2)
    rest = float(np.interp(0.0, sweep[:, 0], sweep[:, 1]))
    gain = fit_square_gain(sweep[:, 0], sweep[:, 1], rest)

    lines = setup.prologue("detector: rectifier step", [])
    lines += supplies() + bias_sources(["ibias_r"])
    lines += [f"vlevel level 0 pwl(0 0 {STEP_START:.4e} 0 {STEP_START + 20e-12:.4e} {STEP_LEVEL})"]
    lines += rectifier_drive("v(level)")
    lines += [".control", "set wr_singlescale", "option numdgt=8",
              f"tran 0.1n {STEP_STOP:.4e} 0 0.1n", "wrdata rect_step.txt v(out)", "echo lane-done", ".endc"]
    cpu += run_ngspice(setup, "detector_rectifier_step", lines)
    final = float(np.interp(STEP_LEVEL, sweep[:, 0], sweep[:, 1]))
    step = read_columns(setup.folder / "rect_step.txt", 2)
    tau = fit_time_constant(step[:, 0], step[:, 1], STEP_START, rest, final)
    log(f"detector rectifier: {gain:.3f} V/V2 at rest {rest:.3f} V, tau {tau * 1e9:.1f} ns")
    return gain, tau, cpu


def settle_error(tau_s, phase_words):
    return float(np.exp(-phase_words * WORD / tau_s))


# residual offset of each decision chain

def mismatch_copy(text, cell, new_name, rng, scale=1.0):
    # a copy of one cell with a threshold shift on every device, drawn in file order
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        fail(f"cell {cell} is not in the netlist")
    lines = []
    shifts = []
    for line in match.group(0).splitlines():
        if re.match(r"\s*\.subckt", line, re.IGNORECASE):
            line = re.sub(rf"(\.subckt\s+){cell}\b", rf"\g<1>{new_name}", line, flags=re.IGNORECASE)
        elif re.match(r"\s*N", line):
            fins = fin_count(line)
            shift = scale * rng.normal(0.0, MISMATCH_SIGMA_2FIN * np.sqrt(2 / fins))
            shifts.append(shift)
            line = f"{line} delvtrand={shift:.6e}"
        lines.append(line)
    if not shifts:
        fail(f"cell {cell} holds no device to shift")
    return "\n".join(lines), shifts


def fin_count(line):
    nfin = re.search(r"\bnfin=(\d+)", line, re.IGNORECASE)
    nf = re.search(r"\bnf=(\d+)", line, re.IGNORECASE)
    if not nfin:
        fail(f"device without nfin: {line.strip()}")
    return int(nfin.group(1)) * (int(nf.group(1)) if nf else 1)


def ramp_corners():
    # times and differences at which the ramp changes slope
    bottom = RAMP_START + DESCENT_TIME
    fast_low, slow, fast_high = (periods * CLOCK_PERIOD for periods in WAY_PERIODS)
    up = [(0.0, -RAMP_SPAN), (fast_low, -BAND_SPAN), (fast_low + slow, BAND_SPAN),
          (fast_low + slow + fast_high, RAMP_SPAN)]
    turn = up[-1][0]
    down = [(2 * turn - time, level) for time, level in reversed(up[:-1])]
    return [(RAMP_START, 0.0)] + [(bottom + time, level) for time, level in up + down]


def ramp_points():
    # Drive the difference as a current into rectifier 1 and out of rectifier 2. The current follows cscale,
    # so the band lies at the same difference at every corner.
    corners = ramp_corners()
    times = [0.0]
    currents = [0.0]
    for (start, low), (end, high) in zip(corners[:-1], corners[1:]):
        current = RECTIFIER_CAP * (high - low) / (end - start) / 2
        times += [start, start + 10e-12]
        currents += [currents[-1], current]
    times += [corners[-1][0], corners[-1][0] + 10e-12]
    currents += [currents[-1], 0.0]
    bottom = corners[1][0]
    stop = bottom + (len(slow_decisions()) + 0.25) * CLOCK_PERIOD
    return times, currents, bottom, stop


def slow_decisions():
    # Mark each decision read inside the slow band. One is read at every clock edge from the bottom
    # up to the last edge before the ramp ends.
    fast_low, slow, fast_high = WAY_PERIODS
    turn = fast_low + slow + fast_high
    edges = np.arange(int(np.floor(2 * turn)) + 1)
    places = np.where(edges <= turn, edges, 2 * turn - edges)
    return (places > fast_low) & (places < fast_low + slow)


def clock_source(vdd, start):
    # a smooth square wave sets no time-step break at each edge, about 15 ps from 20% to 80%
    frequency = 1 / CLOCK_PERIOD
    return (f"bclk clk_s 0 v = time < {start:.4e} ? 0 : {vdd / 2:.4f}*(1 + tanh({CLOCK_SHARPNESS}*"
            f"sin(2*pi*{frequency:.6e}*(time - {start:.4e})))/tanh({CLOCK_SHARPNESS}))")


def chain_lines(tag, level):
    rect1, rect2 = f"rect_{tag}1", f"rect_{tag}2"
    lines = []
    for index, cell in ((1, rect1), (2, rect2)):
        lines += [f"binp{tag}{index} in{tag}{index}p 0 v = v(ib_{tag}{index}) + {level / 2:.6e}",
                  f"binn{tag}{index} in{tag}{index}n 0 v = v(ib_{tag}{index}) - {level / 2:.6e}",
                  f"x{tag}{index} in{tag}{index}p in{tag}{index}n r{tag}{index} ib_{tag}{index} vdd vss {cell}",
                  f"cw_r{tag}{index} r{tag}{index} vss {{1f*wire}}"]
    lines += [f"xcmp{tag} r{tag}1 r{tag}2 az clk out{tag} ib_cmp{tag} vdd vss cmp_{tag}",
              f"cload_{tag} out{tag} vss 2f"]
    times, currents, _, _ = ramp_points()
    table = " ".join(f"{time:.5e} {{{current:.5e}*cscale}}" for time, current in zip(times, currents))
    lines += [f"iramp{tag}1 vss r{tag}1 pwl({table})", f"iramp{tag}2 r{tag}2 vss pwl({table})"]
    return lines


def decisions(t, delta, out, clock, vdd):
    # the difference at each clk rising edge, and the level held until the next one
    high = clock > vdd / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0] + 1
    if len(rising) < 3:
        fail("the offset run holds fewer than three clock edges")
    values = []
    levels = []
    for first, second in zip(rising[:-1], rising[1:]):
        values.append(delta[first])
        levels.append(out[second - 1] > vdd / 2)
    return np.array(values), np.array(levels, dtype=bool)


def trip_offset(values, levels, slow):
    # Each way the trip is placed by the count of decisions on either side, halfway between the two sampled
    # values that bracket it, so a decision that wavers next to the trip moves it by less than a step. Averaging
    # the way up and the way down cancels the preamplifier's lag behind the ramp.
    values = np.asarray(values, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    slow = np.asarray(slow, dtype=bool)
    if not len(values) == len(levels) == len(slow):
        fail(f"the offset ramp reads {len(values)} decisions against {len(slow)} planned")
    turn = int(np.argmax(values))
    if turn < 2 or turn > len(values) - 3:
        fail("the offset ramp holds too few decisions each way")

    # read both ways upwards
    ways = [(values[:turn + 1], levels[:turn + 1], slow[:turn + 1]),
            (values[turn:][::-1], levels[turn:][::-1], slow[turn:][::-1])]
    trips = []
    for way_values, way_levels, way_slow in ways:
        if way_levels[0] and not way_levels[-1]:
            fail("the decision moves against the ramp: comparator polarity is inverted")
        if way_levels[0] or not way_levels[-1]:
            fail(f"the decision does not trip each way within +-{RAMP_SPAN * 1e3:.0f} mV")
        low = int(np.count_nonzero(~way_levels))
        if not (way_slow[low - 1] and way_slow[low]):
            fail(f"the decision trips near {(way_values[low - 1] + way_values[low]) / 2 * 1e3:+.2f} mV, beyond the "
                 f"last decisions of the slow band (+-{BAND_SPAN * 1e3:.0f} mV)")
        trips.append((way_values[low - 1] + way_values[low]) / 2)
    return float(np.mean(trips))


def worst(values):
    values = np.asarray(values, dtype=float)
    return float(values[int(np.argmax(np.abs(values)))])


def residual_offset(setup, seeds, scale=1.0):
    # scale 0 gives the chains without mismatch
    # The draws are split into contiguous groups that run side by side, each group in seed order.
    # The first draw runs alone and every group starts at the step that served it. At ff the first draw
    # of each group stalled at the first step, and a stall costs up to 4 CPU s.
    text = setup.netlist.read_text()
    count = min(DECK_WORKERS, len(seeds))
    groups = [[int(seed) for seed in group] for group in np.array_split(np.asarray(seeds), count)]
    first = offset_draws(setup, text, groups[0][:1], scale, 0)
    groups[0] = groups[0][1:]
    calls = [(offset_draws, setup, text, group, scale, first[2]) for group in groups if group]
    results = [first] + side_by_side(calls)
    offsets = {tag: [value for group, _, _ in results for value in group[tag]] for tag in CHAINS}
    cpu = sum(spent for _, spent, _ in results)
    hp, lp = worst(offsets["hp"]), worst(offsets["lp"])
    log(f"detector offset: worst hp {hp * 1e3:+.2f} mV, worst lp {lp * 1e3:+.2f} mV over {len(seeds)} seeds, "
        f"{cpu:.1f} CPU s")
    return hp, lp, cpu


def offset_draws(setup, text, seeds, scale, first_step):
    offsets = {tag: [] for tag in CHAINS}
    cpu = 0.0
    _, _, bottom, stop = ramp_points()
    for seed in seeds:
        rng = np.random.default_rng(seed)
        copies = []
        for tag in CHAINS:
            for name in (f"cmp_{tag}", f"rect_{tag}1", f"rect_{tag}2"):
                cell = "det_comparator" if name.startswith("cmp") else "rectifier"
                copy, _ = mismatch_copy(text, cell, name, rng, scale)
                copies.append(copy)
        cells = setup.folder / f"detector_mismatch_{seed}.spice"
        cells.write_text("\n".join(copies) + "\n")

        # Gear integration, because the trapezoidal rule stalled on the latch kickback in one of six draws,
        # the Sparse solver, because KLU lost the operating point of one draw at -40 C, and a 1 Tohm shunt
        # on every node, because one draw at ss and -40 C found no operating point without it.
        lines = setup.prologue(f"detector: residual offset, seed {seed}", [])
        lines += [".option method=gear sparse rshunt=1e12", f".include {cells}"] + supplies()
        lines += bias_sources([f"ib_{tag}{index}" for tag in CHAINS for index in (1, 2)])
        lines += bias_sources([f"ib_cmp{tag}" for tag in CHAINS])
        lines += [f"vaz az_s 0 pwl(0 {setup.vdd} {AZ_RELEASE:.4e} {setup.vdd} {AZ_RELEASE + 20e-12:.4e} 0)",
                  "raz az_s az 100", "cw_az az vss {1f*wire}",
                  clock_source(setup.vdd, bottom),
                  "rclk clk_s clk 100", "cw_clk clk vss {1f*wire}"]
        lines += chain_lines("hp", HP_LEVEL) + chain_lines("lp", LP_LEVEL)
        names = ["clk"] + [f"{kind}{tag}" for tag in CHAINS for kind in ("delta", "out")]
        control = ["let clk = v(clk)"]
        for tag in CHAINS:
            control += [f"let delta{tag} = v(r{tag}1) - v(r{tag}2)", f"let out{tag} = v(out{tag})"]
        control += [f"linearize {' '.join(names)}", f"wrdata offset_{seed}.txt {' '.join(names)}",
                    "echo lane-done", ".endc"]

        # A time step that lands badly in the latch's regeneration can stall the run, so a stall is
        # retried with a smaller largest step before it counts as a failure. Later draws of the same group
        # start at the step that served. A stalled run's CPU time is counted with the draw.
        name = f"detector_offset_{seed}"
        for attempt, max_step in enumerate(OFFSET_MAX_STEPS[first_step:], start=first_step):
            transient = [".control", "set wr_singlescale", "option numdgt=8",
                         f"tran {OFFSET_STEP:.1e} {stop:.4e} 0 {max_step:.1e}"]
            spent, failed = run_deck(setup, name, lines + transient + control)
            cpu += spent
            if not failed:
                log(f"{name} took {spent:.1f} CPU s")
                first_step = attempt
                break
            log_path = setup.folder / f"{name}.log"
            stalled = log_path.is_file() and "Timestep too small" in log_path.read_text(errors="replace")
            if not stalled or attempt == len(OFFSET_MAX_STEPS) - 1:
                raise SystemExit(f"lane: ngspice run {name} failed, see {log_path}")
            log(f"detector offset seed {seed}: time step stalled at {max_step:.0e} s after {spent:.1f} CPU s, "
                "run again")

        path = setup.folder / f"offset_{seed}.txt"
        table = read_columns(path, 1 + len(names))
        t = table[:, 0]
        clock = table[:, 1]
        release = int(np.searchsorted(t, AZ_RELEASE))
        slow = slow_decisions()
        results = []
        for index, tag in enumerate(CHAINS):
            delta = table[:, 2 + 2 * index]
            delta = delta - delta[release]
            values, levels = decisions(t, delta, table[:, 3 + 2 * index], clock, setup.vdd)
            try:
                offset = trip_offset(values, levels, slow)
            except SystemExit as error:
                fail(f"seed {seed}, {tag} chain: {str(error).removeprefix('detector: ')} (see {path})")
            offsets[tag].append(offset)
            results.append(f"{tag} {offset * 1e3:+.2f} mV")
        log(f"detector offset seed {seed}: {', '.join(results)}")
    return offsets, cpu, first_step
