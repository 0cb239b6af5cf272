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

Every figure below comes from the run named in its last column. CI 5ef23fc is `.ci/run` on a clean clone of commit
5ef23fc, limited to two cores with an empty HOME, on 2026-12-24 (1 hour 39 minutes 4 s, 190.4 CPU minutes). The
source says whether a figure is a schematic simulation, the link model, the RTL or the routed layout. A status of
pending means that the row stands in `signoff/pending` with its reason. Against the two-core run of commit 2fdf562,
the link model now takes the CTLE's large-signal response from a stepped-code transient through each cable that it
trains on, so the figures that moved are the model's openings and its eye against the transistors', the short
assembly's rows and the lane at ss and -40 C, which trains to CTLE code 28.

| row | worst figure, and where | source | limit | status | run |
|---|---|---|---|---|---|
| channel_loss | 14.24 dB at tt | bench model | 14.0 to 14.5 dB | met | CI 5ef23fc |
| channel_pulse | 0.019 % at tt | bench model | at most 5 % | met | CI 5ef23fc |
| channel17_loss | 17.24 dB at tt | bench model | 17.0 to 17.5 dB | stretch, met | CI 5ef23fc |
| return_loss | 13.64 dB at ss | schematic | at least 10 dB | met | CI 5ef23fc |
| boost_code0 | 3.72 dB at ss, -40 C | schematic | at most 4 dB | met | CI 5ef23fc |
| boost_code31 | 12.17 dB at ss, 105 C | schematic | at least 12 dB | met | CI 5ef23fc |
| boost_step_min, boost_step_max | 0.034 dB at ff, 1.09 dB at ss | schematic | 0.2 to 0.6 dB | stretch, missed, pending | CI 5ef23fc |
| sampler_resolve | 41.2 ps at ss, 105 C | schematic | at most 60 ps | met | CI 5ef23fc |
| sampler_wrong, sampler_draws | 0 wrong in 30 draws at ss | schematic | 0, at least 30 | met | CI 5ef23fc |
| pi_step | 2.81 degrees at ss | schematic | 2.52 to 3.08 degrees | met | CI 5ef23fc |
| pi_monotonic | 0 reversals at ss | schematic | 0 | met | CI 5ef23fc |
| pi_inl | 4.92 degrees at ss, 105 C | schematic | at most 15 degrees | met | CI 5ef23fc |
| adapt_from_code0, adapt_from_code31 | 0 codes at tt, ss, ff | model and RTL | at most 2 codes | met against the end stop | CI 5ef23fc |
| adapt_words | 6,506 words at tt, ss, ff | model and RTL | at most 20,000 | met | CI 5ef23fc |
| opening_1e12 | 0.473 UI at ff | model and RTL | at least 0.25 UI | met | CI 5ef23fc |
| errors_17db | 0 in 999,744 bits at tt, ss, ff | model and RTL | 0 | stretch, met | CI 5ef23fc |
| prbs_typical, prbs_bits_typical | 0 errors in 264 bits at tt | schematic | 0, at least 254 bits | met | CI 5ef23fc |
| prbs, prbs_bits | 0 errors in 264 bits at tt, ss, ff | schematic | 0, at least 254 bits | met | CI 5ef23fc |
| ctle_eye_height | 98.0 mV at ff | schematic | at least 50 mV | met | CI 5ef23fc |
| ctle_eye_width | 0.746 UI at ff | schematic | at least 0.5 UI | met | CI 5ef23fc |
| energy | 1.060 pJ/bit at tt | schematic | at most 1.8 pJ/bit | met | CI 5ef23fc |
| model_eye_height | 11.5 % at ss | model against schematic | at most 20 % | met | CI 5ef23fc |
| model_eye_width | 6.5 % at ff | model against schematic | at most 20 % | met | CI 5ef23fc |
| prbs_ss_cold, prbs_bits_ss_cold | 0 errors in 264 bits at ss, -40 C | schematic | 0, at least 254 bits | met | CI 5ef23fc |
| ctle_eye_height_ss_cold, ctle_eye_width_ss_cold | 108.7 mV, 0.763 UI at ss, -40 C | schematic | 50 mV, 0.5 UI | met | CI 5ef23fc |
| prbs_wire2x, prbs_bits_wire2x | 0 errors in 264 bits, wire 2 | schematic | 0, at least 254 bits | met | CI 5ef23fc |
| ctle_eye_height_wire2x, ctle_eye_width_wire2x | 98.1 mV, 0.747 UI at ff, wire 2 | schematic | 50 mV, 0.5 UI | met | CI 5ef23fc |
| logic_failures, logic_cases | 0 failures in 25 cases | RTL | 0, at least 8 | met | CI 5ef23fc |
| logic_reset_unknowns | 0 unknown bits after reset | RTL | 0 | met | CI 5ef23fc |
| logic_false_locks, logic_beyond_reach_flagged | 0 ready, 2 flagged | RTL | 0, at least 1 | met | CI 5ef23fc |
| flow_setup_slack | 93.1 ps at the slow corner | routed layout | at least 0 ps | met | CI 5ef23fc |
| flow_hold_slack | 15.9 ps at the slow corner | routed layout | at least 0 ps | met | CI 5ef23fc |
| flow_route_violations | 0 | routed layout | 0 | met | CI 5ef23fc |
| flow_derate | 5 %, early and late | routed layout | at least 5 % | met | CI 5ef23fc |
| flow_word_clock, flow_half_word_clock | 1,332 ps, 666 ps | routed layout | 1,333.4, 666.7 ps | met | CI 5ef23fc |

The adaptation rows are met only against the end stop, because the best eye of the 14 dB cable lies at code 31, the
top of the CTLE's range, at tt, ss and ff. The short assembly is the cable on which the detector balances inside the
range, and its project rows show how well the two loops land there (model and RTL, CI 5ef23fc):

| row | figure at tt, ss, ff | limit | status |
|---|---|---|---|
| short_balance | CTLE code 18, 14, 30 | 6 to 25 | missed at ff, pending |
| short_adapt_from_code0, short_adapt_from_code31 | 3 and 1, 1 and 13, 1 and 0 codes from the balance | at most 2 | missed at tt and ss, pending |
| short_adapt_words | 8,132, 5,964, 6,506 words | at most 20,000 | met |
| short_eye_share | 98.2 %, 98.0 %, 98.0 % of the best eye | at least 95 % | met |
| short_swing_code_low, short_swing_code_high | 0 and 0, 1 and 1, 0 and 0 | 1 to 6 | low missed at tt and ff, pending |
| ctle_hp_agreement, short_ctle_hp_agreement | 0.00 and 0.38, 0.00 and 0.33, 0.01 and 0.02 codes | at most 0.5 | met |
| short_ls_boost_drop_adapted, _cold | -0.61 dB at code 15, -0.85 dB at code 5, at ss | at most 1 dB | met |

The agreement rows give the model's CTLE high-band power less the transistor CTLE's at the landing, in codes of the
model's change a code. With the CTLE at large signal in the model the short assembly's balance moved to codes 18, 14
and 30, past the window at ff, for which its length, chosen on the earlier model, leaves no margin. At ss its high
band is nearly flat in code near the balance, and adaptation from code 31 stops at code 27, by the best eye. The
project's own rows stand in `doc/results.rst` with the same run. Of them these stay open in `signoff/pending` besides
the short assembly's: the sub-amplifier pole (4.23 GHz against 15 GHz, out of reach), `best_code_range` (31
everywhere, out of reach with the records of five attempts), `swing_code_low` (0 everywhere), `headroom` (-220.0 mV
at ss and 105 C, -181.3 mV at -40 C) and `ls_boost_drop_adapted_cold` (1.57 dB at ss and -40 C at code 28).
`make crossed` on the new model (run 5ef23fc, outside CI) missed `crossed_adaptation` (10 codes from the best eye
with slow passives, 2 codes at ss and -40 C) and `crossed_opening_1e12` (0.227 UI with fast passives), both
pending. A PRBS7 run of 264 bits shows that the transistor lane works at its corner. It proves no low error rate, and
the statistical opening is a model figure.

## Using it

You need ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys with the read_slang
frontend, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 and the `signoff` command. `signoff` is
the project's sign-off tool and is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To set up and run the lane at the typical corner:

```
make lane
```

This makes the project venv (numpy, scipy, numba, matplotlib, pytest, cocotb), runs bench `lane` at tt and wire 1
through `signoff sim` into `build/lane/`, and draws the eye at 25 °C into `doc/plots/lane_eye_tt.png`. The bench fits
the model, trains the logic on it and runs PRBS7 through the transistor lane at the trained codes, once at 25 °C and
once at -40 °C. For each run the target prints the errors and bits, the CTLE eye, the sampler margins, the energy per
bit, the model's agreement, the headroom and the codes and phase. signoff's verdict on every row is left in
`build/lane/signoff_sim.log`, because `signoff sim` there also judges the rows set for another corner or for wire 2 at
tt and wire 1. `make lane CORNER=ss` runs another corner. The target fails only when the lane did not run. The run at
25 °C took 669 CPU s at tt in CI 5ef23fc, on two cores of the 8-core host.

To run the tests, as CI does:

```
make check
```

This lints and synthesises the RTL, runs the pytest cases, runs `signoff run signoff/beicap_rx.toml` with every
bench at every corner and the planted faults, with twice as many runs as cores, and prints `signoff/pending`. It
took 1 hour 39 minutes 4 s and 190.4 CPU minutes on two cores in CI 5ef23fc. `.ci/run` installs the tools and calls
it. The stepped CTLE runs through the cables (one a cable that a bench run trains on, more where a landing was not yet
measured) cost about 25 CPU minutes at the speed of the run of 2fdf562 and are not paid for (`doc/run_time.rst`).
Scaled to the slower host seen, the run takes 132 minutes, so `ci_time_scaled` stays listed.

To run the transistor lane through the short assembly at tt, at the codes and phase that the logic found there:

```
make lane-short
```

On commit 2fdf562 it gave 0 errors in 264 bits at CTLE code 15, swing 1 and phase 94 (schematic), in 351 CPU s.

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
