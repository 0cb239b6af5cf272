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

RESULTS_TABLE

## Using it

You need ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command. `signoff` is the
project's sign-off tool and is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make lane` | makes the project venv, runs bench `lane` at the typical corner through `signoff sim`, prints its figures and draws `doc/plots/lane_eye_tt.png` |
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
together decides in 31 ps at ss.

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
