# beicap-rx

beicap-rx is a 12 Gb/s NRZ receive lane for a display timing controller that takes video over a thin coaxial
cable. It runs from the pad to 16-bit words at 750 MHz on the ASAP7 predictive FinFET kit, at 0.7 V (5% either way)
from -40 to 105 °C. The analog path is hand-written SPICE clocked at half rate. Its equaliser takes the degeneration
capacitance of each CTLE stage from a Miller active capacitor, a fixed capacitor around an inverting sub-amplifier
whose gain is set by a 5-bit load code, so that Ceff = Cs(1 - G).

This is a pre-layout design. Every figure below says whether it comes from the schematic, the link model or an
extracted layout, and names the run that made it.

## Block diagram

```
 bench TX 800 mVppd, 50 ohm, 20 ps edges, 150 fF pad, 100 nF coupling, starts at 0 V differential
    |  coax14: 1 m thin coax with connectors, 14.24 dB at 6 GHz (channel/coax.sp)
    v
 rx_term -> ctle_stage+miller_cap -> ctle_stage+miller_cap -> la_stage x3 -> la_last --+--> strongarm D0   -> demux4 -+
 50 ohm, 150 fF   code[4:0]             code[4:0]            ^ la_offset  swing[2:0]   +--> strongarm D180 -> demux4  |-> 16 bits
                                                                                       +--> strongarm E90  -> demux4  |   at 1.5 GHz
                                                                                       +--> strongarm E270 -> demux4 -+
 bench I/Q 6 GHz -> clk_buffer x2 -> pi_slice data (code), pi_slice edge (code + 32) -> cml2cmos x2 -> samplers
 rst -> rst_sync (data clock) -> clk_div data, clk_div edge -> demux4 clocks
 bench 20 uA -> bias (replica holds I*R) -> one current a block
```

## Blocks

Each leaf is one file under `circuits/`. The composite levels `ctle.sp`, `la.sp`, `pi.sp` and `rx_lane.sp` only
instantiate leaves and add the 1 fF wire capacitors between them, and 5 fF on each sampler clock route. Every
resistor and capacitor is scaled by `rscale` or `cscale`, every wire capacitor by `wire`, and every device carries
its junction areas.

| cell | function | ports (before vdd vss) |
|---|---|---|
| rx_term | pad and ESD load, 50 ohm a side to a tap at vdd - 0.1 V | padp padn |
| ctle_stage | source-degenerated CML stage, Rs between the sources | inp inn outp outn srcp srcn ibias |
| miller_cap | 24 fF from each source to the opposite output of an AC-coupled sub-amplifier with a 5-bit load array | srcp srcn code4..code0 ibias |
| la_stage | resistively loaded CML stage | inp inn outp outn ibias |
| la_last | last limiter stage with a 3-bit swing DAC and a matching bleed DAC | inp inn outp outn swing2..swing0 ibias |
| la_offset | 1 us low-pass of the limiter output into a transconductor at the first stage's outputs | sensep sensen injp injn ibias |
| clk_buffer | CML receiver for one bench clock | inp inn outp outn ibias |
| pi_slice | quadrature interpolator, 32 thermometer units and a sign bit a pair | ip in qp qn therm31..therm0 sign_i sign_q outp outn ibias |
| cml2cmos | CML-to-CMOS converter and clock driver | inp inn clk clkb |
| strongarm | StrongARM latch with an output latch driving q and qb together | inp inn clk q qb |
| clk_div | divide-by-two chain 6 to 3 to 1.5 GHz, held by rst | clk clkb rst c3 c3b c1p5 |
| rst_sync | two flops that release reset on the data clock's falling edge | rst clk rsts |
| demux4 | 1:4 of one sampler stream, handed to the data divider's 1.5 GHz clock | d c3 c3b c1p5 c1p5_data q3..q0 |
| bias | 20 uA reference, replica loop that holds I*R, 13 outputs | iref ibias_* |

Codes are static CMOS levels. `code4` and `swing2` are the most significant bits. The interpolator code maps to
`therm`, `sign_i` and `sign_q` as in `pi/encode.py`: units fill in even quadrants and empty in odd ones, so each step
moves one unit, or flips the sign of a pair that carries no weight. In each demux `q0` is the oldest bit, the outputs
change on the falling edge of `c1p5_data`, and the logic takes them on its rising edge. Within one word the bits arrive
in the order D0.q0, E90.q0, D180.q0, E270.q0, D0.q1 and so on.

## Results

`make lane` at commit 38b8caa printed the same typical-lane figures as below. Every figure in this section comes
from one run: `.ci/run` (that is, `make check`, whose `signoff run
signoff/beicap_rx.toml` ran every bench at every corner) on a clean clone of commit c847680, on 2026-12-20. All
silicon figures are schematic simulations in ngspice with junction areas and estimated wire loads. Nothing is
extracted, and the link model is not built yet. The cable is a bench model. The last line of that run was
`SIGNOFF OPEN`: 21 of the 45 rows held, and every row that did not is listed in `signoff/pending`.

### Rows of the specification

| row | worst figure, and where | limit | status |
|---|---|---|---|
| channel_loss | 14.24 dB at tt (bench model) | 14.0 to 14.5 dB | met |
| channel_pulse | 0.019 % at tt (bench model) | at most 5 % | met |
| channel17_loss | 17.24 dB at tt (bench model) | 17.0 to 17.5 dB | stretch, met |
| return_loss | 13.66 dB at ss (13.66 to 16.78) | at least 10 dB | met |
| boost_code0 | 3.91 dB at ss and -40 C (3.62 at 105 C) | at most 4 dB | met |
| boost_code31 | 9.31 dB at ss and 105 C (11.54 at -40 C) | at least 12 dB | missed, pending |
| boost_step_min, boost_step_max | 0.008 dB and 2.30 dB at ff | 0.2 to 0.6 dB | stretch, missed |
| prbs_typical, prbs_bits_typical | 0 errors in 264 bits at tt | 0 errors, at least 254 bits | met |
| prbs, prbs_bits | 0 errors in 264 bits at tt, ss and ff | 0 errors, at least 254 bits | met |
| ctle_eye_height | 97.4 mV at ff (97.4 to 144.4) | at least 50 mV | met |
| ctle_eye_width | 0.774 UI at ff (0.774 to 0.865) | at least 0.5 UI | met |
| energy | 0.781 pJ/bit at tt | at most 1.8 pJ/bit | met |
| prbs_ss_cold, prbs_bits_ss_cold | 0 errors in 264 bits at ss and -40 C | 0 errors, at least 254 bits | met |
| ctle_eye_height_ss_cold, ctle_eye_width_ss_cold | 181.5 mV and 0.890 UI at ss and -40 C | 50 mV, 0.5 UI | met |
| prbs_wire2x, prbs_bits_wire2x | 0 errors in 264 bits at tt, ss and ff with wire = 2 | 0 errors, at least 254 bits | met |
| ctle_eye_height_wire2x, ctle_eye_width_wire2x | 97.6 mV and 0.777 UI at ff with wire = 2 | 50 mV, 0.5 UI | met |
| sampler_resolve, sampler_wrong, sampler_draws | bench `sampler` not built | | pending |
| pi_step, pi_monotonic, pi_inl | bench `interpolator` not built | | pending |
| adapt_from_code0, adapt_from_code31, adapt_words, opening_1e12 | bench `blocks` and the link model not built | | pending |
| errors_17db | bench `blocks` not built | | stretch, not measured |
| model_eye_height, model_eye_width | the link model is not built, so the lane prints no model eye | | pending |
| logic_* and flow_* | the logic, its bench and its flow script are not built | | pending |
| divider_alignment, divider_releases (project rows) | 0 misaligned in 8 releases at tt, ss and ff | 0, at least 8 | met |

A PRBS7 run of 264 bits shows that the lane works at that corner. It proves no low error rate, and ngspice's devices
carry no noise in transient.

### Typical lane

The typical lane (bench `lane` at tt, wire = 1) printed these figures. The eye at the CTLE output and at the sampler
input is in `doc/plots/lane_eye_tt.png`, drawn by `scripts/plot_lane_eye.py` from the same run's waveforms.

| figure | value | unit |
|---|---|---|
| prbs_errors | 0 | |
| prbs_bits | 264 | |
| ctle_eye_mv | 126.4 | mV |
| ctle_eye_ui | 0.842 | UI |
| sampler_early_ps, sampler_late_ps (data sampler margin each side) | 27.7, 41.9 | ps |
| energy_pj_per_bit (supply and reference, clock buffers included) | 0.781 | pJ/bit |
| ctle_code, swing_code | 31, 4 | |
| pi_code, pi_code_edge | 47, 79 | |
| flight_ns (TX to the pulse peak at the CTLE output) | 4.774 | ns |
| clock_delay_ps (bench I pin to the data clock at code 47) | 127.6 | ps |
| limiter_delay_ps (CTLE output to sampler input) | 19.9 | ps |
| lane_deck_cpu_s (the transistor deck alone) | 552.9 | CPU s |
| bench_cpu_s (pick and deck) | 697.1 | CPU s |

The worst setup and hold of each demux handover at tt, in ps (D0, D180, E90, E270):

| handover | setup | hold |
|---|---|---|
| sampler to first stage (c3) | 86.3, 80.9, 80.3, 75.5 | 78.1, 84.2, 78.4, 84.1 |
| first to second stage (pd) | 258.7, 181.9, 249.0, 172.2 | 61.5, 138.3, 70.6, 147.5 |
| second stage to c1p5_data falling | 239.2, 162.2, 197.8, 120.6 | 350.5, 350.6, 381.9, 381.9 |
| word latches at c1p5_data rising | 565.8, 488.5, 524.4, 447.0 | 24.1, 24.2, 54.8, 54.9 |

Over all seven lane runs the smallest handover margin is the word-latch hold of the data demuxes, 18.5 ps at ff.
The deck takes 9.2 CPU minutes at tt, and each of the seven lane runs took between 8.6 and 9.7 CPU minutes for the
deck and 10.9 to 12.5 for the whole bench.

### Blocks at the typical corner

Currents drawn from vdd at tt, from block-level hand simulations made during design and not repeated by a committed
bench (schematic): CTLE 4.02 mA, limiter 4.85 mA, clock buffers, PI slices
and CML-to-CMOS 3.91 mA, samplers 0.14 mA, dividers, reset retimer and demultiplexers 0.11 mA, bias 0.29 mA.
The limiter's swing DAC gives 198 to 295 mVppd in 13.9 mV steps at tt, and the interpolator's 128 codes give an
average step of 2.80 degrees with no reversal and an INL of 3.3 degrees at tt (hand sweep with `pi/sweep.py`, not
the sign-off bench).

## Using it

You need ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command. `signoff` is the
project's sign-off tool and is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make lane` | makes the project venv, runs bench `lane` at the typical corner through `signoff sim` (which also runs it at -40 C for the cold rows), prints its figures and draws `doc/plots/lane_eye_tt.png`; about 12 CPU minutes a run |
| `make check` | makes the venv, runs the pytest cases, then `signoff run signoff/beicap_rx.toml` whole, and prints `signoff/pending` |
| `make test` | the pytest cases alone |
| `make bench BENCH=ctle CORNER=ss` | one bench at one corner |

Both `make lane` and `make check` install what they need into `.venv` (numpy, scipy, numba, matplotlib, pytest) on a
fresh machine. CI runs `.ci/run`, which calls `make check`.

## Benches

| bench | kind | prints |
|---|---|---|
| channel | deck with a post script | loss of both cables at 6 GHz, pulse error against the inverse FFT of S21, delay |
| rx_input | deck | worst differential return loss from 10 MHz to 6 GHz |
| ctle | deck | boost at every code, smallest and largest step, DC gain |
| dividers | deck | misaligned divider releases over one 6 GHz cycle of reset release |
| lane | command, every leaf in cell | the pick, then PRBS7 through the transistor lane (see below) |

The lane bench (`benches/lane.py`) picks the CTLE code from the simulated AC responses of the cable and CTLE at every
code. It takes the pulse response at the CTLE output by inverse FFT and keeps the code with the largest inner eye
(main cursor less 3 pre-cursors and 40 post-cursors). It then simulates the limiter's delay from the CTLE output to
the sampler input, and the clock path from the bench I pin to the data sampler clock, and sets the interpolator code
so that the data clock rises at the peak of the pulse at the sampler input. The edge slice runs 32 codes later. The
deck length follows from the flight time that the pick finds. The transmitter starts at 0 V differential and sends
PRBS7 from 100 ps on. The dividers are released at 1 ns through `rst_sync`. Bits are taken from the D0 and D180
demux outputs on the rising edge of the data divider's 1.5 GHz clock, interleaved, and compared with what was sent
after an alignment search.

Until the logic runs on the link model, the codes and the phase come from that pick and not from the logic's
training. The pending row `logic_codes` says so.

## Deviations from the plan

The sampler's output latch is not a NAND SR latch. A NAND latch's second output followed its first by 16 to 22 ps,
and the full decision took 57 ps at ss before mismatch, against the 60 ps limit. The latch that drives q and qb
together decides in 31 ps at ss (hand simulation at 20 mV without mismatch, schematic). Bench `sampler` with its 30
mismatch draws is not built yet.

`rst_sync` is a leaf that the plan did not have. The data and edge dividers run on clocks 41.7 ps apart, so a reset
that is not related to either clock started the edge divider a 6 GHz cycle early in 2 of 8 releases (bench
`dividers` without `rst_sync`). Both dividers are now released from one reset retimed on the data clock's falling
edge.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | leaf cells and composite levels |
| channel/ | bench cable models, kept apart from the IP |
| benches/ | ngspice decks and the lane bench script |
| measure/ | eye, bit comparison, energy, margin and loss measurements |
| pi/ | interpolator code encoding |
| standins/ | behavioural stand-ins that closed the lane before the transistor blocks existed, never listed as cells |
| scripts/ | plot generators |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| doc/ | design review table, design failures, plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
