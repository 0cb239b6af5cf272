# Channel models

The bench channel is a thin coaxial cable assembly with a connector at each end. `channel/coax.sp` contains three
lengths of the same cable, and all have the same ports:

| subcircuit | ports | length | loss at 6 GHz |
|---|---|---|---|
| coax14 | inp inn outp outn | 1 m | 14.24 dB |
| coax17 | inp inn outp outn | 1.213 m | 17.24 dB |
| coax_short | inp inn outp outn | 0.35 m | 5.00 dB |

Each leg of the differential pair is a single-ended 50 ohm line against node 0, and the two legs are not coupled.
The differential loss between 100 ohm terminations is therefore the loss of one leg between 50 ohm terminations.
The models use no rscale or cscale, so they do not move with the silicon corner.

## Design

A leg (`coax_side`, parameter `len` in metres) is a connector, a ladder of 80 loss sections, a lossless T line and a
second connector. The length of coax_short is set by the parameter `length` inside the subcircuit, which both legs
take. The cable is described per metre:

| quantity | value |
|---|---|
| characteristic impedance | 50 ohm |
| delay | 4.6 ns/m, of which 0.5 ns/m is in the ladder and 4.1 ns/m in the T line |
| DC resistance | 5.5 ohm/m |
| series impedance | 5.5 * sqrt(1 + j*f/3.44 MHz) ohm/m |
| dielectric loss tangent | 0.002 |

Each section is 6.25 ps of 50 ohm line (0.3125 nH and 125 fF, cutoff 51 GHz) and carries 1/80 of the loss of the
whole length. Its series branch holds the DC resistance and five parallel R-L pairs with corners from 17 MHz to
100 GHz. The pairs were fitted to the series impedance above up to 60 GHz, so the resistance rises as sqrt(f) from
a few MHz on. Its shunt branch holds three series R-C branches with corners at 500 MHz, 5 GHz and 50 GHz, fitted to a
constant loss tangent from 300 MHz to 40 GHz, so the dielectric loss rises with f. The branch capacitance is part of
the section's 125 fF.

The whole loss sits in the ladder, so the ladder must be long enough that its series resistance stays small against
its own reactance. With 0.5 ns/m the resistance at 6 GHz is about 14% of the reactance. A shorter ladder acts as a
lumped resistor and reflects, and a longer one costs simulation time. The loss figures were set by the knee
frequency of the skin impedance (3.44 MHz) with the ladder in place, and coax17 and coax_short by their lengths. The
ladder sits at the launch end, so the receiver looks into the T line and the connector.

Each connector is 0.1 nH, 0.15 pF and 0.1 nH, which is 70 fF more capacitance than a 50 ohm line of that length
needs (about 23 dB return loss at 6 GHz).

## Bench

`benches/channel.sp` drives each cable from a 1 V differential source behind 50 ohm a leg into 50 ohm loads, and
prints the figures below. It writes `coax14_s21.txt`, `coax17_s21.txt` and `coax_short_s21.txt` (S21 from 0 Hz to
40 GHz in 10 MHz steps, real and imaginary parts) and `coax14_pulse.txt` (source and far-end voltage of a one-UI
pulse of 83.333 ps with 20 ps edges, 1 ps maximum step) in its run folder. coax_short is driven by its own source
with the same pulse in the same 7.5 ns transient, and its waveforms go to `coax_short_pulse.txt`. That transient
covers the comparison window of any cable up to 1 m. A separate, shorter transient would cost more, because every
analysis solves all three cables.

The delay of coax14 is the 50% point of the running area of the far-end pulse, against the DC gain times the source's
area, less the same point for the source. The running area of a one-UI pulse is a step with a one-UI ramp, so this is
the step delay. It agrees within 3 ps with the 50% point of the step built by summing shifted pulses.

`benches/channel_pulse.py` then builds the expected pulse of coax14 and of coax_short as the inverse FFT of S21
times the spectrum of the same source waveform, sampled at 0.25 ps over the 100 ns period of the S21 grid. It compares
each transient with it at absolute time, from 10 UI before the expected peak to 30 UI after it, and prints the RMS
difference in percent of the peak. Its functions `read_s21`, `read_pulse`, `ifft_pulse`, `rms_error_pct` and
`pulse_error` (one cable's figure from a run folder) can be imported. It exits with 1 when a file is missing or
garbled, or when a transient does not cover its window.

Results at tt from benches/channel.sp and its post script in the two-core CI run of commit 2fdf562 (bench model; ss and ff give the same figures):

| figure | value | limit |
|---|---|---|
| loss_6g_db | 14.238 dB | 14.0 to 14.5 |
| loss17_6g_db | 17.242 dB | 17.0 to 17.5 |
| loss_short_6g_db | 5.004 dB | |
| delay_ns | 4.722 ns | |
| pulse_error_pct | 0.019 % | at most 5 |
| pulse_short_error_pct | 0.043 % | |

The deck's AC of 4001 points and 7.5 ns of transient carry the three cables together, and coax_short has its own
pulse source in the same transient. In hand runs on one machine the deck took 15.4 CPU seconds with the three cables
against 9.5 s with two.
In a lane deck, one coax14 adds about 1.3 ms for every 1 ps time step.

Every assembly takes a parameter `trim` (0 by default, as every bench but the lane uses them), which takes that
much pure delay out of the T line. The transistor lane deck runs coax14 and coax17 with `trim` at 48 UI (4 ns), three word
periods, and coax_short with one word (16 UI), the whole words that its 1.44 ns T line holds, so that the bits meet the clocks and words at the same phase while the deck does not run the whole lane for
4 ns before the first bit arrives. The trim moves the echo between the receiver and the end of the ladder from 98 UI
after the cursor to 2.4 UI, and changes nothing else. A hand run of a one-UI pulse through coax14 from 50 ohm and
150 fF into 50 ohm and 250 fF, with and without the trim, put that echo at 1.3 % of the pulse's peak; the two pulses
differ by 0.14 % of the peak in RMS from 10 UI before the peak on. A copy of bench lane's deck at tt from a CI run
(commit 6283688), run with the trimmed cable, moved every demux and sampler margin by at most 1.34 ps and the CTLE
eye by 0.77 mV, in 13 % fewer time points (schematic, hand run). At the other corners the echo weighs more: in the
two-core CI run of commit c345017 the lane's CTLE eye lay 3.5 mV below (ss, -40 C) to 6.4 mV above (ff, wire 2) the
two-core CI run of commit 44b5d7c through the whole cable, with every CTLE code the same (README, margins).

`scripts/plot_channel_loss.py RUN_FOLDER` draws `doc/plots/channel_loss.png` from the three S21 files of a run.

## Limitations

The insertion loss has a ripple of about 0.1 dB above 8 GHz, with a 122 MHz period in coax14. It comes from the far
connector and the end of the ladder facing each other across the lossless T line, which a real cable would damp. Its
period is the inverse of twice the T line's delay, so it is wider in coax_short. The return loss of coax14, from an AC
run that the bench does not make, is 10.9 dB at its worst (near 280 MHz, where the DC and skin resistance of the
concentrated ladder show). At the receiver end it is 15.4 dB up to 6 GHz and 11.0 dB near 12 GHz, where the connector
shows.
