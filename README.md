# beicap-rx

beicap-rx is a 12 Gb/s NRZ receive lane IP for a display timing controller that takes video over a thin coaxial
cable. It runs from the pad to 16-bit words at 750 MHz on the ASAP7 predictive FinFET kit, at 0.7 V (5% either way)
from -40 to 105 °C. The analog path is hand-written SPICE, clocked at half rate from a 6 GHz quadrature clock. Its
two-stage CTLE takes the degeneration capacitance of each stage from a Miller active capacitor whose sub-amplifier
gain a 5-bit code sets.

The lane trains itself. A spectral-balance detector compares the high and low bands of the CTLE output with those of
the limiter output. The lane logic (SystemVerilog) steps the CTLE and swing codes from its decisions, recovers the
clock with a bang-bang loop that steers the phase interpolator, checks PRBS and then asserts `ready`. A Python link
model, fitted at each corner to the block simulations of the same run, carries the logic's training, and the
transistor lane then runs at the codes and phase that the logic found.

The analog lane is pre-layout (schematic with junction areas and estimated wire loads), and the logic goes through
the kit's stock OpenROAD flow. Nothing is extracted. The datasheet, `doc/datasheet.rst`, is your reference for the
ports, the registers and every row at each corner.

## Block diagram

```
 bench TX 800 mVppd, 50 ohm, 20 ps edges, 150 fF pad, 100 nF coupling, starts at 0 V differential
    |  coax14: 1 m thin coax with connectors, 14.24 dB at 6 GHz (channel/coax.sp); also coax17, 1.213 m, 17.24 dB,
    |  and coax_short, 0.35 m, 5.00 dB, each with its own preset
    v
 rx_term -> ctle_stage+miller_cap -> ctle_stage+miller_cap -> la_stage x3 -> la_last --+--> strongarm D0   -> demux4 -+
 50 ohm, 150 fF   therm[30:0]         |  therm[30:0]           ^ la_offset  swing[2:0] |  +--> strongarm D180 -> demux4  |
                                      |                                                |  +--> strongarm E90  -> demux4  |
                                      v CTLE output                   limiter output   v  +--> strongarm E270 -> demux4 -+
                                   detector: det_swap -> band_filter_hp/lp x2 -> rectifier x4 -> det_comparator x2  |
                                      ^ swap, az, clk                                  | hp, lp                      |
                                      |                                                v                             v
                                   rx_logic (750 MHz word clock): rx_word, rx_adapt, rx_cdr, rx_pi_encode, rx_prbs,
                                   rx_eyescan, rx_sequencer, rx_regs  -> therm[30:0], swing[2:0], interpolator units,
                                                                         16-bit data and edge words, ready
 bench I/Q 6 GHz -> clk_buffer x2 -> pi_slice data (code), pi_slice edge (code + 32) -> cml2cmos x2 -> samplers
 rst -> rst_sync (data clock) -> clk_div data, clk_div edge -> demux4 clocks, 1.5 GHz clock to rx_logic
 bench 20 uA -> bias (replica holds I*R) -> one current a block
```

The transistor lane ends at the demux outputs and the detector's comparator outputs. The logic runs as RTL in Icarus
Verilog around the link model, and its codes reach the transistor lane as static levels.

## Results

Every figure below comes from the run named in its last column. CI 2fdf562 is `.ci/run` on a clean clone of commit
2fdf562, limited to two cores with an empty HOME, on 2026-12-23 (52 minutes 1 s, 101.0 CPU minutes). The source says
whether a figure is a schematic simulation, the link model, the RTL or the routed layout. A status of pending means
that the row stands in `signoff/pending` with its reason. Against the two-core run of commit edff466, the figures that
moved are the model's adaptation and opening (the model now takes the swing as a real number), the lane at ss and
-40 C, which trains to CTLE code 18, and the flow's slack, which follows the logic's new cable register.

| row | worst figure, and where | source | limit | status | run |
|---|---|---|---|---|---|
| channel_loss | 14.24 dB at tt | bench model | 14.0 to 14.5 dB | met | CI 2fdf562 |
| channel_pulse | 0.019 % at tt | bench model | at most 5 % | met | CI 2fdf562 |
| channel17_loss | 17.24 dB at tt | bench model | 17.0 to 17.5 dB | stretch, met | CI 2fdf562 |
| return_loss | 13.64 dB at ss | schematic | at least 10 dB | met | CI 2fdf562 |
| boost_code0 | 3.72 dB at ss, -40 C | schematic | at most 4 dB | met | CI 2fdf562 |
| boost_code31 | 12.17 dB at ss, 105 C | schematic | at least 12 dB | met | CI 2fdf562 |
| boost_step_min, boost_step_max | 0.034 dB at ff, 1.09 dB at ss | schematic | 0.2 to 0.6 dB | stretch, missed, pending | CI 2fdf562 |
| sampler_resolve | 41.2 ps at ss, 105 C | schematic | at most 60 ps | met | CI 2fdf562 |
| sampler_wrong, sampler_draws | 0 wrong in 30 draws at ss | schematic | 0, at least 30 | met | CI 2fdf562 |
| pi_step | 2.81 degrees at ss | schematic | 2.52 to 3.08 degrees | met | CI 2fdf562 |
| pi_monotonic | 0 reversals at ss | schematic | 0 | met | CI 2fdf562 |
| pi_inl | 4.92 degrees at ss, 105 C | schematic | at most 15 degrees | met | CI 2fdf562 |
| adapt_from_code0, adapt_from_code31 | 0 codes at tt, ss, ff | model and RTL | at most 2 codes | met against the end stop | CI 2fdf562 |
| adapt_words | 6,506 words at tt, ss, ff | model and RTL | at most 20,000 | met | CI 2fdf562 |
| opening_1e12 | 0.488 UI at ff | model and RTL | at least 0.25 UI | met | CI 2fdf562 |
| errors_17db | 0 in 999,744 bits at tt, ss, ff | model and RTL | 0 | stretch, met | CI 2fdf562 |
| prbs_typical, prbs_bits_typical | 0 errors in 264 bits at tt | schematic | 0, at least 254 bits | met | CI 2fdf562 |
| prbs, prbs_bits | 0 errors in 264 bits at tt, ss, ff | schematic | 0, at least 254 bits | met | CI 2fdf562 |
| ctle_eye_height | 98.0 mV at ff | schematic | at least 50 mV | met | CI 2fdf562 |
| ctle_eye_width | 0.746 UI at ff | schematic | at least 0.5 UI | met | CI 2fdf562 |
| energy | 1.060 pJ/bit at tt | schematic | at most 1.8 pJ/bit | met | CI 2fdf562 |
| model_eye_height | 18.0 % at ss | model against schematic | at most 20 % | met | CI 2fdf562 |
| model_eye_width | 10.0 % at ff | model against schematic | at most 20 % | met | CI 2fdf562 |
| prbs_ss_cold, prbs_bits_ss_cold | 0 errors in 264 bits at ss, -40 C | schematic | 0, at least 254 bits | met | CI 2fdf562 |
| ctle_eye_height_ss_cold, ctle_eye_width_ss_cold | 114.9 mV, 0.718 UI at ss, -40 C | schematic | 50 mV, 0.5 UI | met | CI 2fdf562 |
| prbs_wire2x, prbs_bits_wire2x | 0 errors in 264 bits, wire 2 | schematic | 0, at least 254 bits | met | CI 2fdf562 |
| ctle_eye_height_wire2x, ctle_eye_width_wire2x | 98.1 mV, 0.747 UI at ff, wire 2 | schematic | 50 mV, 0.5 UI | met | CI 2fdf562 |
| logic_failures, logic_cases | 0 failures in 25 cases | RTL | 0, at least 8 | met | CI 2fdf562 |
| logic_reset_unknowns | 0 unknown bits after reset | RTL | 0 | met | CI 2fdf562 |
| logic_false_locks, logic_beyond_reach_flagged | 0 ready, 2 flagged | RTL | 0, at least 1 | met | CI 2fdf562 |
| flow_setup_slack | 93.1 ps at the slow corner | routed layout | at least 0 ps | met | CI 2fdf562 |
| flow_hold_slack | 15.9 ps at the slow corner | routed layout | at least 0 ps | met | CI 2fdf562 |
| flow_route_violations | 0 | routed layout | 0 | met | CI 2fdf562 |
| flow_derate | 5 %, early and late | routed layout | at least 5 % | met | CI 2fdf562 |
| flow_word_clock, flow_half_word_clock | 1,332 ps, 666 ps | routed layout | 1,333.4, 666.7 ps | met | CI 2fdf562 |

The adaptation rows are met only against the end stop, because the best eye of the 14 dB cable lies at code 31, the
top of the CTLE's range, at tt, ss and ff. The short assembly is the cable on which the detector balances inside the
range, and its project rows show how well the two loops land there (model and RTL, CI 2fdf562):

| row | figure at tt, ss, ff | limit | status |
|---|---|---|---|
| short_balance | CTLE code 15, 16, 15 | 6 to 25 | met |
| short_adapt_from_code0, short_adapt_from_code31 | 0 and 1, 8 and 6, 0 and 0 codes from the balance | at most 2 | missed at ss, pending |
| short_adapt_words | 6,506, 5,422, 7,048 words | at most 20,000 | met |
| short_eye_share | 99.1 %, 94.7 %, 99.7 % of the best eye | at least 95 % | missed at ss, pending |
| short_swing_code_low, short_swing_code_high | 1 and 1, 3 and 3, 0 and 0 | 1 to 6 | low missed at ff, pending |

At ss the swing loop settles above the joint balance and the CTLE loop follows it up, and at ff the low band lies under
the smallest swing. The project's own rows stand in `doc/results.rst` with the same run. Of them these stay open in
`signoff/pending` besides the short assembly's: the sub-amplifier pole (4.23 GHz against 15 GHz, out of reach),
`best_code_range` (31 everywhere, out of reach with the records of five attempts), `swing_code_low` (0 everywhere),
`headroom` (-220.0 mV at ss and 105 C) and `ls_boost_drop_adapted_cold` (1.10 dB at ss and -40 C). A PRBS7 run of
264 bits shows that the transistor lane works at its corner. It proves no low error rate, and the statistical opening
is a model figure.

## Using it

You need ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys with the read_slang
frontend, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 and the `signoff` command. `signoff` is
the project's sign-off tool and is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To set up and run the lane at the typical corner:

```
make lane
```

This makes the project venv (numpy, scipy, numba, matplotlib, pytest, cocotb), runs bench `lane` at tt through
`signoff sim`, and draws the eye into `doc/plots/lane_eye_tt.png`. The bench fits the model, trains the logic on it,
runs PRBS7 through the transistor lane at the trained codes, and prints the errors and bits, the CTLE eye, the
sampler and demux margins, the model's agreement, the energy per bit and the headroom, with signoff's verdict on
each row. It took 370 CPU s at tt in CI 2fdf562, on two cores of the 8-core host.

To run the tests, as CI does:

```
make check
```

This lints and synthesises the RTL, runs the pytest cases, runs `signoff run signoff/beicap_rx.toml` with every
bench at every corner and the planted faults, with twice as many runs as cores, and prints `signoff/pending`. It
took 52 minutes 1 s and 101.0 CPU minutes on two cores in CI 2fdf562. `.ci/run` installs the tools and calls it.
The short assembly's new runs, its two trainings in every bench `blocks` run (the fault's three included), the wire-2
lanes' three more trainings and direction check, and the third cable in bench `channel`, took about 200 CPU s. They
are paid for by judging the model's wire-2 rows in bench `lane`'s wire-2 runs, so that the three bench `blocks` runs
at wire 2 (about 460 CPU s) no longer run, and the whole run came out 2.6 CPU minutes shorter than the two-core run of
commit 44be1d0 (`doc/run_time.rst`). Scaled to the slower host seen, it takes 104 minutes, so `ci_time_scaled` stays
listed.

To run the transistor lane through the short assembly at tt, at the codes and phase that the logic found there:

```
make lane-short
```

On commit 2fdf562 it gave 0 errors in 264 bits at CTLE code 15, swing 1 and phase 94, a CTLE eye of 169.1 mV and
0.938 UI (schematic) against the model's 189.7 mV and 0.971 UI (12.2 % and 3.5 % apart), in 351 CPU s and 4.6
minutes beside the CI run.

## Documents

- `doc/datasheet.rst`: function, ports, registers, operation and every row at each corner.
- `doc/results.rst`: the project's rows, margins at wire 1 and 2, the lane at every corner, headroom, detector
  direction, supply current, the model and logic at each corner, and the 17 dB cable on transistors.
- `doc/blocks.rst`: the cells, the CTLE that stands, how the codes reach the cells, the detector, and the
  deviations from the plan.
- `doc/logic.rst`: the lane logic, its registers, bring-up and loops.
- `doc/layout.rst`: the logic's layout flow and its routed figures.
- `doc/link_model.rst`: the link model and what each module is fitted from.
- `doc/benches.rst`: the benches, the planted faults, the transistor lane deck and every make target.
- `doc/run_time.rst`: CI's run time and each bench's share.
- `doc/crossed_corners.rst`: the short benches where the specification's ranges cross.
- `doc/runs.rst`: every run that the documents cite.
- `doc/design_review.rst`, `doc/design_failures.rst`, `doc/attempts/`, `doc/planned_blocks.rst` and
  `doc/detector_decision.txt`: the review table, the failed attempts with their causes, the out-of-reach records of
  each attempt, the rules set before the later blocks, and one detector decision a corner.

## Repository

| folder | contents |
|---|---|
| circuits/ | leaf cells and composite levels |
| channel/ | bench cable models, kept apart from the IP |
| rtl/ | the lane logic in SystemVerilog |
| flow/ | the logic's layout flow script, its OpenROAD-flow-scripts configuration, SDC and hooks |
| linkmodel/ | the link model, a module a block above its constants |
| benches/ | ngspice decks with the lane deck `lane.sp`, the ngspice plumbing and shared sources in `spice.py`, the lane, blocks, logic and detector bench scripts, and the cocotb harness in `cosim/` |
| measure/ | eye, bit comparison, energy, margin and loss measurements, and the readers of the flow's reports |
| pi/ | interpolator code encoding |
| standins/ | behavioural stand-ins that closed the lane before the transistor blocks existed, never listed as cells and used by no bench |
| scripts/ | plot generators, the margin tables of the results page, the datasheet's tables and the CTLE code table with its testbench |
| tests/ | pytest cases, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design pages, run record, design review table, design failures, detector decisions, plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
