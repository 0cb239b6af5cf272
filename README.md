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
5ef23fc, limited to two cores with an empty HOME, on 2026-12-24 (1 hour 39 minutes 4 s, 190.4 CPU minutes), with the
CTLE's triode shunt. The CTLE now takes its load code from 31 switched segments, and sim X is a `signoff sim` run of
the bench that makes the row on the sources of commit X, with that CTLE (`doc/runs.rst`). Rows marked lane's load ran with
the CTLE loaded by the whole limiter and the detector, as in the lane, and 30 fF gate couplings. Rows that name only CI 5ef23fc were not run again on the segments. The source column says what made each figure. A status of pending means that the row stands in
`signoff/pending` with its reason.

| row | worst figure, and where | source | limit | status | run |
|---|---|---|---|---|---|
| channel_loss | 14.24 dB at tt | bench model | 14.0 to 14.5 dB | met | CI 5ef23fc |
| channel_pulse | 0.019 % at tt | bench model | at most 5 % | met | CI 5ef23fc |
| channel17_loss | 17.24 dB at tt | bench model | 17.0 to 17.5 dB | stretch, met | CI 5ef23fc |
| return_loss | 13.64 dB at ss | schematic | at least 10 dB | met | CI 5ef23fc |
| boost_code0 | 3.48 dB at ss, -40 C (3.534 dB with wire 2) | schematic, lane's load | at most 4 dB | met | sim 35ff0d4 |
| boost_code31 | 12.202 dB at ss, 105 C (12.126 dB with wire 2) | schematic, lane's load | at least 12 dB | met | sim 35ff0d4 |
| boost_step_min, boost_step_max | 0.221 to 0.548 dB at tt, 0.205 to 0.438 dB at ss, 0.126 to 0.568 dB at ff | schematic, lane's load | 0.2 to 0.6 dB | stretch, missed at ff, pending | sim 35ff0d4 |
| sampler_resolve | 41.2 ps at ss, 105 C | schematic | at most 60 ps | met | CI 5ef23fc |
| sampler_wrong, sampler_draws | 0 wrong in 30 draws at ss | schematic | 0, at least 30 | met | CI 5ef23fc |
| pi_step | 2.81 degrees at ss | schematic | 2.52 to 3.08 degrees | met | CI 5ef23fc |
| pi_monotonic | 0 reversals at ss | schematic | 0 | met | CI 5ef23fc |
| pi_inl | 4.92 degrees at ss, 105 C | schematic | at most 15 degrees | met | CI 5ef23fc |
| adapt_from_code0, adapt_from_code31 | 0 codes at tt, ss, ff | model and RTL | at most 2 codes | met, at the end stop at tt and ff | sim 27c9086 |
| adapt_words | 8,132 words at ss | model and RTL | at most 20,000 | met | sim 27c9086 |
| opening_1e12 | 0.474 UI at ff | model and RTL | at least 0.25 UI | met | sim 27c9086 |
| errors_17db | 0 in 999,744 bits at tt, ss, ff | model and RTL | 0 | stretch, met | sim 27c9086 |
| prbs_typical, prbs_bits_typical | 0 errors in 264 bits at tt | schematic | 0, at least 254 bits | met | sim 7837be0 |
| prbs, prbs_bits | 0 errors in 264 bits at tt, ss, ff | schematic | 0, at least 254 bits | met | sim 7837be0, 47b7321, f589903 |
| ctle_eye_height | 97.9 mV at ff | schematic | at least 50 mV | met | sim f589903 |
| ctle_eye_width | 0.745 UI at ff | schematic | at least 0.5 UI | met | sim f589903 |
| energy | 1.059 pJ/bit at tt | schematic | at most 1.8 pJ/bit | met | sim 7837be0 |
| model_eye_height | 11.2 % at ss, wire 2 | model against schematic | at most 20 % | met | sim 27c9086 |
| model_eye_width | 6.6 % at ff | model against schematic | at most 20 % | met | sim f589903 |
| prbs_ss_cold, prbs_bits_ss_cold | 0 errors in 264 bits at ss, -40 C | schematic | 0, at least 254 bits | met | sim 47b7321 |
| ctle_eye_height_ss_cold, ctle_eye_width_ss_cold | 148.3 mV, 0.801 UI at ss, -40 C | schematic | 50 mV, 0.5 UI | met | sim 47b7321 |
| prbs_wire2x, prbs_bits_wire2x | 0 errors in 264 bits at ss and ff, wire 2 (tt in CI 5ef23fc) | schematic | 0, at least 254 bits | met | sim 27c9086, f589903 |
| ctle_eye_height_wire2x, ctle_eye_width_wire2x | 98.1 mV, 0.746 UI at ff, wire 2 | schematic | 50 mV, 0.5 UI | met | sim f589903 |
| logic_failures, logic_cases | 0 failures in 25 cases | RTL | 0, at least 8 | met | CI 5ef23fc |
| logic_reset_unknowns | 0 unknown bits after reset | RTL | 0 | met | CI 5ef23fc |
| logic_false_locks, logic_beyond_reach_flagged | 0 ready, 2 flagged | RTL | 0, at least 1 | met | CI 5ef23fc |
| flow_setup_slack | 93.1 ps at the slow corner | routed layout | at least 0 ps | met | CI 5ef23fc |
| flow_hold_slack | 15.9 ps at the slow corner | routed layout | at least 0 ps | met | CI 5ef23fc |
| flow_route_violations | 0 | routed layout | 0 | met | CI 5ef23fc |
| flow_derate | 5 %, early and late | routed layout | at least 5 % | met | CI 5ef23fc |
| flow_word_clock, flow_half_word_clock | 1,332 ps, 666 ps | routed layout | 1,333.4, 666.7 ps | met | CI 5ef23fc |

The adaptation rows are met at tt and ff against the end stop, because the best eye of the 14 dB cable lies at code
31, the top of the CTLE's range, there, and at code 30 at ss. The short assembly is the cable on which the detector
balances inside the range, and its project rows show how well the two loops land there (model and RTL, sim 27c9086,
the switched segments):

| row | figure at tt, ss, ff | limit | status |
|---|---|---|---|
| short_balance | CTLE code 12, 6, 25 | 6 to 25 | met, at the window's ends at ss and ff |
| short_adapt_from_code0, short_adapt_from_code31 | 1 and 1, 9 and 5, 1 and 0 codes from the balance | at most 2 | missed at ss, pending |
| short_adapt_words | 11,384, 5,964, 8,132 words | at most 20,000 | met |
| short_eye_share | 99.7 %, 99.6 %, 99.5 % of the best eye | at least 95 % | met |
| short_swing_code_low, short_swing_code_high | 0 and 0, 1 and 1, 0 and 0 | 1 to 6 | low missed at tt and ff, pending |
| ctle_hp_agreement, short_ctle_hp_agreement | 0.00 and 0.03, 0.02 and 0.09, 0.02 and 0.03 codes | at most 0.5 | met |
| short_ls_boost_drop_adapted, _cold | -0.26 dB at code 15, -0.92 dB at code 5, at ss (sim 47b7321) | at most 1 dB | met |

With the switched segments the short assembly's balance lies at codes 12, 6 and 25, inside the window but at its ends
at ss and ff. At ss adaptation lands at codes 15 and 11, 9 and 5 codes above the balance, and keeps 99.6 % of the
best eye. The project's own rows stand in `doc/results.rst`. Of them these stay open in `signoff/pending` besides the
short assembly's: the sub-amplifier pole (4.29 GHz against 15 GHz, out of reach), `best_code_range` (31 at tt and ff,
30 at ss, out of reach with the records of six attempts), `swing_code_low` (0 everywhere), `headroom` (-216.6 mV at
ss and 105 C, -181.3 mV at -40 C) and `detector_direction` at ss with wire 1 and 2, where the best eye at code 30
puts code 31 above it and the detector, like the model, asks for more boost there. `ls_boost_drop_adapted_cold` is
met now, -0.41 dB at code 24 at ss and -40 C (sim 47b7321, 1.57 dB with the triode shunt). `make ctle-large-signal`
(the working tree of commit c258e8d, outside CI) gives a worst large-signal drop at ss of 0.71 dB at 105 C and 0.82
dB at -40 C through the 14 dB cable, both at code 31, and through the short assembly 1.19 dB at 105 C and 3.02 dB at
-40 C at code 31, over 1 dB from code 25 up at -40 C. `make crossed` (run 5ef23fc, with the triode shunt) missed
`crossed_adaptation` and `crossed_opening_1e12`, both pending. A PRBS7 run of 264 bits shows that the transistor lane
works at its corner. It proves no low error rate, and the statistical opening is a model figure.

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
through `signoff sim` into `build/lane/`, at 25 °C and at -40 °C, and draws the eye at 25 °C into
`doc/plots/lane_eye_tt.png`. The bench fits the model, trains the logic on it and runs PRBS7 through the transistor
lane at the trained codes. For each run the target prints the errors and bits, the CTLE eye, the sampler margins, the
energy, the model's agreement, the headroom and the codes. signoff's verdicts stay in `build/lane/signoff_sim.log`.
`make lane CORNER=ss` runs another corner. The run at 25 °C took 473 CPU s on commit 7837be0.

To run the tests, as CI does:

```
make check
```

This lints and synthesises the RTL, runs the pytest cases, runs `signoff run signoff/beicap_rx.toml` with every
bench at every corner and the planted faults, with twice as many runs as cores, and prints `signoff/pending`. It
took 1 hour 35 minutes 27 s and 181.3 CPU minutes on two cores in CI 3224371, 148 minutes scaled to the slower
host seen, so `ci_time_scaled` stays listed (`doc/run_time.rst`). `.ci/run` installs the tools and calls it.

To run the transistor lane through the short assembly at tt, at the codes and phase that the logic found there:

```
make lane-short
```

On commit 7837be0 it gave 0 errors in 264 bits at CTLE code 15, swing 0 and phase 95 (schematic), a CTLE eye of
168.5 mV against the model's 174.0 mV, in 504 CPU s.

## Documents

- `doc/datasheet.rst`: function, ports, registers, operation and every row at each corner.
- `doc/results.rst`: the project's rows, margins, the lane at every corner, headroom and the model at each corner.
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
  `doc/detector_decision.txt`: the review, the failed attempts, the out-of-reach records, the later blocks' rules
  and one detector decision a corner.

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
