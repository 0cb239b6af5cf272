Design review
=============

The plan was reviewed before design work began, and a second set of cases was later worked through the plan and the
specification. Nothing was simulated for either review. Rows 18, 19 and 23 also give what later simulations showed. Rows
24 to 38 come from a third review, after the whole specification was built, partly from measuring the built lane and
reading its netlists and logs. Rows 39 to 47 come from a fourth review, after the fourth recorded attempt at the CTLE's
boost, worked by hand and with a one-stage numerical model. Rows 48 to 63 come from a fifth review, after the fifth
attempt at the CTLE, also worked by hand, and row 63 was measured on the model after it. Rows 64 to 67 come from a sixth
review of the code element as switched segments, worked on the netlists and AC responses of the CI run of commit
4d64389. The table keeps each case that
held for the plan, its severity, what was done about it, and the test or run that covers it. A row whose test is not
built yet says so, and the matching item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Four sampler streams on one retiming phase have no common capture window at both ss and ff.
     - Serious
     - Each ``demux4`` first stage runs on the divider of its own sampler clock (data and edge dividers), and the four
       streams meet only at the data divider's 1.5 GHz clock.
     - Bench ``lane`` prints the setup and hold margin of every demux handover of the data streams.
   * - 2
     - Swapping the I and Q pairs while 31 units move puts the interpolator near 178 degrees for a moment.
     - Serious
     - ``pi_slice`` takes ``therm[31:0]``, ``sign_i`` and ``sign_q``. One code step moves one unit, and a sign flips only
       a pair with no weight (``pi/encode.py``, and ``rx_pi_encode``, which a test compares with it at all 128
       codes).
     - Bench ``interpolator`` steps the code through the four quadrant crossings with the clock running (rows
       ``pi_crossing_jump`` and ``pi_monotonic``).
   * - 3
     - Swing DAC steps, rectifier and comparator offsets leave adaptation several codes off the best eye.
     - Serious
     - Swing range 200 to 300 mVppd with a dithered LSB, signals swapped between matched rectifiers with the settled
       difference held by an auto-zeroed comparator, the start phase alternated on every decision, band-limited
       high-pass paths.
     - Bench ``blocks`` draws 30 fixed mismatch seeds of the detector, fits the worst residual offset into the model,
       and runs adaptation from codes 0 and 31 (rows ``adapt_from_code0`` and ``adapt_from_code31``).
   * - 4
     - The Miller sub-amplifier clips on long runs, and the large-signal boost collapses.
     - Serious
     - The sub-amplifier inputs are AC-coupled from the first cut, and its gm is at least 0.8 of the main pair's.
     - Bench ``ctle`` prints the boost per code, and the large-signal boost through the cable at codes 0 and 31 with
       the sub-amplifier's peak swing. Bench ``blocks`` fits the model's CTLE to a transient through the cable.
   * - 5
     - The CTLE zero moves 2.25 times between ss and ff, so a CTLE sized at ss gives too little boost at ff.
     - Serious
     - ``Ceff(31)/Ceff(0)`` of at least 4.3, code 0 at most 4 dB at ss and code 31 near 10 dB at ff.
     - Bench ``ctle`` at every corner, and the CTLE eye rows.
   * - 6
     - A proportional gain of 1/4 code a word with six words of latency dithers five codes.
     - Serious
     - Proportional gain 1/16, integral 1/1024 (``rx_cdr``).
     - Row ``opening_1e12`` on the model at both offsets, and the dither that bench ``logic`` prints at 300 ppm.
   * - 7
     - A phase found without absolute delays is not the transistors' sampling phase.
     - Serious
     - Bench ``blocks`` fits the absolute clock-path delay (bench I pin to the data sampler clock, at four codes), the
       sampler's decision instant and the limiter's delay into the model, so the phase that the logic finds on the
       model is used as it is on the transistors.
     - Bench ``lane`` prints the data sampler's margin on each side beside the model's.
   * - 8
     - ``beyond_reach`` trips on a cable that works when the balance point sits at code 31.
     - Serious
     - A pinned code sets a status bit only (``rx_adapt``).
     - Bench ``logic``, cases with the best code at 0, at 31 and beyond reach.
   * - 9
     - An eye scan with the loop held drifts 19.7 UI over a count at 300 ppm.
     - Serious
     - The loop stays closed and only the data slice is offset (``rx_eyescan``).
     - Bench ``logic``, eye-scan cases at +300 and -300 ppm that check the phase after return.
   * - 10
     - The slow corner was never run at -40 C, where the CMOS clock and demux paths are slowest.
     - Minor
     - Locked rows at ss and -40 C.
     - Rows ``prbs_ss_cold`` and the cold CTLE eye rows.
   * - 11
     - The PRBS7 checker counts each error three times.
     - Minor
     - The checker seeds from the data, then runs on its own generator (``rx_prbs``).
     - Bench ``logic``, single injected errors in PRBS7 and PRBS31.
   * - 12
     - A lane deck of a few hundred bits spends 55 of them in the cable.
     - Minor
     - The deck's length is fixed for each cable from a bound on the flight time of the model's pulse, plus
       settling and the pipeline, and the compared bits start from the model's own flight.
     - Bench ``lane`` prints the flight time and the compared bit count, and stops when the flight passes the bound.
   * - 13
     - A transmitter that holds its first bit at time zero charges the AC coupling for the whole run.
     - Minor
     - The bench transmitter starts at 0 V differential.
     - Bench ``lane`` (``pwl`` in ``benches/spice.py``).
   * - 14
     - A fixed current in resistors 20% high moves the CML common mode, and the swing DAC moves la_last's.
     - Minor
     - Replica bias holds I times R, and ``la_last`` has a bleed DAC.
     - Bench ``lane`` at every corner.
   * - 15
     - CI time on two cores.
     - Minor
     - Faults stay on short benches.
     - The CI run time is recorded in the run time page (``doc/run_time.rst``).
   * - R1
     - The data and edge dividers are released by an unrelated reset, so in about a quarter of releases the edge word
       is one 6 GHz cycle off the data word.
     - Serious
     - ``rst_sync`` retimes reset on the data clock, and both dividers are released from its output.
     - Bench ``dividers`` sweeps the release over one 6 GHz cycle and counts misaligned releases (row
       ``divider_alignment``).
   * - R2
     - In video mode the ready check has no PRBS test, so a channel beyond reach can reach ready.
     - Serious
     - Every bring-up must pass the PRBS check at the lock phase and at plus and minus 8 codes before ready, whatever
       the mode, and only then switch to video (``rx_sequencer``).
     - Bench ``logic``, beyond-reach cases in PRBS and in video mode (rows ``logic_false_locks`` and
       ``logic_beyond_reach_flagged``).
   * - R3
     - Voting one-bit decisions over chop and swap phases leaves a dead zone of about four codes instead of removing
       the offset.
     - Serious
     - ``det_comparator`` holds one swap phase's settled rectifier difference on its input capacitors with its
       preamplifier auto-zeroed, and latches the sign of the change after the swap.
     - Bench ``blocks`` (30 mismatch draws, worst offset in the model, adaptation rows), and ``make
       detector-decision``, which runs one full two-phase decision a corner.
   * - 16
     - With the transmitter off, both data streams sit at 0, the phase never moves and the checker seeds the all-zero
       lock-up state, so the ready check passes with no signal.
     - Serious
     - The checker refuses an all-zero seed, and every lock and check window needs a minimum number of data
       transitions (``rx_prbs``, ``rx_sequencer``).
     - Bench ``logic``, cases with the data stuck at 0, stuck at 1 and dead, each ending in ``beyond_reach``.
   * - 17
     - A loop pinned at an end never reverses, so adaptation only ends at its time-out, and a beyond-reach channel
       never reaches the check that raises ``beyond_reach``.
     - Serious
     - Four decisions in a row against the same end count as settled with the pinned status bit, and only the check
       time-out raises ``beyond_reach`` (``rx_adapt``, ``rx_sequencer``).
     - Bench ``logic``, cases with the best code at 0, at 31 and beyond reach, each checking the settled, pinned and
       ``beyond_reach`` flags.
   * - 18
     - No weighting of a binary load array gives even steps, so the boost stays flat up to code 24 and then jumps.
     - Serious
     - A static decoder into 31 thermometer segments. Switching load segments gave even steps but only 9.7 dB at code
       31 at ss. Switching gm segments gave steps of 0.25 to 0.59 dB and 12.7 dB at ss and 105 C in bench ``ctle``, but
       its decoder needs gmin stepping at every operating point and is not in the lane yet, so the lane keeps the
       binary array (``doc/design_failures.rst``, misses under work).
     - Bench ``ctle`` prints every step at every corner (stretch rows ``boost_step_min`` and ``boost_step_max``).
   * - 19
     - The Miller sub-amplifier's output pole at code 31 sits near 6 GHz, 22% of gain and 39 degrees lost there.
     - Serious
     - Confirmed by simulation: with load switching the sub-amplifier lags 45 degrees at 6 GHz at ss and 105 C with
       about 56 fF on its output, and more current alone does not help. Switching gm instead keeps every switch off the
       outputs and reaches 12.7 dB, but that design is not in the lane yet.
     - Bench ``ctle`` prints Ceff at 6 GHz at code 31, and row ``boost_code31`` (pending with its attempts).
   * - 20
     - Thirty detector draws of whole decisions cost about 230 CPU minutes a corner.
     - Serious
     - Each draw is a few nanoseconds around the auto-zero release, the swap and the clock, with the rectifier outputs
       started by ``.ic``. The settling error comes from the filter time constant measured once a corner.
     - Bench ``blocks`` (30 draws), and ``make detector-decision``, which checks the split against one full two-phase
       decision a corner.
   * - 21
     - A swap phase sized at tt is only 3.5 time constants at ss.
     - Minor
     - The phase length register defaults to 270 words, five time constants at ss.
     - Bench ``blocks`` at ss measures the rectifier time constant, and the model applies the settling error.
   * - 22
     - A steady phase code never holds at 300 ppm, so a lock judged on it never passes.
     - Serious
     - Lock is judged on a settled integrator and balanced early and late votes, with the transition floor.
     - Bench ``logic``, lock cases at +300 and -300 ppm, and the training runs of bench ``blocks`` at both offsets.
   * - 23
     - The best eye sits at code 31, the end of the range, at every corner, so adaptation is judged against an end
       stop.
     - Serious
     - Not fixed in the lane, whose best code is still 31. The gm-switched CTLE of row 18 put the best code at 25 at
       tt through the model, with eye heights within 3% of each other from code 20 to 29.
     - Project row ``best_code_range`` on bench ``blocks`` (pending with its figure).
   * - 24
     - The swing reference pins at code 0 and pushes the CTLE loop up: a reference too large makes the high-pass
       comparator ask for more boost.
     - Serious
     - Tried and taken back. With the load-coded CTLE, centring the swing range on the CTLE's low band at the best-eye
       code (commit 0f89671) let one swing code move the high-pass balance by about six CTLE codes at ss, and
       adaptation from code 0 settled at code 15 and 7 there (design failures, swing range re-centred). The 14-unit
       tail stands, and with the best eye at code 31 the pinned swing drives the CTLE to it.
     - Project rows ``swing_code_low`` and ``swing_code_high`` with their wire-2 rows on bench ``blocks``; the low
       rows are open in ``signoff/pending``.
   * - 25
     - The boost rows are measured with more bias than the lane has, since bench ``ctle`` feeds the CTLE from ideal
       20 uA/rscale sources.
     - Serious
     - Bench ``ctle`` biases the CTLE through the bias cell from the 20 uA reference, on the Sparse solver, since
       KLU found no operating point at ss and -40 C with the bias cell in. At ss the CTLE draws 2.7 to 3.9 % less
       current than with the ideal sources, and the boost is 0.05 to 0.10 dB higher: 9.41 dB at code 31 at 105 C,
       11.62 dB at -40 C, and 4.02 dB at code 0 at -40 C with wire 2 (``signoff sim`` on commit 1d21d78).
     - The boost rows themselves, all met with the load-coded CTLE (``signoff sim`` of bench ``ctle`` at ss on
       commit d5a8280).
   * - 26
     - No headroom table, and the second CTLE stage's tails have 71 to 80 mV above saturation at DC at ss.
     - Serious
     - The table is made. Bench ``lane`` prints the least Vds - Vdsat of every tail and input device of the CTLE and
       limiter through the cable at codes 0 and 31 and at the adapted code. The rows miss at ss (-220.0 mV at 105 C
       and -158.1 mV at -40 C, set by the first Miller sub-amplifier's PMOS at code 31, two-core CI run of commit
       edff466), and no circuit has been changed for them.
     - Rows ``headroom`` and ``headroom_cold``, both in ``signoff/pending``.
   * - 27
     - Benches ``blocks`` and ``lane`` shared block runs through a folder keyed by a hash of the sources, so one bench
       took another's results.
     - Serious
     - Each bench makes its own runs from the sources, and the lane makes only what its rows read: the block runs and
       the fit at its corner, one training from code 0 and the transistor deck. The model rows at wire 2 run bench
       ``blocks`` at wire 2.
     - The Makefile and the benches name no shared folder. The bench tests run the lane's own pass, and bench
       ``lane`` at tt printed the same figures as before (hand run through ``signoff sim``).
   * - 28
     - CI does not fit a two-core machine: about 300 CPU minutes would take over 150 minutes against CI's 120.
     - Serious
     - The layout fault is caught after synthesis, the flow's settings cut its time by about a third, every
       time-out allows for two cores, the lane deck steps at 3.5 ps with trtol 3, its cable's lossless line is 4 ns
       shorter so that it does not simulate the lane while the first bit is on its way, and the clock-path run
       holds each code 6 periods instead of 8.
     - Measured: ``.ci/run`` on a clean clone of commit 16b11a6 limited to two cores ended ``SIGNOFF OPEN`` after
       1 hour 2 minutes 34 s and 122.1 CPU minutes, on a host where the lane deck at tt took 315.8 CPU s. Scaled to
       the slower host of the run of commit c345017 (495 CPU s), that is 98 minutes and 191 CPU minutes, inside
       the 100 minutes and the 200 CPU minutes (run time page). A second run, of commit a5db8ee with the other
       cores idle, took 52 minutes 16 s with the deck at 254.2 CPU s, which scales to 102 minutes, so the run time
       stands at the limit (``ci_time_scaled`` in ``signoff/pending``). Every bench ``blocks`` run took under 6 CPU
       minutes and every bench ``lane`` run under 18.
   * - 29
     - A parallel array of switched load segments cannot reach its output pole by current, since its switch
       junctions scale with the segments.
     - Serious
     - The lane's ``miller_cap`` is now one triode shunt whose gate a ladder sets from the 31 lines (commit
       d5a8280). Its pole stays near 4.2 GHz, and row 39 gives why the boost does not need a higher one.
     - Row ``boost_code31``, met, and the project rows ``subamp_pole`` and ``stage_pole`` with their wire-2 rows:
       bench ``ctle`` reads each output pole at code 31 as the half-power point of the node's impedance to a
       differential AC current, with the sub-amplifiers' gates held at AC ground. At ss and 105 C the sub-amplifiers
       give 4.23 GHz (out of reach, open) and the stages 12.9 GHz (``signoff sim`` on commit d5a8280).
   * - 30
     - A loop that follows spread-spectrum clocking needs a larger integral gain and a lock test that does not wait
       for a settled integrator.
     - Serious
     - Not made yet: the clock loop has only its +-300 ppm mode.
     - Not built: the SSC rows on the model with the RTL (``ssc_tracking`` in ``signoff/pending``).
   * - 31
     - A step of several interpolator codes through a quadrant crossing passes the far side.
     - Serious
     - Does not arise yet: the clock loop moves the interpolator one code a word. It comes with the SSC mode.
     - Not built: bench ``interpolator`` stepping 8 codes at a time through every crossing
       (``pi_multi_code_step`` in ``signoff/pending``).
   * - 32
     - The logic's code never meets the cell: the benches decode the CTLE code in Python, so a line order that
       differs between the RTL and the cell passes the end-code rows.
     - Serious
     - ``rx_adapt`` decodes the code into 31 thermometer lines in its output flops (``ctle_therm``), and
       ``scripts/ctle_code_table.py`` writes their table, ``circuits/ctle_code_table.sp``, from an Icarus run of it.
       Bench ``ctle``, the lane deck's stimulus, bench ``blocks`` and the model read that table, and each refuses a
       missing code, a row that is not 31 levels of 0 or 1 and a pattern that is not a thermometer of its code.
     - A test runs the generator again and compares with the committed table. Bench ``logic``, case ``ctle_lines``,
       checks the lines at reset and at every code step. The cell with the 31 line ports is not in yet
       (``miller_cap_lines`` in ``signoff/pending``).
   * - 33
     - The transistor detector is never checked through the cable at codes around the optimum.
     - Serious
     - Bench ``blocks`` runs the transistor CTLE and limiter through the cable at the best-eye code minus and plus 4,
       kept inside the range and leaving out the best code itself, at the swing that adaptation reached. The
       detector's short-run split (its filters from each port, the rectifier's gain and time constant, and the worst
       offset of the draws) turns one PRBS7 period at each code into the two settled decisions of the CTLE loop.
       With the best eye at code 31 only code 27 is judged in CI, where transistor and model agree within 20 % (two-core
       CI run of commit edff466). ``make crossed`` on the same sources judged both sides where the best eye moves inside
       the range: at ss and -40 C (best eye 30) and at ff with slow passives (best eye 26) the transistor detector points
       towards the best eye from below while the model's points away, so adaptation's miss there is the model's; one
       decision at code 29 at ff with slow passives and wire 2 points away on transistors (``crossed_adaptation`` in
       ``signoff/pending``).
     - Rows ``detector_direction``, ``detector_direction_wire2x`` and ``detector_direction_decisions``.
   * - 34
     - Each lane run repeats all of bench ``blocks``.
     - Serious
     - The lane pass makes the block runs, the fit, one training and the deck, and bench ``blocks`` keeps both
       starts, the offsets, the opening and the 17 dB run.
     - Bench ``lane`` prints its block runs' and its deck's CPU time (run time page).
   * - 35
     - A fixed ratio of 1 + \|G\| a code gives steps near 0.1 dB at the low codes at ff.
     - Minor
     - The stretch step rows are judged at every corner, ff included.
     - Bench ``ctle``: the shunt's ladder gives steps of 0.20 to 0.47 dB at tt, 0.12 to 1.09 dB at ss and 0.03 to
       0.34 dB at ff (``boost_steps_stretch`` in ``signoff/pending``).
   * - 36
     - Freezing the swing at the sigma-delta modulator's last output can hold it a whole LSB off.
     - Minor
     - ``rx_adapt`` stops updating the modulator's input once the swing settles, and the modulator goes on dithering
       (read in the RTL).
     - Logic case ``swing_freeze_dither`` of bench ``logic``: after the swing settles on a fractional level, the
       level never moves and the code's mean over 8,192 words equals it.
   * - 37
     - The detector offset draws are read on a 0.44 mV grid, a quarter of the worst figure.
     - Minor
     - The ramp is now slow only through -4 to +4 mV and fast outside, and its current follows ``cscale``, so every
       corner reads on a 0.35 mV grid in the same CPU time. The draws still run at a 10 ps largest step, at which
       some of them read one step away from runs at 5 and 3 ps (design failures, detector offset draws read at a
       10 ps step).
     - Bench ``blocks`` prints the worst offsets; ``tests/test_detector_sim.py`` holds the ramp and the reading
       (``detector_offset_grid`` in ``signoff/pending`` for the step).
   * - 38
     - The Miller sub-amplifier leaves its linear range on data, and its large-signal boost through the cable falls
       below the linear one.
     - Serious
     - The load-coded cell couples each sub-amplifier gate through 25 fF on 20 kohm and uses 22 fF Miller
       capacitors. Bench ``ctle`` prints each stage's sub-amplifier peak swing, both boosts at code 31 and their
       difference: 0.81 dB at ss and -40 C and 0.71 dB at 105 C, with 612 and 552 mV of swing at -40 C
       (``signoff sim`` on commit d5a8280).
     - Project row ``ls_boost_drop`` at ss, both temperatures, at most 1 dB.
   * - 39
     - The sub-amplifier pole target is out of reach, and the boost does not need it.
     - Serious
     - The pole rows stay printed with out_of_reach records of the three attempts that measured the pole (binary
       array 4.19 GHz, thermometer array near 6 GHz, triode shunt 4.23 GHz) and this analysis, in
       ``signoff/beicap_rx.toml``.
     - Rows ``subamp_pole`` and ``subamp_pole_wire2x`` (open, out of reach), the boost rows, rows 41 and 42.
   * - 40
     - The best-eye row is decided at ff, where the zeros sit 2.25 times higher than at ss.
     - Serious
     - Not met. The load-coded cell gives 8.53 dB at code 31 at ff and 11.67 dB at tt, against the about 12 dB that
       the cable's best eye asks, so the best-eye code stays at 31 at tt, ss and ff (bench ``blocks`` on commit
       d5a8280). Larger gate couplings reach 12.5 dB at ff in hand runs but put the large-signal drop at ss near 2 to
       3 dB (design failures, fifth attempt).
     - Row ``best_code_range`` at tt, ss and ff (open in ``signoff/pending`` with its figures), and bench ``ctle`` at
       ff.
   * - 41
     - A low sub-amplifier pole flattens the boost between 3 and 6 GHz.
     - Serious
     - Bench ``ctle`` prints the rise from 3 to 6 GHz at code 31 beside the cable's loss over that octave: 4.5
       against 4.7 dB at tt and 3.0 against 4.8 dB at ss and 105 C (``signoff sim`` on commits d5a8280 and a313ff7).
       The cell's AC responses went through the model at tt, ss and ff before it went into the lane.
     - Figures ``rise_3g_6g_code31_db`` and ``cable_loss_3g_6g_db`` of bench ``ctle``, and ``best_code_range``.
   * - 42
     - Boost, code 0 and linear range leave little room together.
     - Serious
     - The gate couplings carry a 20 kohm bias, which took most of the code-independent boost out of the coupling
       network, and the PMOS devices set the output common mode near 0.28 V at ss, which gives the shunt more
       overdrive at code 0. Margins at ss: 0.13 dB at code 31 with wire 2, 0.19 dB at code 0 with wire 2, and 0.19 dB
       on the large-signal drop.
     - Rows ``boost_code31``, ``boost_code0``, their wire-2 rows and ``ls_boost_drop``, all met.
   * - 43
     - The pinned swing breaks the adaptation rows once the optimum is inside the range.
     - Serious
     - The optimum did not move inside the range with this cell (row 40). Centring the swing range on the CTLE's low
       band was tried and broke adaptation at ss instead (row 24). Centring it again with the swing held at its preset
       until the CTLE loop turned (commit 9e3e806) met the swing rows through bench ``lane`` at tt, ss and ff, but
       trained the CTLE to code 30, where the shunt runs in weak inversion and the transistor eye was 45 % under the
       model's at tt; it was reverted (design failures, swing range centred again), so the 14-unit tail stands.
     - Rows ``adapt_from_code0``, ``adapt_from_code31`` and the swing code rows of bench ``blocks``.
   * - 44
     - An 8-core CPU figure is no proxy for the two-core cut.
     - Serious
     - The whole-CI run that closes this work was made on a clean clone limited to two cores, and the run time page prices
       each bench from it and scales its wall time by the lane deck's CPU time at tt.
     - That run, recorded in the run time page.
   * - 45
     - ``ls_boost_drop`` is read at code 31 alone, where the shunt is off.
     - Minor
     - The finding holds: a hand run of bench ``ctle``'s deck at tt gave a drop of 0.70 dB at code 30 and 0.85 dB at
       code 28 against 0.37 dB at code 31, and at code 30 the CTLE's eye through the cable was 99 mV against 124 mV at
       code 31 (design failures, swing range centred again). Bench ``lane`` now reads the drop at the code that the
       logic reached from code 0, with bench ``ctle``'s measure: 0.71 dB at code 31 at ss and 105 C, and 0.98 dB at
       code 17 at ss and -40 C (``signoff sim`` on commit 69dfdec). At code 31 it agrees with bench ``ctle`` within
       0.0003 dB. At code 17 the figure moves by about 0.03 dB between equivalent decks at the measure's 3 ps step
       (bench ``ctle``'s deck at that code gave 0.976 dB), and the lane's decks at a 0.5 ps step gave 0.95 dB (hand
       runs). In the two-core CI run of commit edff466, with the offset draws read on the finer grid, the lane at ss
       and -40 C trained to code 21, where the drop is 1.40 dB, so the cold row misses.
     - Project rows ``ls_boost_drop_adapted`` and ``ls_boost_drop_adapted_cold`` of bench ``lane`` at ss, at most 1 dB
       (the cold row in ``signoff/pending``).
   * - 46
     - Bench ``ctle`` prints only the larger sub-amplifier swing.
     - Minor
     - Bench ``ctle`` prints each stage's swing (``subamp1_peak_mv``, ``subamp2_peak_mv``) beside the larger one.
     - Those figures of bench ``ctle``.
   * - 47
     - An attempt committed as the cell would turn main red.
     - Minor
     - Every attempt is a commit named in its design-failure entry, and main ends on the cell that stands. A failing
       attempt is reverted in its own commit.
     - The design failures (fifth attempt, the swing range re-centred, and the swing range centred again, whose
       attempt 9e3e806 was reverted in 3d4675f).
   * - 48
     - A tapped termination of ratio k divides the CTLE's input by k, and scaling the CTLE's impedance by 1/k does not
       make up the loss, because gm times RL and gm times Rs stay the same. At k of 0.5 the CTLE would draw about
       17.5 mA for the same gain, and its eye at ff would fall from 98.0 to about 49 mV against the 50 mV row.
     - Serious
     - No tap. A real make-up takes a larger RL or less degeneration, which costs the stage pole or the boost ceiling.
       Row ``best_code_range`` stays printed with its figure at tt, ss and ff, and carries out_of_reach records of the
       five attempts, the fifth with this analysis (Design failures, Misses under work).
     - Row ``best_code_range`` at tt, ss and ff with its five records, and the CTLE eye rows.
   * - 49
     - A tap does not buy the headroom it was meant to. At ss the first stage's inputs need 140 to 171 mV more, and a
       tap of k = 0.5 to 0.7 gives them 60 to 100 mV, while the second stage and the limiter gain nothing.
     - Serious
     - No tap. The headroom rows stay as defined (row 59), and no circuit has been changed for them yet.
     - Rows ``headroom`` and ``headroom_cold``, both missed and in ``signoff/pending`` with their figures.
   * - 50
     - More Cs at the same Ceff raises code 0, since code 0's Ceff is at least Cs and code 0 at ss and -40 C keeps only
       0.19 dB of margin with wire 2. Doubling Cs to halve the sub-amplifier's swing adds about 4 dB at code 0 and
       takes the lane to about 24.6 mA (1.43 pJ/bit).
     - Serious
     - Cs stays, and the sub-amplifier's swing is judged by the large-signal rows.
     - Rows ``boost_code0``, ``boost_code0_wire2x``, ``ls_boost_drop`` and ``energy``.
   * - 51
     - The low-pass decision's dead band at ss is 16 to 22 mVppd on about 180 mVppd, 0.74 to 1.0 dB of reference,
       against about 0.13 dB a CTLE code, so a landing within two codes of a balance inside the range is not assured. A
       tap would also divide the detector's square-law CTLE path by k squared, and its direction fails below k of
       about 0.63 to 0.78.
     - Serious
     - Not made yet. Each decision's dead band is to be printed in dB of reference and in CTLE codes at ss and cut to
       about two CTLE codes there, by offset cancellation or more rectifier gain ahead of the comparators, without
       cutting the CTLE path's signal.
     - Not covered yet. The dead-band rows come with the adaptation budget (row 56). Until then the short assembly's
       rows ``short_adapt_from_code0`` and ``short_adapt_from_code31`` show how far the landing lies from the balance.
   * - 52
     - The run-time ledger does not close. Holding the detector fault at tt alone would save about 590 CPU s on the
       slower host, but a row is held at fewer corners only where the specification names fewer. Large-signal
       launches at mid codes in every lane run would add about 980 CPU s, 109 to 116 scaled minutes.
     - Serious
     - The fault keeps its three corners, and every new run is paid for by a saving that keeps every row, corner, bit
       count and draw count. The wire-2 adaptation, direction and opening rows are now read from bench ``lane``'s
       wire-2 runs, which already fit the model at wire 2, so bench ``blocks`` no longer runs at wire 2 (three block
       runs fewer). The short assembly's trainings run in bench ``blocks`` alone.
     - The two-core CI run that closes this work, scaled to the slower host. ``ci_time_scaled`` stays in
       ``signoff/pending`` while the scaled figure is over 100 minutes.
   * - 53
     - A 15 mA cap on the CTLE disagrees with the 1.4 pJ/bit aim, which allows about 14.4 mA for the CTLE with the rest
       of the lane as it is.
     - Minor
     - The CTLE's budget stays at 9 mA at tt.
     - Row ``energy``.
   * - 54
     - One large-signal factor a code misses even at the code where it was fitted. At code 31 the model's high-band
       power is 10 % off the transistor CTLE's (1,266 against 1,151 uV2).
     - Minor
     - The model takes the CTLE's large-signal response in frequency from a stepped-code transient through the cable
       that it trains on (row 57, and the link model page, CTLE at large signal).
     - Rows ``ctle_hp_agreement`` and ``short_ctle_hp_agreement`` at tt, ss and ff in bench ``blocks``.
   * - 55
     - The model rounds away the swing dither. The logic moves the swing in quarter codes, but the model was handed
       the window's mean swing rounded to a whole code, so its reference moved in 14 mV steps, 0.63 dB or about six
       CTLE codes at ss.
     - Serious
     - The model takes the window's mean swing as a real number and mixes the band powers at the two neighbouring codes
       by their duty, since the rectifiers average power. The balance search runs on quarter codes.
     - Cases in ``tests/test_linkmodel_detector.py``: a duty of 0.25 in both orders, a mean outside codes 0 to 7
       refused, and the balance on quarter codes. The short assembly's adaptation rows.
   * - 56
     - The swing loop and the high-pass loop reinforce each other. One swing code moves the high-pass balance by a,
       about 6 CTLE codes at ss, and one CTLE code moves the swing balance by k, about 0.125 swing codes, so the loop
       gain L, the product of a and k, is 0.6 to 0.75 and every decision error is divided by (1 - L). The logic also
       settles the swing while the CTLE still takes coarse steps.
     - Serious
     - Not made yet. The loops are to meet one budget, ``(a*e_lp + e_hp + a*q)/(1 - L) + 1 <= 2`` CTLE codes, with
       ``e_lp`` and ``e_hp`` the dead bands and ``q`` the swing step in swing codes. The logic is to clear the swing
       loop's counts on every coarse CTLE step and end with one more fine pass of each loop inside the 20,000 words.
     - Not covered yet. Bench ``blocks`` is to print a, k and L at the landing on both cables at every corner, with
       the adaptation budget that follows. Until then rows ``short_adapt_from_code0`` and ``short_adapt_from_code31``
       show how far the landing lies from the balance.
   * - 57
     - A 10 % target on the model's high band is about three CTLE codes, and a response fitted from one PRBS period
       through one cable does not carry to another cable or code. The short assembly drives the sub-amplifiers 1.5 to
       3 dB harder below the zero, at the mid codes where the partly-on shunt compresses most.
     - Serious
     - The target is stated in codes, at most half a code at the landing. The response is fitted through each cable
       that the model trains on, at the landing of a first training and the codes two either side, with codes 0 and
       31, each code held until the shunt's gate has settled, and the AC response stands above 8 GHz. Where a
       training on the fitted model lands on a code that no run has stepped, the CTLE is stepped through that landing
       with two codes either side, at most twice more, so that the rows read the agreement at the landing.
     - Rows ``ctle_hp_agreement`` and ``short_ctle_hp_agreement`` at tt, ss and ff, and the model's eye rows in every
       lane run.
   * - 58
     - The runs that the fifth review's plan adds do not fit. The two-core runs already scale to 99 and 106 minutes,
       and the short assembly's trainings with a stepped large-signal run would take 117 to 150 scaled minutes
       against 100.
     - Serious
     - Each new run is priced before it is built and paid for in the same piece of work. The wire-2 rows of bench
       ``blocks`` are read from bench ``lane``'s wire-2 runs, which drops three block runs, and the short assembly's
       trainings run in bench ``blocks`` alone.
     - The two-core CI run that closes this work, scaled to the slower host. ``ci_time_scaled`` stays in
       ``signoff/pending`` while the scaled figure is over 100 minutes.
   * - 59
     - Taking the sub-amplifier devices out of the headroom rows would hide a failure at the mid codes where the short
       assembly lands. The lane already fails there on the 14 dB cable (1.40 dB of large-signal drop at code 21 at ss
       and -40 C, with the sub-amplifier's headroom near -17 mV). The first stage cannot meet the rows as levelled
       either, because its drain must stay at or above about 0.52 V while it swings down to about 0.33 V.
     - Serious
     - The headroom rows stay as defined, and bench ``lane`` prints their least figure by group of devices with the
       device that sets each. The large-signal drop at the short assembly's adapted code is measured in bench
       ``lane`` at ss at both temperatures, beside the 14 dB cable's.
     - Rows ``headroom`` and ``headroom_cold`` (in ``signoff/pending``), ``ls_boost_drop_adapted_cold``,
       ``short_ls_boost_drop_adapted`` and ``short_ls_boost_drop_adapted_cold``.
   * - 60
     - The lane deck's trim of 4 ns would give a short cable a negative delay, since the lossless line is 4.1 ns a
       metre less the trim.
     - Minor
     - Bench ``lane``'s deck trims its cable by the whole 16-UI words that the cable's T line holds, one word for the
       0.35 m short assembly, and bounds the flight from the cable's length.
     - ``tests/test_lane_bench.py`` and ``make lane-short``.
   * - 61
     - Swing codes 1 to 6 span about 3 dB, which must hold the low band's spread over corners (155 to 180 mVppd,
       1.3 dB), its difference between the two cables and its drift with the CTLE code.
     - Minor
     - Bench ``blocks`` prints the CTLE's low band at the landing in mVppd at tt, ss and ff, on the 14 dB cable
       (``ctle_low_band_mvppd``) and on the short assembly (``short_from0_low_band_mvppd`` and
       ``short_from31_low_band_mvppd``).
     - Those figures of bench ``blocks``, and the swing code rows on both cables.
   * - 62
     - The short assembly's window is narrow. Code 6 at ss and 105 C gives about 5.2 to 5.9 dB and code 25 at ff about
       6.5 to 7.1 dB, so the best eye must ask for a boost inside a window 0.7 to 1.9 dB wide.
     - Minor
     - Not made yet. The codes of margin at each end of the window are not printed.
     - Row ``short_balance`` (codes 6 to 25) at tt, ss and ff. No figure gives the margin at each end yet.
   * - 63
     - On a short assembly the best-eye code is ill-conditioned, and the balance sits above it at ss. The eye against
       code has two humps and moves by only 10 to 25 % over the range, so its best code jumps with the length: 0 at ss
       at 0.25 and 0.35 m, 31 at 0.5 m (bench ``blocks`` on the sources of commit 8f96f7c with the 1 m assembly
       shortened, model, wire 1). The swing code was 0 in every landing.
     - Serious
     - The short assembly's rows judge the balance (codes 6 to 25), the landing's distance from it (two codes) and the
       eye at the landing as a share of the best eye (at least 95 %). Bench ``blocks`` prints the eye against code,
       the best-eye code and the landing's distance from it. The length, 0.35 m, was chosen once on the model with
       ``scripts/short_assembly_length.py``.
     - Rows ``short_balance``, ``short_adapt_from_code0``, ``short_adapt_from_code31``, ``short_adapt_words``,
       ``short_eye_share``, ``short_swing_code_low`` and ``short_swing_code_high``.
   * - 64
     - Switches at a tenth of their segments break code 31 or code 0. Code 0 at ss and -40 C needs at least three
       quarters of the shunt's conductance, which such switches give only with 210 to 280 fF a side, while at code 31
       each open switch hangs on its output through half its segment, and the pole falls towards 1 GHz.
     - Serious
     - The open array's capacitance at code 31 is budgeted in ``miller_cap``'s comments at ss, 105 C and wire 2. Every
       segment is a switch alone, 597 fins in all against the shunt's 640, so it hangs about 26 fF on each output, and
       no segment needs a series resistor.
     - Rows ``boost_code0`` and ``boost_code31`` with wire 1 and 2 (3.851 and 12.16 dB with wire 2 at ss, ``signoff
       sim`` of bench ``ctle`` on commit 27c9086).
   * - 65
     - Switches driven straight from the lines make code 0 all lines high, which every reader of the code table
       refuses, and ``rx_adapt``'s reset of the lines would mean code 31.
     - Serious
     - ``ctle_code_driver`` places one inverter on each line, driving the matching segment of both stages, so the table
       and its readers keep their meaning.
     - ``tests/test_decks.py`` (each line inverted onto its segment), the code-table tests, bench ``ctle``'s check and
       the logic case on the CTLE lines.
   * - 66
     - Bench ``ctle`` cannot show that the cell converges without gmin stepping, because the bias cell and other blocks
       already take gmin or source steps there.
     - Minor
     - Bench ``miller_cap_op`` solves the cell and its driver on an ideal 20 uA bias at every code by direct Newton
       iteration alone, with gmin stepping, source stepping and the transient operating point turned off. From an
       all-zero start a lone driver inverter whose input is high does not converge (the shunt cell's sub-amplifier
       does not either), so each code's deck seeds its gates at that code's rails and the sub-amplifier near 0.3 V.
     - Rows ``miller_cap_op_solved`` and ``segment_gate_rails`` at every corner, and bench ``miller_cap_op`` in the
       four crossings of ``make crossed``.
   * - 67
     - The lines' load grows many times over while the flow still times 2 fF on ``ctle_therm``.
     - Minor
     - Each line drives one 2+2-fin inverter, 0.21 to 0.25 fF at tt and ss, against the two 2-fin ladder switches of
       the shunt cell. The inverter takes the gates of segment 0 in both stages (420 fins and 1 fF of wire) to within
       10 % of the supply in 124 to 216 ps at tt and ss (hand runs of the inverter alone).
     - The flow's slack rows, with ``flow/constraints.sdc`` unchanged.
   * - 68
     - In the lane's load code 31 gives 11.86 dB at ss, where bench ``ctle`` loaded one limiter stage.
     - Minor
     - Benches load the CTLE as the lane does, and 30 fF gate couplings add the boost.
     - Row ``boost_code31`` and its wire-2 row, and ``ls_boost_drop``.
