# beicap-rx

beicap-rx is a 12 Gb/s NRZ receive lane for a display timing controller that takes video over a thin coaxial
cable. It runs from the pad to 16-bit words at 750 MHz on the ASAP7 predictive FinFET kit, at 0.7 V (5% either way)
from -40 to 105 °C. The analog path is hand-written SPICE clocked at half rate. Its equaliser takes the degeneration
capacitance of each CTLE stage from a Miller active capacitor, a fixed capacitor around an inverting sub-amplifier
whose gain is set by a 5-bit load code, so that Ceff = Cs(1 - G).

The lane trains itself. A spectral-balance detector compares the high and low bands of the CTLE output with those of
the limiter output, and the lane logic (SystemVerilog) steps the CTLE and swing codes from its decisions, recovers
the clock with a bang-bang loop that steers the phase interpolator, and checks PRBS on the received words. A link
model in Python, fitted at each corner to the block simulations of the same run, carries the logic's training, and
the transistor lane then runs at the codes and phase that the logic found.

The analog lane is a pre-layout design, and the logic goes through the kit's stock OpenROAD flow. Every figure below
says whether it comes from the schematic, the link model, the RTL or the routed logic, and names the run that made
it. Nothing is extracted.

## Block diagram

```
 bench TX 800 mVppd, 50 ohm, 20 ps edges, 150 fF pad, 100 nF coupling, starts at 0 V differential
    |  coax14: 1 m thin coax with connectors, 14.24 dB at 6 GHz (channel/coax.sp)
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

The transistor lane ends at the demux outputs and the detector's comparator outputs. The logic is RTL, run in
Icarus Verilog around the link model. Its codes reach the transistor lane as static levels (see below).

## Blocks

Each leaf is one file under `circuits/`. The composite levels `ctle.sp`, `la.sp`, `pi.sp`, `detector.sp` and
`rx_lane.sp` only instantiate leaves and add the 1 fF wire capacitors between them, and 5 fF on each sampler clock
route. Every resistor and capacitor is scaled by `rscale` or `cscale`, every wire capacitor by `wire`, and every
device carries its junction areas.

| cell | function | ports (before vdd vss) |
|---|---|---|
| rx_term | pad and ESD load, 50 ohm a side to a tap at vdd - 0.1 V | padp padn |
| ctle_stage | source-degenerated CML stage, Rs between the sources | inp inn outp outn srcp srcn ibias |
| miller_cap | Miller capacitor from each source to the opposite output of an AC-coupled sub-amplifier whose load the CTLE code sets through its 31 thermometer lines | srcp srcn therm30..therm0 ibias |
| la_stage | resistively loaded CML stage | inp inn outp outn ibias |
| la_last | last limiter stage with a 3-bit swing DAC and a matching bleed DAC | inp inn outp outn swing2..swing0 ibias |
| la_offset | 1 us low-pass of the limiter output into a transconductor at the first stage's outputs | sensep sensen injp injn ibias |
| det_swap | transmission-gate swap of the CTLE and limiter outputs into the two detector paths | ap an bp bn swap oap oan obp obn |
| band_filter_hp | high-pass band of one detector path, limited below 6 GHz | inp inn outp outn |
| band_filter_lp | low-pass band of one detector path | inp inn outp outn |
| rectifier | square-law full-wave rectifier with an RC integrator | inp inn out ibias |
| det_comparator | auto-zeroed switched-capacitor comparator | inp inn az clk out ibias |
| clk_buffer | CML receiver for one bench clock | inp inn outp outn ibias |
| pi_slice | quadrature interpolator, 32 thermometer units and a sign bit a pair | ip in qp qn therm31..therm0 sign_i sign_q outp outn ibias |
| cml2cmos | CML-to-CMOS converter and clock driver | inp inn clk clkb |
| strongarm | StrongARM latch with an output latch driving q and qb together | inp inn clk q qb |
| clk_div | divide-by-two chain 6 to 3 to 1.5 GHz, held by rst | clk clkb rst c3 c3b c1p5 |
| rst_sync | two flops that release reset on the data clock's falling edge | rst clk rsts |
| demux4 | 1:4 of one sampler stream, handed to the data divider's 1.5 GHz clock | d c3 c3b c1p5 c1p5_data q3..q0 |
| bias | 20 uA reference, replica loop that holds I*R, 19 outputs | iref ibias_* |

The CTLE that stands is the load-coded `miller_cap` of commit d5a8280, the fifth recorded attempt at the boost
(`doc/design_failures.rst`, misses under work). Each source node of a CTLE stage drives a complementary sub-amplifier
(320 NMOS and 144 PMOS fins a side) through 25 fF gate couplings, and a 22 fF Miller capacitor runs from the source
node to the sub-amplifier's output. The load between the two outputs is one 640-fin triode shunt. A 50 kohm pull-up
and a 30-segment ladder set its gate from the 31 lines, so code 0 leaves the shunt fully on and code 31 turns it off.
The cell holds no decoder. In `signoff sim` of bench `ctle` at ss (commit d5a8280) it gives 12.17 dB at code 31 at
105 C (12.13 dB with wire 2) and 3.72 dB at code 0 at -40 C (3.81 dB with wire 2), a large-signal drop of at most
0.81 dB, and 8.75 mA at tt (commit a313ff7). Its sub-amplifier pole stays near 4.2 GHz, which the design review's
finding 39 shows to be out of reach for a 15 GHz target inside the energy row. Code 31 gives 11.67 dB at tt and 8.53
dB at ff, so the best eye of the 14 dB cable still lies at code 31.

Codes are static CMOS levels. The CTLE code reaches both `miller_cap` cells as 31 thermometer lines, `therm30` down to
`therm0`, where code n raises `therm0` up to `therm(n-1)`, so that a code step moves one line. `swing2` is the swing
code's most significant bit. The interpolator code maps to `therm`, `sign_i` and `sign_q` as in `pi/encode.py` and
`rtl/rx_pi_encode.sv`: units fill in even quadrants and empty in odd ones, so each step moves one unit, or flips the
sign of a pair that carries no weight. In each demux `q0` is the oldest bit, the outputs change on the falling edge of
`c1p5_data`, and the logic takes them on its rising edge. Within one word the bits arrive in the order D0.q0, E90.q0,
D180.q0, E270.q0, D0.q1 and so on.

The CTLE code is decoded in the output flops of `rx_adapt`, which drive `ctle_therm[30:0]`. Bench `ctle`, the lane
deck's stimulus include, bench `blocks` and the model take the lines of each code from `circuits/ctle_code_table.sp`,
which `scripts/ctle_code_table.py` (`make ctle-code-table`) writes from an Icarus run of `rx_adapt` that slews the
code override from 0 to 31 and back. The file is one control block of lines `compose therm_codeN values ...`, one a
code with `therm30` first, so that a deck can include it and use the vectors in its own control block. Python reads it
through `read_table()` in `linkmodel/code_table.py`, which stops with a message naming the file when a code is
missing, a row does not hold 31 levels of 0 or 1, a row is not a thermometer of its own code, or a line cannot be
read. Bench `ctle` makes the same checks before it prints any figure and quits with status 1 on a faulty table. A test
runs the generator again and compares its output with the committed file byte for byte, so you must run `make
ctle-code-table` and commit the table with any change to the decoder.

The detector takes one decision in two phases. While `swap` is low the CTLE output feeds path a and the limiter
output path b. Each comparator samples the settled difference of its band's two rectifiers with its preamplifier
auto-zeroed while `az` is high. After `az` falls, `swap` exchanges the paths, and `clk` latches the sign of the
change, so the rectifiers' own offsets cancel. `hp` is high when the CTLE output carries more high-band power than
the limiter output, and `lp` likewise for the low band. `make detector-decision` runs one full two-phase decision a
corner and records it in `doc/detector_decision.txt`.

## Logic

`rtl/` holds the lane logic, one module a file. `doc/logic.rst` gives its ports, registers, bring-up states and
loops. In short, the sequencer waits for the limiter offset loop, runs the CTLE and swing loops from the detector's
decisions until both settle, judges lock windows of 1,024 words on the clock loop, checks PRBS at the lock phase and
at 8 codes either side, and then asserts `ready`, or `beyond_reach` after a time-out. Every code output moves by at
most one step a word. `make rtl` synthesises it with Yosys (read_slang) and fails on a latch or an error.

Each cable length has a preset register, `PRESET_14DB` and `PRESET_17DB`, selected by bit `preset17` of `CONTROL`.
A preset holds the CTLE and swing codes at which adaptation starts, and with `skip_adapt` set they are the fixed
codes. Both reset to CTLE code 31 and swing code 0, the codes that adaptation settles on at tt on the model for each
cable. With the present CTLE the best eye of both cables lies at code 31, so the two reset values are equal
(`best_code_range` in `signoff/pending`). `doc/datasheet.rst` is the user's document, with the register map and the
figures of every row at each corner.

## Layout of the logic

`flow/run_flow.sh` takes `rtl/` through the stock asap7 platform of OpenROAD-flow-scripts (`$FLOW_HOME`) with
`flow/config.mk` and `flow/constraints.sdc`, in a work folder of its caller. Synthesis maps at the slow corner
(`CORNER = WC`) with ABC's area script, and the repairs see the slow and fast corners (`CORNERS = slow fast` with
the WC and BC NLDM lists), with 15 ps of hold margin. The SDC is in ps and fF. The 1.5 GHz `clk_half` is the primary
clock at 666 ps, and the word clock is generated from it, divided by two, on the output of a kit buffer after the
divider register in `rx_word`. The RTL keeps a plain assignment there, and the flow defines `ASAP7_CELLS` to get the
buffer. A 5% early and late derate and 20 ps of setup uncertainty apply to every path, and every port has its delay
against the clock that the analog side or the host uses.

Most of the flow's time is detailed routing, so the settings are chosen to shorten it. Every cell has a free site on
each side, which makes pin access cheap, and the detailed router reuses the access points found before global
routing instead of searching again. Global routing sees only a tenth of the M2 tracks (`flow/fastroute.tcl`), so
M2 is left to the pin connections and the detailed router starts from fewer violations. The final report skips
the IR drop analysis, which the bench does not read. `NUM_CORES` sets the flow's threads (2 unless you set it).

Bench `flow` first checks the generated clocks against the RTL. An Icarus run of `rx_logic`
(`benches/word_clock_division.sv`) counts the `clk_half` cycles in one word clock cycle, the flow runs up to
synthesis, and an OpenROAD session times the synthesised netlist with the SDC and reports both clock periods. If
the word clock period is not that division times the `clk_half` period, the bench prints both periods, says why it
stopped and ends without placing or routing, so the rows of the routed design get no figure. Otherwise the flow goes on from synthesis, and the bench
times the routed design with its extracted parasitics in one OpenROAD session for each corner, each with only that
corner's libraries loaded. Every figure that the bench prints then comes from the routed design. The routed
database and GDS stay in the run folder, and `make flow` draws `doc/plots/routed_logic.png` from them.

## Link model

`linkmodel/` is a statistical and bit-true model of the lane, a module a block. Bench `blocks` fits it at each
corner from that run's own block simulations and reads no figure from an earlier run.

| module | what it holds | fitted from |
|---|---|---|
| channel | pad-to-pad S21 of both cables and the pulse response | AC runs of `channel/coax.sp` with `rx_term` |
| ctle | CTLE response at each of the 32 codes, and a large-signal factor | AC run at every code, transients through the cable at codes 0 and 31 |
| limiter | small-signal gain and pole, swing at each of the 8 swing codes, delay | AC run, stepped swing run, delay run |
| detector | both filters, rectifier gain and time constant, worst residual offset | AC run, DC and step runs, 30 fixed mismatch draws |
| sampler | decision instant and aperture | vernier run of one StrongARM |
| clock | delay from the bench I pin to each sampler clock at each interpolator code | clock-path run at four codes |
| lane | bit-true run of the whole lane, best-eye code, detector balance | the above |
| stats | statistical opening at 1e-12 from the CDR's phase histogram, 1 ps rms jitter and 1 mV rms noise | the above |

The model runs a million bits in 2 to 4 CPU seconds (`model_bits_per_cpu_s` of bench `blocks`).

## How the codes reach the transistor lane

Bench `lane` makes the block runs of bench `blocks` at its corner, the 30 detector draws included, fits the model
from them and trains the logic once in Icarus through cocotb around the model, from code 0 at 0 ppm. With
`LANE_CABLE=17` (`make lane17`) it trains through the 17 dB cable from its preset instead. The other trainings, the
opening and the million-bit run are left to bench `blocks`. The CTLE, swing and interpolator codes that the logic
reached are then held as fixed CMOS levels on `therm`, `swing`, `td`/`te`, `sid`/`sqd` and `sie`/`sqe`, and PRBS7 is
sent through the cable into the transistor lane. The loops do not run inside the transistor deck, so the deck shows
whether the trained codes carry data. It does not show the loops settling.

The transistor lane is a plain ngspice deck, `benches/lane.sp`. The bench copies it unchanged into its run folder
and writes three includes beside it: `lane_setup.spice` names the corner's header, the cells, the composite levels
and the cables, `lane_stimulus.spice` holds the code levels, the transmitter's PRBS7 sources, the cable (14 or 17 dB)
and the stop time, and `lane_headroom.spice` saves the nodes and saturation voltages that the headroom table reads
(headroom through the cable, below). You can run the deck again from that folder with `ngspice -b lane.sp`, given a `.spiceinit` that
loads the BSIM-CMG model and sets one thread. The deck's cable carries 4 ns (48 UI, three word periods) less pure
delay in its lossless line than the cable itself, so that the deck does not run the whole lane while the first bit
is on its way; the bits meet the clocks and words at the same phase, and the only other change is where an echo of
about 1 % of the pulse falls, which moved the CTLE eye by -3.5 to +6.4 mV across the corners (channel README). The deck's length is fixed for each cable, from a bound on the flight
time to the CTLE output through the deck's cable of 1.0 ns for the 14 dB cable and 2.0 ns for the 17 dB cable, so
the waveforms do not depend on the model. The bench compares 264 bits, counted from the model's own flight time,
less the trim, after 24 settling bits, and it stops if that flight passes the bound. The model's own CTLE output,
which the bench compares with the transistors', runs through the whole cable and is read 4 ns later.

Beside the lane deck, bench `lane` reads the CTLE's large-signal boost at the CTLE code that the logic reached, in
the way bench `ctle` reads it at codes 0 and 31. The bench writes two decks with bench `ctle`'s pattern (an isolated
bit and a 7-bit run), the 14 dB cable, the termination, the CTLE with its bias cell and a first limiter stage as the
load, one at a launch of 0.4 V and one at 0.025 V a side, and measures each with bench `ctle`'s windows and peak
timing. Each launch is its own ngspice run, because ngspice 45's lossless line misbehaves on a second transient in
one session (`ngspice_tline_history` in `signoff/pending`). The bench prints the large-signal boost
(`ls_boost_adapted_db`), the linear one (`lin_boost_adapted_db`), the linear less the large-signal
(`ls_boost_drop_adapted_db`), the code (`ls_boost_code_adapted`) and the CPU time of both runs (`ls_boost_cpu_s`).
The decks are left in the run folder as `lane_boost_ls.sp` and `lane_boost_lin.sp`. At code 31 the figures match
bench `ctle`'s within 0.0003 dB at ss at both temperatures (bench `lane` and a hand run of its decks beside bench
`ctle`, on commit 69dfdec). The boost is read only at ss, where its rows judge it, to spare CI's CPU time, and not
through the 17 dB cable (`make lane17`), because its windows are set by the flight through the 14 dB cable.

To run the deck alone at codes of your choice, give the CTLE, swing and interpolator data codes:

```
make lane-deck CORNER=tt CODES="31 0 109"
```

This runs bench `lane` at the corner, at wire 1 and 25 °C (`TEMP=` and `CABLE=17` change these), with no block
runs, fit or training, and prints the PRBS7 errors and bits and the CTLE-output eye, whose window starts from the
cable's flight bound. The deck, its includes and `lane.txt` are left in `build/lane_deck/`. At the codes that bench
`lane` used, the deck gives the same waveforms as the bench.

Every bench makes its own runs from the sources, and no file carries a figure from one bench or one run to another.
Benches `blocks` and `lane` at the same corner therefore both make the block runs, each running its independent
block decks side by side, each a single-threaded ngspice, while `make check` runs twice as many benches as cores.

## Results

Every figure in this section comes from one run, unless a row says otherwise: `.ci/run` on a clean clone of commit
edff466, limited to two cores (`taskset -c 0,1`) with an empty HOME, on 2026-12-23, which ran `signoff run
signoff/beicap_rx.toml` with every bench at every corner, the four planted faults and 361 pytest cases. It ended
`SIGNOFF FAIL` after 58 minutes 43 s of wall time and 113.8 CPU minutes (run time, below), because the new row
`ls_boost_drop_adapted_cold` missed with no item in `signoff/pending`. The next commit lists it, and the run of the
final commit is given under run time. Silicon figures are schematic simulations in ngspice with junction areas and
estimated wire loads. Nothing is extracted. Figures marked model come from the link model fitted in the same bench
run, and the flow figures from the routed logic. The cable is a bench model. `doc/datasheet.rst` gives every row at
each corner from the same run, in tables that `scripts/datasheet_tables.py` writes from its run folder. The circuits
and the logic are those of commit ba5f115. The benches of edff466 add the transistor detector's direction, the
headroom table and the large-signal drop at the adapted code, and read the detector's offset draws on a finer grid.

### Open rows

The run's spec group held 72 of 80 items (3,073 s), and all four planted faults were caught (404 s). The eight open
items are these rows of `signoff/pending`:

| row | figure | why it is open |
|---|---|---|
| subamp_pole, subamp_pole_wire2x | 4.23 GHz at ss and 105 C (4.21 with wire 2), against at least 15 GHz | out of reach, with the records of three attempts and the analysis of the design review's finding 39 |
| best_code_range | best-eye code 31 at tt, ss and ff, against 3 to 28 | code 31 gives 11.67 dB at tt and 8.53 dB at ff, under the about 12 dB that the cable's best eye asks; five recorded attempts |
| headroom, headroom_cold | -220.0 mV at ss and 105 C and -158.1 mV at -40 C, against at least 50 mV | the first Miller sub-amplifier's PMOS at code 31 and the first CTLE stage's inputs run in triode on data, and every CTLE tail has under 30 mV; no circuit has been changed for the rows |
| ls_boost_drop_adapted_cold | 1.40 dB at ss and -40 C at the adapted code 21, against at most 1 dB | the partly-on shunt compresses the isolated bit at mid codes (design review, row 45) |
| swing_code_low, swing_code_low_wire2x | swing code 0 at tt, ss and ff, against at least 1 | the swing range is not centred on the CTLE's low band: a centred range broke adaptation at ss, and a centred range with the swing waiting for the CTLE loop trained the CTLE to code 30, where the shunt runs in weak inversion and the transistor eye fell 45 % under the model's at tt |

A row that analysis and three recorded attempts show out of reach may stand at a release only with its out-of-reach
records, which the two pole rows carry. No release run was made on the load-coded CTLE. The project's own items in
`signoff/pending` (the stretch boost steps, the crossed corners, the ngspice tool item, the offset draws' time step,
the CI run time, and the checks of the design review that are not built yet, each named by its row in
`doc/design_review.rst`) are printed by CI and judged by no bar.

### Rows of the specification

| row | worst figure, and where | source | limit | status |
|---|---|---|---|---|
| channel_loss | 14.24 dB at tt | bench model | 14.0 to 14.5 dB | met |
| channel_pulse | 0.019 % at tt | bench model | at most 5 % | met |
| channel17_loss | 17.24 dB at tt | bench model | 17.0 to 17.5 dB | stretch, met |
| return_loss | 13.64 dB at ss (13.64 to 16.76) | schematic | at least 10 dB | met |
| boost_code0 | 3.72 dB at ss and -40 C (3.54 at 105 C) | schematic | at most 4 dB | met |
| boost_code31 | 12.17 dB at ss and 105 C (14.85 at -40 C) | schematic | at least 12 dB | met |
| boost_step_min, boost_step_max | 0.034 dB at ff and 1.09 dB at ss | schematic | 0.2 to 0.6 dB | stretch, missed, pending |
| sampler_resolve | 41.2 ps at ss and 105 C (33.9 at -40 C) | schematic | at most 60 ps | met |
| sampler_wrong, sampler_draws | 0 wrong decisions over 30 draws at ss, both temperatures | schematic | 0, at least 30 | met |
| pi_step | 2.81 degrees at ss, both temperatures | schematic | 2.52 to 3.08 degrees | met |
| pi_monotonic | 0 reversals at ss, both temperatures | schematic | 0 | met |
| pi_inl | 4.92 degrees at ss and 105 C (1.43 at -40 C) | schematic | at most 15 degrees | met |
| adapt_from_code0, adapt_from_code31 | 0 and 1 codes at ss (0 at tt and ff) | model and RTL | at most 2 codes | met against the end stop, see below |
| adapt_words | 9,216 words at ss (6,506 at tt and ff) | model and RTL | at most 20,000 | met |
| opening_1e12 | 0.489 UI at ff (0.489 to 0.634) | model and RTL | at least 0.25 UI | met |
| errors_17db | 0 errors in 999,744 bits at tt, ss and ff, adapted from the 17 dB preset | model and RTL | 0 | stretch, met |
| prbs_typical, prbs_bits_typical | 0 errors in 264 bits at tt | schematic | 0 errors, at least 254 bits | met |
| prbs, prbs_bits | 0 errors in 264 bits at tt, ss and ff | schematic | 0 errors, at least 254 bits | met |
| ctle_eye_height | 98.0 mV at ff (98.0 to 124.3) | schematic | at least 50 mV | met |
| ctle_eye_width | 0.746 UI at ff (0.746 to 0.825) | schematic | at least 0.5 UI | met |
| energy | 1.060 pJ/bit at tt | schematic | at most 1.8 pJ/bit | met |
| model_eye_height | 18.0 % at ss (1.8 to 18.0) | model against schematic | at most 20 % | met |
| model_eye_width | 10.0 % at ff (5.5 to 10.0) | model against schematic | at most 20 % | met |
| prbs_ss_cold, prbs_bits_ss_cold | 0 errors in 264 bits at ss and -40 C | schematic | 0 errors, at least 254 bits | met |
| ctle_eye_height_ss_cold, ctle_eye_width_ss_cold | 113.6 mV and 0.734 UI at ss and -40 C | schematic | 50 mV, 0.5 UI | met |
| prbs_wire2x, prbs_bits_wire2x | 0 errors in 264 bits at tt, ss and ff with wire = 2 | schematic | 0 errors, at least 254 bits | met |
| ctle_eye_height_wire2x, ctle_eye_width_wire2x | 98.1 mV and 0.747 UI at ff with wire = 2 | schematic | 50 mV, 0.5 UI | met |
| logic_failures, logic_cases | 0 failures in 24 cases | RTL in Icarus | 0, at least 8 | met |
| logic_reset_unknowns | 0 unknown output bits after reset | RTL in Icarus | 0 | met |
| logic_false_locks, logic_beyond_reach_flagged | 0 ready and 2 time-out flags beyond reach | RTL in Icarus | 0, at least 1 | met |
| flow_setup_slack | 92.5 ps at the slow corner (419.2 at the fast) | routed layout | at least 0 ps | met |
| flow_hold_slack | 9.0 ps at the slow corner (16.3 at the fast) | routed layout | at least 0 ps | met |
| flow_route_violations | 0 | routed layout | 0 | met |
| flow_derate | 5 %, early and late | routed layout | at least 5 % | met |
| flow_word_clock, flow_half_word_clock | 1,332 ps and 666 ps | routed layout | at most 1,333.4 and 666.7 ps | met |

The project's own rows. Each row named `*_wire2x` holds the figure of the specification's row of the same stem to
the same limit with every estimated wire capacitor doubled. The adaptation and opening rows at wire 2 now run bench
`blocks` at wire 2. In the release run they read bench `lane` at wire 2, which made the same block runs, fit and
trainings before its transistor run.

| row | worst figure, and where | source | limit | status |
|---|---|---|---|---|
| best_code_range | 31 at tt, ss and ff | model | 3 to 28 | missed, pending |
| swing_code_low, swing_code_low_wire2x | 0 at tt, ss and ff | model and RTL | at least 1 | missed, pending |
| swing_code_high, swing_code_high_wire2x | 0 at tt, ss and ff | model and RTL | at most 6 | met |
| subamp_pole, subamp_pole_wire2x | 4.23 GHz at ss and 105 C (4.21 with wire 2) | schematic | at least 15 GHz | missed, out of reach, pending |
| stage_pole, stage_pole_wire2x | 12.9 GHz at ss and 105 C (12.5 with wire 2) | schematic | at least 9 GHz | met |
| ls_boost_drop | 0.81 dB at ss and -40 C (0.71 at 105 C) | schematic | at most 1 dB | met |
| ls_boost_drop_adapted | 0.71 dB at ss and 105 C at the adapted code 31 (0.66 with wire 2) | schematic | at most 1 dB | met |
| ls_boost_drop_adapted_cold | 1.40 dB at ss and -40 C at the adapted code 21 | schematic | at most 1 dB | missed, pending |
| headroom, headroom_cold | -220.0 mV at ss and 105 C (-158.1 at -40 C) | schematic | at least 50 mV | missed, pending |
| detector_direction, detector_direction_wire2x | 0 of 2 decisions at code 27 point away from the best eye at 31, at tt, ss and ff | schematic detector split, model best eye | 0 | met |
| detector_direction_decisions | 2 at tt, ss and ff | schematic | at least 2 | met |
| pi_crossing_jump | 1.75 codes at ss and 105 C (1.59 at -40 C) | schematic | at most 2 codes | met |
| divider_alignment, divider_releases | 0 misaligned in 8 releases at tt, ss and ff, edge lag 31.8 to 37.0 ps | schematic | 0, at least 8 | met |
| return_loss_wire2x | 13.60 dB at ss | schematic | at least 10 dB | met |
| boost_code0_wire2x | 3.81 dB at ss and -40 C (3.62 at 105 C) | schematic | at most 4 dB | met |
| boost_code31_wire2x | 12.13 dB at ss and 105 C (14.79 at -40 C) | schematic | at least 12 dB | met |
| sampler_resolve_wire2x | 52.6 ps at ss and 105 C (43.2 at -40 C) | schematic | at most 60 ps | met |
| sampler_wrong_wire2x, sampler_draws_wire2x | 0 wrong decisions over 30 draws | schematic | 0, at least 30 | met |
| pi_step_wire2x, pi_monotonic_wire2x | 2.81 degrees, 0 reversals | schematic | 2.52 to 3.08 degrees, 0 | met |
| pi_inl_wire2x | 4.79 degrees at ss and 105 C | schematic | at most 15 degrees | met |
| pi_crossing_jump_wire2x | 1.79 codes at ss and 105 C | schematic | at most 2 codes | met |
| adapt_from_code0_wire2x, adapt_from_code31_wire2x | 0 and 1 codes at ss (0 at tt and ff) | model and RTL | at most 2 codes | met against the end stop |
| adapt_words_wire2x | 9,216 words at ss | model and RTL | at most 20,000 | met |
| opening_1e12_wire2x | 0.484 UI at ff (0.484 to 0.617) | model and RTL | at least 0.25 UI | met |
| model_eye_height_wire2x, model_eye_width_wire2x | 18.1 % at ss, 10.0 % at ff | model against schematic | at most 20 % | met |
| divider_alignment_wire2x | 0 misaligned, edge lag 19.8 ps at ss (19.8 to 32.5) | schematic | 0 | met |

The adaptation rows pass only against the end stop. The load-coded CTLE gives its best eye through the 14 dB cable
at code 31, the top of its range, at tt, ss and ff, so adaptation from either end reaches code 30 or 31 and the code
error is 0 or 1. The rows will judge a real optimum only once `best_code_range` holds. `make crossed` shows what
happens when the optimum moves: at ff with slow passives the best eye lies at code 26, and adaptation lands 17
codes from it (crossed corners, below).

A PRBS7 run of 264 bits shows that the transistor lane works at that corner. It proves no low error rate, and
ngspice's devices carry no noise in transient. The statistical opening and the million-bit run through the 17 dB
cable are model figures.

### Margins at wire 1 and wire 2

Every margin at each corner, at wire 1 and with every estimated wire capacitor doubled, as printed by
`scripts/margin_table.py` from the run folder of the same CI run (schematic, except the rows marked model). The lane
at ss and -40 C runs at wire 1 only. The script reads the model rows from bench `blocks`, which does not run at ss and
-40 C, so that column shows no model figure. At ss and -40 C the logic settled at CTLE code 21 and swing code 2, where
the early data sampler margin is 12.0 ps and the model's eye errors are 46.1 and 18.3 % (no row judges the model
there). In the second table the CTLE's boost comes from bench `ctle` in the same run.

| figure | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 | ss, -40 C, wire 1 |
|---|---|---|---|---|---|---|---|
| PRBS7 errors in bits | 0 in 264 | 0 in 264 | 0 in 264 | 0 in 264 | 0 in 264 | 0 in 264 | 0 in 264 |
| CTLE eye height | 116.2 mV | 116.6 mV | 124.3 mV | 124.4 mV | 98.0 mV | 98.1 mV | 113.6 mV |
| CTLE eye width | 0.810 UI | 0.810 UI | 0.825 UI | 0.826 UI | 0.746 UI | 0.747 UI | 0.734 UI |
| data sampler margin, early | 22.6 ps | 21.9 ps | 15.1 ps | 15.3 ps | 18.1 ps | 17.0 ps | 12.0 ps |
| data sampler margin, late | 44.3 ps | 45.0 ps | 52.9 ps | 52.7 ps | 43.5 ps | 44.9 ps | 48.9 ps |
| smallest demux setup margin | 78.2 ps | 76.0 ps | 76.9 ps | 76.6 ps | 78.4 ps | 80.2 ps | 78.3 ps |
| smallest demux hold margin | 24.1 ps | 29.4 ps | 32.1 ps | 39.6 ps | 18.6 ps | 22.3 ps | 28.8 ps |
| model error, eye height | 17.8 % | 17.7 % | 18.0 % | 18.1 % | 1.8 % | 2.0 % | 46.1 % |
| model error, eye width | 8.9 % | 8.8 % | 5.5 % | 5.3 % | 10.0 % | 10.0 % | 18.3 % |
| opening at 1e-12 (model) | 0.611 UI | 0.617 UI | 0.634 UI | 0.616 UI | 0.489 UI | 0.484 UI | not run |
| adapted code error from 0 and 31 (model) | 0, 0 | 0, 0 | 0, 1 | 0, 1 | 0, 0 | 0, 0 | not run |

The data sampler margin is the distance from the sampling clock edge to the nearest limiter-output crossing, on the
early and the late side. The demux margins are the smallest setup and hold over the four handovers of each of the four
demultiplexers (`demux_*` figures of bench `lane`).

| figure | ss, -40 C, wire 1 | ss, -40 C, wire 2 | ss, 105 C, wire 1 | ss, 105 C, wire 2 |
|---|---|---|---|---|
| sampler resolve time | 33.9 ps | 43.2 ps | 41.2 ps | 52.6 ps |
| sampler wrong decisions | 0 | 0 | 0 | 0 |
| interpolator average step | 2.81 degrees | 2.81 degrees | 2.81 degrees | 2.81 degrees |
| interpolator INL | 1.43 degrees | 1.43 degrees | 4.92 degrees | 4.79 degrees |
| interpolator reversals | 0 | 0 | 0 | 0 |
| edge jump at a quadrant crossing | 1.59 codes | 1.66 codes | 1.75 codes | 1.79 codes |
| CTLE boost at code 0 | 3.72 dB | 3.81 dB | 3.54 dB | 3.62 dB |
| CTLE boost at code 31 | 14.85 dB | 14.79 dB | 12.17 dB | 12.13 dB |

With doubled wires the slow corner's resolve time grows by 9 to 11 ps and keeps 7.4 ps to its limit. The word-latch
hold is the smallest demux margin everywhere, least at ff (18.6 ps).

### Lane at every corner

Bench `lane` in the same CI run, at the codes that the logic found from code 0 at 0 ppm (schematic, except the model
sampler margins).

| corner | CTLE, swing, PI code | model sampler margin early, late | energy |
|---|---|---|---|
| tt | 31, 0, 104 | 31.5, 42.0 ps | 1.060 pJ/bit |
| ss | 31, 0, 26 | 26.5, 46.0 ps | 0.794 pJ/bit |
| ff | 31, 0, 111 | 29.4, 39.0 ps | 1.479 pJ/bit |
| ss, -40 C | 21, 2, 91 | 27.4, 45.0 ps | 0.795 pJ/bit |
| tt, wire 2 | 31, 0, 100 | 31.2, 42.2 ps | 1.067 pJ/bit |
| ss, wire 2 | 31, 0, 21 | 26.8, 45.7 ps | 0.802 pJ/bit |
| ff, wire 2 | 31, 0, 109 | 29.5, 39.0 ps | 1.487 pJ/bit |

The interpolator code of the edge slice is 32 above the data slice's. At ss and -40 C the logic settled at CTLE code
21 and swing code 2 after 9,758 words (code 17 and swing 1 before the offset draws were read on the finer grid),
because there the boost rises only 2.7 dB from code 17 to code 31 and the model's detector points away from the best
eye below it (design failures, adaptation away from the best eye at crossed corners). At every other corner the swing loop pins at code 0,
because the CTLE's low-frequency amplitude is below the limiter's smallest swing of 198 mVppd (185 mVppd at ss,
fitted), so the detector asks for less swing at every step.

The eyes at the CTLE output and at the sampler input are in `doc/plots/lane_eye_tt.png`, `lane_eye_ss.png` and
`lane_eye_ff.png`, drawn by `scripts/plot_lane_eye.py` from the waveforms of bench `lane` at each corner in the same
run (schematic). The training trace, `doc/plots/training_tt.png` (`scripts/plot_training.py`), shows the CTLE and
swing codes against words from code 0 and from code 31 on the model, from bench `blocks` at tt in that run. The bathtub, `doc/plots/bathtub_tt.png`
(`scripts/plot_bathtub.py`), gives the model's error rate against sampling phase at +300 and -300 ppm from the CDR's
phase histograms of that run.

### Headroom through the cable

Bench `lane` prints the least Vds - Vdsat (Vsd - |Vdsat| for a PMOS) of every tail current source and input device
of the CTLE, its Miller sub-amplifiers and the limiter, the offset loop's transconductor included. The list is
`DEVICES` in `benches/headroom.py`, and the bench finds each device's drain and source nets in the netlist that it
simulates. BSIM-CMG reports the saturation voltage as the operating-point value `vdssat`, which the decks save beside
the drain and source voltages. la_last's always-on switch `nswfix` and its DAC switches `ntail0p` to `ntail2n` are
left out, because they run in triode whenever they are on. The least is taken over the data after the cable's flight
in three runs:

| column | run | span |
|---|---|---|
| code 0, code 31 | the CTLE and limiter transient of the block runs (`blocks_ctle_tran`) | each code's half, from the arrival of its first bit |
| adapted | the transistor lane deck (`lane`), at the CTLE code that the logic reached | the compared bits |

The bench logs a table of every device in each run and the device that sets each least. It prints
`headroom_code0_mv`, `headroom_code31_mv`, `headroom_adapted_mv` and `headroom_mv`, the least of the three, which rows
`headroom` (ss at 105 C) and `headroom_cold` (ss at -40 C) hold to at least 50 mV. A listed device that the netlist
lacks, or a vector that the simulator did not report, stops the bench with the device and the run named.

Bench `lane` at ss and at ss and -40 C in the same CI run gave these least values in mV, each the smallest of its
group (schematic, 14 dB cable, wire 1):

| devices | code 0, 105 C | code 31, 105 C | adapted 31, 105 C | code 0, -40 C | code 31, -40 C | adapted 21, -40 C |
|---|---|---|---|---|---|---|
| CTLE tails | 27.5 | 23.8 | 23.6 | 26.0 | 23.7 | 24.1 |
| CTLE stage 1 inputs | -116.4 | -120.2 | -120.5 | -89.7 | -94.1 | -94.5 |
| CTLE stage 2 inputs | 33.8 | 14.8 | 14.9 | 61.9 | 13.6 | 43.9 |
| Miller sub-amplifier NMOS | 47.5 | -70.9 | -90.8 | 56.3 | -86.2 | -18.4 |
| Miller sub-amplifier PMOS | -8.9 | -193.8 | -220.0 | 60.8 | -158.1 | -16.2 |
| limiter tails and DAC sources | 93.5 | 96.3 | 104.6 | 117.1 | 126.3 | 128.5 |
| limiter stage 1 inputs | 12.7 | -21.3 | -21.2 | 36.0 | -31.4 | 9.1 |
| limiter stage 2 and 3 inputs | -81.1 | -85.8 | -85.7 | -52.4 | -50.0 | -49.2 |
| limiter output stage inputs | -55.8 | -57.2 | -56.0 | -14.3 | -17.8 | -13.2 |
| offset loop pair | 36.1 | 15.5 | 14.6 | 68.3 | 44.2 | 55.9 |

Both rows miss: `headroom_mv` is -220.0 mV at 105 C and -158.1 mV at -40 C, set by `xctle.xmiller1.nsubpn` at code
31. Each CTLE stage has a tail below 30 mV in every run, and the first CTLE stage's inputs run in triode on data.
The limiter's tails keep at least 93.5 mV, while its inputs from the second stage on run in triode on data. No
circuit has been changed for these rows. The same bench at tt and ff prints -165.1 and -100.5 mV.

### Detector direction through the cable

Bench `blocks` checks that the transistor detector steers the CTLE loop towards the best eye. After the fit and the
trainings it runs the transistor CTLE and limiter through the cable (`blocks_direction`) at the model's best-eye code
minus and plus 4, kept inside the range, with the best code itself left out, at the swing code that adaptation
reached. Each code holds for 24 bits to settle and then one PRBS7 period. The detector's short-run split turns each
period into decisions: the high-pass filter of each path from its own port (`detector_sim.path_responses`), the
rectifier's gain and time constant and the worst offset of the draws, as the model uses them. Eight decisions from rest,
the swap alternating as `rx_adapt` alternates it, leave the settled pair, which is judged. Rows
`detector_direction` and `detector_direction_wire2x` count the decisions that step away from the best eye, and
`detector_direction_decisions` the decisions judged. A run that ends before its window stops the bench and names
`blocks_direction`.

In the same CI run the best eye sat at code 31 everywhere, so only code 27 was judged (schematic detector split at the
model's best-eye code):

| corner | settled high-pass difference at code 27, transistors | the model's | worst offset | steps |
|---|---|---|---|---|
| tt | -7.87 mV | -6.57 mV | +2.22 mV | up, up |
| ss | -3.28 mV | -3.43 mV | +2.58 mV | up, up |
| ff | -16.49 mV | -15.49 mV | +1.86 mV | up, up |
| tt, wire 2 | -5.84 mV | -4.84 mV | +2.22 mV | up, up |
| ss, wire 2 | -2.43 mV | -2.53 mV | +2.92 mV | up, up |
| ff, wire 2 | -12.13 mV | -11.35 mV | +1.86 mV | up, up |

A decision compares the change from the az phase to the swapped phase, about twice the settled difference, with the
offset, so at ss with wire 2 the margin is 1.9 mV. The run took 19 to 26 CPU s a bench run. `make crossed` judged both
sides where the best eye moves inside the range (crossed corners, below).

### Supply current at the typical corner

Each block group of `rx_lane.sp` draws its supply through its own zero-volt monitor, and bench `lane` at tt in the
same run averaged each over the compared bits (schematic).

| block | current | plan |
|---|---|---|
| CTLE, both stages with their Miller sub-amplifiers | 8.53 mA | 9.0 mA |
| limiter, four stages and offset loop | 4.79 mA | 5.3 mA |
| detector, held in auto-zero as the lane deck drives it | 0.08 mA | 0.8 mA |
| clock buffers, interpolator slices and CML-to-CMOS | 3.95 mA | 6.4 mA |
| samplers | 0.20 mA | 0.8 mA |
| dividers, reset retimer and demultiplexers | 0.12 mA | 2.0 mA |
| bias | 0.42 mA | 0.3 mA |
| pad tap of rx_term | 0.05 mA | |
| bench reference current and the rest | 0.02 mA | |
| whole lane | 18.15 mA, 1.060 pJ/bit | 30.9 mA, 1.8 pJ/bit |

The CTLE draws 8.53 mA on data at code 31, against 8.75 mA at its operating point in bench `ctle` at tt.

### Model and logic at each corner

Bench `blocks` in the same run (model and RTL):

| corner | best-eye code, 14 and 17 dB | adapted code from 0 and 31 | adapt words | opening at +300, -300 ppm | 17 dB: codes and words from its preset | errors through 17 dB |
|---|---|---|---|---|---|---|
| tt | 31, 31 | 31, 31 | 6,506 | 0.611, 0.630 UI | 31, 0 in 4,338 | 0 in 999,744 |
| ss | 31, 31 | 31, 30 | 9,216 | 0.639, 0.634 UI | 31, 0 in 4,880 | 0 in 999,744 |
| ff | 31, 31 | 31, 31 | 6,506 | 0.491, 0.489 UI | 31, 0 in 4,338 | 0 in 999,744 |

The 17 dB cable is trained from its preset at the reset value (CTLE 31, swing 0), which no start code overwrites, and
adaptation from it reaches those codes at tt, so both presets keep their reset values. Bench `logic` (no corner, RTL
in Icarus around the model at nominal parameters) ran 24 cases with no failure, among them one that gives the two
presets unlike codes and checks that each is held as the fixed codes with adaptation off, one that checks that every
CTLE code step moves exactly one thermometer line, and one that checks that the swing modulator goes on dithering
around its held level after the freeze.

### Through the 17 dB cable on transistors

`make lane17` ran bench `lane` at tt and 25 C through the 17 dB cable, on the sources of commit edff466 on
2026-12-23, at the codes that the logic found on that run's model from the 17 dB preset.

| figure | value | source |
|---|---|---|
| codes from the 17 dB preset (CTLE, swing, phase) | 31, 0, 30 after 4,338 words | model and RTL |
| PRBS7 errors | 0 in 264 bits | schematic |
| CTLE-output eye | 96.4 mV, 0.729 UI | schematic |
| data sampler margin, early and late | 16.3 ps, 43.6 ps | schematic |
| model agreement, height and width | 13.4 %, 17.8 % | model against schematic |

The run printed the lane's rows too, but those rows are set for the 14 dB cable and are not judged here. The whole
bench took 388 CPU s and 313 s of wall time on six cores beside the CI run of the same commit, the lane deck 271 CPU
s. The run of commit 16b11a6 printed the same figures. The
model's million-bit run through the same cable is bench `blocks`' `errors_17db` row.

### Layout of the logic

Bench `flow` in the same CI run (routed layout, the flow's extracted parasitics), with the 31 thermometer lines of
`ctle_therm` among the logic's outputs. The release run's flow of commit 2279e86, before the settings for run time,
gave 119.7 and 380.0 ps of setup slack, 12.8 and 17.0 ps of hold slack and 7,890 cells of 1,002 um2 in a core of
2,640 um2.

| figure | slow corner | fast corner |
|---|---|---|
| worst setup slack | 92.5 ps | 419.2 ps |
| worst hold slack | 9.0 ps | 16.3 ps |
| router violations | 0 | |
| derate, early and late | 5 % | 5 % |
| word clock and clk_half periods held | 1,332 ps, 666 ps | 1,332 ps, 666 ps |
| cells, cell area, core | 7,690 cells, 933.2 um2 in 2,367.2 um2 | |

The slow corner closes only with SLVT cells beside RVT and without the kit's full-adder mapping, which left the
clock loop's update a ripple chain of full adders (design failures, layout of the logic). ABC's area script, chosen
for the flow's run time, maps fewer cells and leaves the slow corner with less setup slack than the release run. The routed logic in
`doc/plots/routed_logic.png` (`scripts/plot_routed_logic.py`) is drawn from the GDS of the release run of commit 2279e86.

### Sampler and interpolator

The interpolator's smallest and largest steps were 2.32 and 3.99 degrees at ss and -40 C, and 1.98 and 4.70 degrees
at ss and 105 C, and one lap of 128 codes came to 359.8 to 360.3 degrees at both wires. Each slice cancels the gate
coupling of a pair that carries no weight with a replica pair at the same bias, which holds the edge jump at a
quadrant crossing under 2 codes at every corner and crossing (see the design failures, clock path).

While the sampler clock is low, the held output drooped from 0.70 V to about 0.58 V at tt and 105 C, by charge
sharing with the demux's first-stage pass gate while only the 1-fin keepers hold q (hand run of bench `sampler`). It
is not counted in the resolve time, and the lane's demux margins above include it.

### Run time

Each bench makes its own block runs, the lane pass makes only the block runs, the fit, one training and its deck,
the layout fault stops after synthesis, the flow's settings cut its own time by about a third, the lane deck steps at
most 3.5 ps with trtol 3, its cable's lossless line is 4 ns (48 UI) shorter so that it does not simulate the whole lane
while the first bit is on its way (channel README), and the clock-path run holds each code 6 periods instead of 8.

`.ci/run` on a clean clone of commit edff466, limited to two cores (`taskset -c 0,1`, so `make check` ran 4 benches at
once), with an empty HOME, ended on 2026-12-23 after **58 minutes 43 s** of wall time and **113.8 CPU minutes**
(6,726 s user and 101 s system, `/usr/bin/time`): spec 72 of 80 items (3,073 s), faults 4 of 4 (404 s), 361 pytest
cases. It ended `SIGNOFF FAIL` only because `ls_boost_drop_adapted_cold` had no item in `signoff/pending` yet.
`make crossed` and `make lane17` ran beside it on the machine's other six cores until about two thirds of the way
through. The lane deck at tt took 273.3 CPU s, against 495 CPU s on the slowest host seen (the two-core run of commit
c345017). Scaled by that ratio, the run would take **106 minutes** of wall time and 206 CPU minutes on the slower host,
over the 100 minutes and 200 CPU minutes of the plan. The runs of commits 16b11a6, d99d614, a5db8ee and 98c8e50, before
the runs below were added, scaled to 98, 99, 102 and 104 minutes. The overrun is listed in `signoff/pending` as
`ci_time_scaled`. A second run, on a clean clone of commit 959c16b (documents and plots after edff466, the
cold drop's pending item among them) with the machine's other cores idle, ended `SIGNOFF OPEN` (spec 72 of 80, 2,829
s; faults 4 of 4, 392 s; 361 pytest cases; exit 0) after **54 minutes 23 s** and 105.3 CPU minutes (6,228 s user and
92 s system), with the same figures in every bench run. Its lane deck at tt took 271.1 CPU s, so it scales to **99
minutes** and 192 CPU minutes, inside the plan by under a minute. The two runs of the same sources differ by 7 % in
scaled time, so the item stays listed. Each bench's share in the first run, from the `bench_cpu_s` that each command bench prints (every CPU second of the
bench, its ngspice runs and the logic simulator included):

| bench | runs | CPU s | CPU s a run |
|---|---|---|---|
| lane | 7 | 3,023 | 390 to 475, of which the deck 268 to 305 |
| blocks | 6 | 1,095 | 159 (ss, wire 2) to 211 (ff) |
| flow | 1 | 535 | the stages that print their time |
| interpolator | 4 | 513 | |
| sampler | 4 | 203 | |
| faults: `blocks` for `detector_band_cap` | 3 | 490 | |
| faults: `sampler` for `sampler_tail_cut` | 2 | 100 | |
| faults: the flow's synthesis check for `word_clock_divide_by_4` | 1 | 19 | |
| the rest: benches ctle (7 runs), dividers (6), rx_input (6), channel (1) and logic (2, the fault's run with it), which print no CPU figure, with pytest, synthesis, the venv and signoff | | 850 | |

The runs that this commit's benches added, priced from the same run:

| run | where | CPU s a run | CPU s in the CI run |
|---|---|---|---|
| `blocks_direction`, the transistor detector's direction | every bench `blocks` run, the fault's three included | 19 to 26 | about 210 |
| the large-signal boost at the adapted code, two launches | bench `lane` at ss only, where its rows judge it | 19 to 22 | 62 |
| headroom saves of `vdssat` and the nodes | the CTLE transient of every block run and the lane deck | within the runs' noise | |
| the offset draws on the finer ramp | every block run | under 1 s less | |

No saving has yet been found that keeps the figures. A solver tolerance of 2e-3 on the lane deck saved 2.4 % of its
CPU time (hand runs of the deck at tt), a floorplan at 25 % utilisation made the detailed router slower (a hand run of
bench `flow` on one thread), and a 4 ns shorter cable line in the CTLE transient saved 14 % of that run but moves its
fit.

The load-coded CTLE costs CPU time in its own runs. Bench `ctle`'s deck at tt took 56.4 CPU s against 40.8 s for the
binary array's (hand runs of both decks, one at a time), 1.38 times as much, and the CTLE's AC and transient runs in
bench `blocks` took 33.3 CPU s at tt against 28.9 s (bench `blocks` at tt on commits d5a8280 and
86e88ad). Bench `ctle` runs ss at 105 C twice, once for the rows at the corner's own temperature and once for those
that name 105 C.

Earlier runs on a slower host: `.ci/run` on a clean clone of commit c345017 on two cores took 1 hour 44 minutes 17 s
and 203.4 CPU minutes, and one of commit 11acfae on 8 cores 29 minutes 42 s and 207.9 CPU minutes. The lane deck's
step and the runs behind it (a 1.5 ps reference, 3, 3.5 and 4 ps) are in the design failures, under the lane deck at
a larger time step. Saving only the vectors that the bench reads cut the deck's memory from 540 to 82 MB.

### Crossed corners

`make -j3 crossed` ran each block's shortest bench once, outside CI, on the sources of commit edff466 on 2026-12-23,
on six cores beside the CI run of the same commit, where the specification's ranges cross: ss at -40 C, ff at 105 C
and 0.665 V, ss with rscale and cscale of 0.8, and ff with 1.2. Each crossing ran at wire 1 and, for the benches that
have wire-2 rows, at wire 2. Bench `blocks` stands for the CTLE, limiter, detector, clock path and logic. signoff
refuses an rscale or cscale setting on a deck whose own text never names it, although the cells it includes do, so the
two passive crossings ran only benches `sampler`, `interpolator` and `blocks`. Every bench ran to the end at every
crossing.

| crossing | rows missed (the known open rows aside) | other figures, worst of wire 1 and 2 |
|---|---|---|
| ss, -40 C | adaptation from codes 0 and 31 ended 9 and 11 codes from the best-eye code 30 | opening 0.611 UI, resolve 43.2 ps, crossing jump 1.66 codes, detector direction 0 of 4 away |
| ff, 105 C, 0.665 V | none | boost at code 31 6.8 dB (the row is set at ss), opening 0.373 UI, resolve 35.8 ps, crossing jump 1.13 codes |
| ss, passives 0.8 | opening_1e12 0.228 UI (model), and 0.234 UI with wire 2 | INL 5.25 degrees, resolve 52.3 ps, crossing jump 1.82 codes |
| ff, passives 1.2 | adaptation from codes 0 and 31 ended 17 and 18 codes from the best-eye code 26; with wire 2 one transistor detector decision of 4 at code 29 points away | opening 0.607 UI, resolve 32.8 ps, INL 5.66 degrees, crossing jump 1.44 codes |

The known open rows (`best_code_range`, the pole rows, `swing_code_low` and the stretch boost steps) recur where their
benches ran. With the load-coded CTLE the best eye moves inside the range at two crossings, and there adaptation on
the model lands far below it. At ss and -40 C the boost rises by only 2.7 dB from code 17 to code 31. The transistor
detector's direction check shows where the miss comes from:

| crossing | code | settled high-pass difference, transistors | the model's | steps on transistors |
|---|---|---|---|---|
| ss, -40 C (best eye 30) | 26 | -3.30 mV | +7.40 mV | up, up |
| ss, -40 C | 31 | +8.43 mV | +11.07 mV | down, down |
| ff, passives 1.2 (best eye 26) | 22 | -2.59 mV | +35.24 mV | up, up |
| ff, passives 1.2 | 30 | +11.87 mV | +37.14 mV | down, down |
| ff, passives 1.2, wire 2 (best eye 25) | 29 | +0.49 mV | +22.39 mV | down, up |

Below the best eye the transistor detector asks for more boost while the model's asks for less. The limiter's
high-pass power agrees with the model's within 1 %, but the model's CTLE gives 1.67 times the transistor CTLE's at
code 26 at ss and -40 C and 2.1 times at code 22 at ff with slow passives (the direction runs' waveforms read again
through the bench's functions), so the model's CTLE, whose large-signal factor is one number a code drawn straight
between codes 0 and 31, holds adaptation low. Above it both
agree. At ff with slow passives and wire 2 the transistor difference at code 29 is under the worst offset of 2.23 mV,
so one decision of the pair points away. Both crossings are listed in `signoff/pending` as `crossed_adaptation`, and
the opening at ss with fast passives as `crossed_opening_1e12`.

The first run of the crossings, at commit 3933116, found the interpolator's crossing jump at 2.43 to 2.91 codes at
three crossings, which the replica pairs of `pi_slice` mended.

### Typical figures from hand runs

The limiter's swing DAC gives 198 to 295 mVppd at tt (fitted in bench `blocks` of that run). The detector draws
0.2 mA with its comparators clocked (block-level hand simulation at tt, schematic).

## Using it

You need ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Yosys with the read_slang frontend, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Only a last
line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make lane` | makes the project venv, runs bench `lane` at the typical corner through `signoff sim`, and draws the eye into `doc/plots/`; about 7 CPU minutes a run (410 CPU s at tt in the two-core CI run of commit edff466) |
| `make blocks-plots` | runs bench `blocks` at the typical corner and draws the training trace and the bathtub into `doc/plots/`; about 4 CPU minutes |
| `make lane-deck CORNER=tt CODES="31 0 109"` | the transistor lane deck alone at the given CTLE, swing and interpolator codes, into `build/lane_deck/`; about 5 CPU minutes (the deck took 273 CPU s at tt in the two-core CI run of commit edff466) |
| `make check` | synthesises the RTL, runs the pytest cases, then `signoff run signoff/beicap_rx.toml` whole with twice as many runs as cores, and prints `signoff/pending` |
| `make release` | the same runs as `make check` with the release bars (`signoff run --release`), at which nothing may stand open |
| `make lane17` | bench `lane` at tt and 25 C through the 17 dB cable, at the codes that the logic found there from the 17 dB preset, into `build/lane17/`; about 17 CPU minutes when its cable's line was 4 ns longer |
| `make flow` | bench `flow` (the logic through OpenROAD-flow-scripts) and the drawing of the routed logic into `doc/plots/routed_logic.png`; about 25 CPU minutes on two threads, 17 minutes of wall time |
| `make test` | the RTL synthesis and the pytest cases alone |
| `make rtl` | the RTL synthesis alone |
| `make bench BENCH=ctle CORNER=ss` | one bench at one corner |
| `make detector-decision` | one full two-phase detector decision at tt, ss and ff, into `doc/detector_decision.txt` |
| `make -j4 crossed` | the short benches at the four crossed corners, outside CI, logs in `build/crossed/` |

Both `make lane` and `make check` install what they need into `.venv` (numpy, scipy, numba, matplotlib, pytest,
cocotb) on a fresh machine. CI runs `.ci/run`, which calls `make check`.

## Benches

| bench | kind | prints |
|---|---|---|
| channel | deck with a post script | loss of both cables at 6 GHz, pulse error against the inverse FFT of S21, delay |
| rx_input | deck | worst differential return loss from 10 MHz to 6 GHz |
| ctle | deck | boost at every code, smallest and largest step, DC gain, Ceff at code 31, output poles of the Miller sub-amplifiers and of each stage at code 31, large-signal boost through the cable and its drop below the linear one |
| dividers | deck | misaligned divider releases over one 6 GHz cycle of reset release |
| sampler | command | worst resolve time and wrong decisions at ±20 mV over 30 fixed mismatch draws of the StrongARM and its output latch, each with its own cml2cmos clock driver and demux load |
| interpolator | command | average step, reversals and INL over all 128 codes through clk_buffer, pi_slice and cml2cmos, and the largest edge jump at the four quadrant crossings with the clock running |
| blocks | command, every leaf in cell | block runs, the model's fit, training on the logic, adaptation, opening and 17 dB figures |
| lane | command, every leaf in cell | the block runs and fit of `blocks` and one training, then PRBS7 through the transistor lane deck `benches/lane.sp` at the trained codes, model agreement, margins, energy, headroom of the CTLE's and limiter's tail and input devices, and the CTLE's large-signal boost and its drop at the trained CTLE code |
| logic | command, no corners | 22 cocotb cases of the logic in Icarus around the model |
| flow | command, no corners | worst setup and hold slack of the routed logic at the kit's slow and fast corners with a 5% derate, router violations, derate and both clock periods |

Four faults are planted by patches under `tests/faults/`, each applied by `signoff` to a copy: the early and late
votes of the phase detector swapped (caught by bench `logic`), the band-limit capacitors of the detector's high-pass
filter entered a decade too large (caught by `adapt_from_code0` through bench `blocks`), the StrongARM's tail cut
from 16 fins to 2 (caught by `sampler_resolve` through bench `sampler`), and the word clock generated from
`clk_half` divided by 4 in the flow's SDC, where `rx_word` divides by 2 (caught by `flow_word_clock` through bench
`flow`, which stops after synthesis and reports 2,664 ps).

## Deviations from the plan

The sampler's output latch is not a NAND SR latch. A NAND latch's second output followed its first by 16 to 22 ps,
and the full decision took 57 ps at ss before mismatch, against the 60 ps limit. The latch that drives q and qb
together decides in 31 ps at ss (hand simulation at 20 mV without mismatch, schematic).

`rst_sync` is a leaf that the plan did not have. The data and edge dividers run on clocks 41.7 ps apart, so a reset
that is not related to either clock started the edge divider a 6 GHz cycle early in 2 of 8 releases (bench
`dividers` without `rst_sync`). Both dividers are now released from one reset retimed on the data clock's falling
edge.

The sub-amplifier of `miller_cap` has its output pole near 4.2 GHz at ss and 105 C, against the 15 GHz that the plan
first set. The boost at 6 GHz that its gain-bandwidth product buys meets the boost rows, and the same boost with a 15
GHz pole would take about 1.8 times that product, some 26 mA of sub-amplifier current against the energy row (design
review, finding 39). The pole rows stay printed with their out-of-reach records.

The limiter's swing range is not centred on the CTLE's low band. With the load-coded CTLE one swing code moved the
high-pass balance by about six CTLE codes at ss, and a centred range broke adaptation there (design failures, swing
range re-centred). Centring it again with the swing held until the CTLE loop had turned (commit 9e3e806, reverted in
3d4675f) trained the CTLE to code 30, where the shunt runs in weak inversion and `model_eye_height` failed at 45 % at
tt (design failures, swing range centred again). The swing stays pinned at code 0, and its larger reference drives
the CTLE to code 31, where the shunt is off and the best eye lies with this cell.

The detector draws 0.2 mA against the plan's 0.8 mA. Its residual offset is measured over 30 fixed mismatch
draws with short runs in which the rectifiers start at their settled operating point and a current ramp at their
outputs walks the difference through the comparator's trip point after `az` release. Thirty whole decisions would cost
about 230 CPU minutes a corner (design review, the finding on thirty whole detector decisions).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | leaf cells and composite levels |
| channel/ | bench cable models, kept apart from the IP |
| rtl/ | the lane logic in SystemVerilog |
| flow/ | the logic's layout flow script, its OpenROAD-flow-scripts configuration, SDC and hooks |
| linkmodel/ | the link model |
| benches/ | ngspice decks with the lane deck `lane.sp`, the ngspice plumbing and shared sources in `spice.py`, the lane, blocks, logic and detector bench scripts, and the cocotb harness in `cosim/` |
| measure/ | eye, bit comparison, energy, margin and loss measurements, and the readers of the flow's reports |
| pi/ | interpolator code encoding |
| standins/ | behavioural stand-ins that closed the lane before the transistor blocks existed, never listed as cells and used by no bench |
| scripts/ | plot generators, the margin tables of the README, the datasheet's tables and the CTLE code table with its testbench |
| tests/ | pytest cases, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, logic, design review table, design failures, detector decisions, plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
