Results
=======

Every figure on this page comes from one run, unless a row says otherwise: ``.ci/run`` on a clean clone of commit
2fdf562, limited to two cores (``taskset -c 0,1``) with an empty HOME, on 2026-12-23, which ran ``signoff run
signoff/beicap_rx.toml`` with every bench at every corner, the four planted faults and 394 pytest cases. It ended
``SIGNOFF OPEN`` (exit 0) after 52 minutes 1 s of wall time and 101.0 CPU minutes (run time page), with every missed
row listed in ``signoff/pending``. Silicon figures are schematic simulations in ngspice with junction areas and
estimated wire loads. Nothing is extracted. Figures marked model come from the link model fitted in the same bench
run, and the flow figures from the routed logic. The cables are bench models. ``doc/datasheet.rst`` gives every row
at each corner from the same run, in tables that ``scripts/datasheet_tables.py`` writes from its run folder.

The transistor circuits are those of commit ba5f115. Since the two-core CI run of commit edff466, which gave this page
its figures before, the link model takes the swing as a real number, the logic has a third cable preset for the short
assembly and a CABLE register, bench ``blocks`` trains the logic on the short assembly and runs at wire 1 only, and
bench ``lane`` at wire 2 prints the model's adaptation, direction and opening rows. Against that run the rows moved
in five places: adaptation from code 31 at ss (code 31 and swing code 1 after 6,506 words, against code 30 after
9,216 words before), the openings, the lane at ss and -40 C, the logic's case count and the flow's slack. The short
assembly's rows are new.

Open rows
---------

The run's spec group held 75 of 87 items (2,651 s), and all four planted faults were caught (424 s). The twelve open
items are these rows of ``signoff/pending``:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - why it is open
   * - subamp_pole, subamp_pole_wire2x
     - 4.23 GHz at ss and 105 C (4.21 with wire 2), against at least 15 GHz
     - out of reach, with the out-of-reach records of three attempts (records of attempts out of reach, sub-amplifier
       pole, attempts 1 to 3) and the analysis of the design review's finding 39
   * - best_code_range
     - best-eye code 31 at tt, ss and ff, against 3 to 28
     - code 31 gives 11.67 dB at tt and 8.53 dB at ff, under the about 12 dB that the cable's best eye asks, and the row
       carries the out-of-reach records of five attempts (records of attempts out of reach, boost at code 31, attempts 1
       to 5), the fifth of which stands
   * - swing_code_low, swing_code_low_wire2x
     - swing code 0 at tt, ss and ff, against at least 1
     - the swing range is not centred on the CTLE's low band, because a centred range broke adaptation at ss, and a
       centred range with the swing waiting for the CTLE loop trained the CTLE to code 30, where the shunt runs in weak
       inversion and the transistor eye fell 45 % under the model's at tt
   * - headroom, headroom_cold
     - -220.0 mV at ss and 105 C and -158.1 mV at -40 C, against at least 50 mV
     - the first Miller sub-amplifier's PMOS at code 31 and the first CTLE stage's inputs run in triode on data, and
       every CTLE tail has under 30 mV (no circuit has been changed for the rows)
   * - ls_boost_drop_adapted_cold
     - 1.10 dB at ss and -40 C at the adapted code 18, against at most 1 dB
     - the partly-on shunt compresses the isolated bit at mid codes, so the large-signal boost at code 18 is -0.54 dB
       against 0.56 dB linear (design review, rows 45 and 59)
   * - short_adapt_from_code0, short_adapt_from_code31
     - 8 and 6 codes from the balance at ss (landings 24 and 22 against 16, swing code 3), against at most 2
     - the swing loop settles above the joint balance's swing of 1.75, and the high-pass balance rises with the swing,
       so the CTLE loop follows it up (design review, findings 51 and 56)
   * - short_eye_share
     - 94.7 % of the best eye at ss, at the landing from code 0, against at least 95 %
     - the landing's distance from the balance costs the eye at ss
   * - short_swing_code_low
     - swing code 0 at ff, against at least 1
     - the CTLE's low band at the landing, 208.9 mVppd, lies under the smallest swing of 210.7 mVppd

A row that analysis and three recorded attempts show out of reach may stand at a release only with its out-of-reach
records, which the two pole rows and ``best_code_range`` carry. No release run was made on the load-coded CTLE. The
project's own items in ``signoff/pending`` (the stretch boost steps, the crossed corners, the ngspice tool item, the
offset draws' time step, the CI run time, and the checks of the design review that are not built yet, each named by
its row of the design review) are printed by CI and judged by no bar.

Rows of the specification
-------------------------

.. list-table::
   :header-rows: 1

   * - row
     - worst figure, and where
     - source
     - limit
     - status
   * - channel_loss
     - 14.24 dB at tt
     - bench model
     - 14.0 to 14.5 dB
     - met
   * - channel_pulse
     - 0.019 % at tt
     - bench model
     - at most 5 %
     - met
   * - channel17_loss
     - 17.24 dB at tt
     - bench model
     - 17.0 to 17.5 dB
     - stretch, met
   * - return_loss
     - 13.64 dB at ss (13.64 to 16.76)
     - schematic
     - at least 10 dB
     - met
   * - boost_code0
     - 3.72 dB at ss and -40 C (3.54 at 105 C)
     - schematic
     - at most 4 dB
     - met
   * - boost_code31
     - 12.17 dB at ss and 105 C (14.85 at -40 C)
     - schematic
     - at least 12 dB
     - met
   * - boost_step_min, boost_step_max
     - 0.034 dB at ff and 1.09 dB at ss
     - schematic
     - 0.2 to 0.6 dB
     - stretch, missed, pending
   * - sampler_resolve
     - 41.2 ps at ss and 105 C (33.9 at -40 C)
     - schematic
     - at most 60 ps
     - met
   * - sampler_wrong, sampler_draws
     - 0 wrong decisions over 30 draws at ss, both temperatures
     - schematic
     - 0, at least 30
     - met
   * - pi_step
     - 2.81 degrees at ss, both temperatures
     - schematic
     - 2.52 to 3.08 degrees
     - met
   * - pi_monotonic
     - 0 reversals at ss, both temperatures
     - schematic
     - 0
     - met
   * - pi_inl
     - 4.92 degrees at ss and 105 C (1.43 at -40 C)
     - schematic
     - at most 15 degrees
     - met
   * - adapt_from_code0, adapt_from_code31
     - 0 codes at tt, ss and ff
     - model and RTL
     - at most 2 codes
     - met against the end stop, see below
   * - adapt_words
     - 6,506 words at tt, ss and ff
     - model and RTL
     - at most 20,000
     - met
   * - opening_1e12
     - 0.488 UI at ff (0.488 to 0.633)
     - model and RTL
     - at least 0.25 UI
     - met
   * - errors_17db
     - 0 errors in 999,744 bits at tt, ss and ff, adapted from the 17 dB preset
     - model and RTL
     - 0
     - stretch, met
   * - prbs_typical, prbs_bits_typical
     - 0 errors in 264 bits at tt
     - schematic
     - 0 errors, at least 254 bits
     - met
   * - prbs, prbs_bits
     - 0 errors in 264 bits at tt, ss and ff
     - schematic
     - 0 errors, at least 254 bits
     - met
   * - ctle_eye_height
     - 98.0 mV at ff (98.0 to 124.3)
     - schematic
     - at least 50 mV
     - met
   * - ctle_eye_width
     - 0.746 UI at ff (0.746 to 0.825)
     - schematic
     - at least 0.5 UI
     - met
   * - energy
     - 1.060 pJ/bit at tt
     - schematic
     - at most 1.8 pJ/bit
     - met
   * - model_eye_height
     - 18.0 % at ss (1.8 to 18.0)
     - model against schematic
     - at most 20 %
     - met
   * - model_eye_width
     - 10.0 % at ff (5.5 to 10.0)
     - model against schematic
     - at most 20 %
     - met
   * - prbs_ss_cold, prbs_bits_ss_cold
     - 0 errors in 264 bits at ss and -40 C
     - schematic
     - 0 errors, at least 254 bits
     - met
   * - ctle_eye_height_ss_cold, ctle_eye_width_ss_cold
     - 114.9 mV and 0.718 UI at ss and -40 C
     - schematic
     - 50 mV, 0.5 UI
     - met
   * - prbs_wire2x, prbs_bits_wire2x
     - 0 errors in 264 bits at tt, ss and ff with wire = 2
     - schematic
     - 0 errors, at least 254 bits
     - met
   * - ctle_eye_height_wire2x, ctle_eye_width_wire2x
     - 98.1 mV and 0.747 UI at ff with wire = 2
     - schematic
     - 50 mV, 0.5 UI
     - met
   * - logic_failures, logic_cases
     - 0 failures in 25 cases
     - RTL in Icarus
     - 0, at least 8
     - met
   * - logic_reset_unknowns
     - 0 unknown output bits after reset
     - RTL in Icarus
     - 0
     - met
   * - logic_false_locks, logic_beyond_reach_flagged
     - 0 ready and 2 time-out flags beyond reach
     - RTL in Icarus
     - 0, at least 1
     - met
   * - flow_setup_slack
     - 93.1 ps at the slow corner (420.6 at the fast)
     - routed layout
     - at least 0 ps
     - met
   * - flow_hold_slack
     - 15.9 ps at the slow corner (20.1 at the fast)
     - routed layout
     - at least 0 ps
     - met
   * - flow_route_violations
     - 0
     - routed layout
     - 0
     - met
   * - flow_derate
     - 5 %, early and late
     - routed layout
     - at least 5 %
     - met
   * - flow_word_clock, flow_half_word_clock
     - 1,332 ps and 666 ps
     - routed layout
     - at most 1,333.4 and 666.7 ps
     - met

The project's own rows. Each row named ``*_wire2x`` holds the figure of the specification's row of the same stem to
the same limit with every estimated wire capacitor doubled. The adaptation, direction and opening rows at wire 2 read
bench ``lane`` at wire 2, which fits the model there, trains the logic from codes 0 and 31 and at +300 and -300 ppm,
and runs the direction check beside its transistor deck. Bench ``blocks`` runs at wire 1 only. The ``short_*`` rows
judge adaptation on the short assembly, whose balance lies inside the CTLE's range (see the short assembly below).

.. list-table::
   :header-rows: 1

   * - row
     - worst figure, and where
     - source
     - limit
     - status
   * - best_code_range
     - 31 at tt, ss and ff
     - model
     - 3 to 28
     - missed, out of reach, pending
   * - swing_code_low, swing_code_low_wire2x
     - 0 at tt, ss and ff
     - model and RTL
     - at least 1
     - missed, pending
   * - swing_code_high, swing_code_high_wire2x
     - 1 at ss (0 at tt and ff, and 0 at every corner with wire 2)
     - model and RTL
     - at most 6
     - met
   * - short_balance
     - CTLE code 15 at tt and ff, 16 at ss
     - model, noise- and offset-free
     - 6 to 25
     - met
   * - short_adapt_from_code0, short_adapt_from_code31
     - 8 and 6 codes at ss (0 and 1 at tt, 0 and 0 at ff)
     - model and RTL
     - at most 2 codes
     - missed, pending
   * - short_adapt_words
     - 7,048 words at ff (5,422 at ss, 6,506 at tt)
     - model and RTL
     - at most 20,000
     - met
   * - short_eye_share
     - 94.7 % at ss (99.1 at tt, 99.7 at ff)
     - model and RTL
     - at least 95 %
     - missed, pending
   * - short_swing_code_low
     - 0 at ff (1 at tt, 3 at ss)
     - model and RTL
     - at least 1
     - missed, pending
   * - short_swing_code_high
     - 3 at ss (1 at tt, 0 at ff)
     - model and RTL
     - at most 6
     - met
   * - subamp_pole, subamp_pole_wire2x
     - 4.23 GHz at ss and 105 C (4.21 with wire 2)
     - schematic
     - at least 15 GHz
     - missed, out of reach, pending
   * - stage_pole, stage_pole_wire2x
     - 12.9 GHz at ss and 105 C (12.5 with wire 2)
     - schematic
     - at least 9 GHz
     - met
   * - ls_boost_drop
     - 0.81 dB at ss and -40 C (0.71 at 105 C)
     - schematic
     - at most 1 dB
     - met
   * - ls_boost_drop_adapted
     - 0.71 dB at ss and 105 C at the adapted code 31 (0.66 with wire 2)
     - schematic
     - at most 1 dB
     - met
   * - ls_boost_drop_adapted_cold
     - 1.10 dB at ss and -40 C at the adapted code 18
     - schematic
     - at most 1 dB
     - missed, pending
   * - headroom, headroom_cold
     - -220.0 mV at ss and 105 C (-158.1 at -40 C)
     - schematic
     - at least 50 mV
     - missed, pending
   * - detector_direction, detector_direction_wire2x
     - 0 of 2 decisions at code 27 point away from the best eye at 31, at tt, ss and ff
     - schematic detector split, model best eye
     - 0
     - met
   * - detector_direction_decisions
     - 2 at tt, ss and ff
     - schematic
     - at least 2
     - met
   * - pi_crossing_jump
     - 1.75 codes at ss and 105 C (1.59 at -40 C)
     - schematic
     - at most 2 codes
     - met
   * - divider_alignment, divider_releases
     - 0 misaligned in 8 releases at tt, ss and ff, edge lag 31.8 to 37.0 ps
     - schematic
     - 0, at least 8
     - met
   * - return_loss_wire2x
     - 13.60 dB at ss
     - schematic
     - at least 10 dB
     - met
   * - boost_code0_wire2x
     - 3.81 dB at ss and -40 C (3.62 at 105 C)
     - schematic
     - at most 4 dB
     - met
   * - boost_code31_wire2x
     - 12.13 dB at ss and 105 C (14.79 at -40 C)
     - schematic
     - at least 12 dB
     - met
   * - sampler_resolve_wire2x
     - 52.6 ps at ss and 105 C (43.2 at -40 C)
     - schematic
     - at most 60 ps
     - met
   * - sampler_wrong_wire2x, sampler_draws_wire2x
     - 0 wrong decisions over 30 draws
     - schematic
     - 0, at least 30
     - met
   * - pi_step_wire2x, pi_monotonic_wire2x
     - 2.81 degrees, 0 reversals
     - schematic
     - 2.52 to 3.08 degrees, 0
     - met
   * - pi_inl_wire2x
     - 4.79 degrees at ss and 105 C
     - schematic
     - at most 15 degrees
     - met
   * - pi_crossing_jump_wire2x
     - 1.79 codes at ss and 105 C
     - schematic
     - at most 2 codes
     - met
   * - adapt_from_code0_wire2x, adapt_from_code31_wire2x
     - 0 and 1 codes at ss (0 at tt and ff)
     - model and RTL
     - at most 2 codes
     - met against the end stop
   * - adapt_words_wire2x
     - 9,216 words at ss
     - model and RTL
     - at most 20,000
     - met
   * - opening_1e12_wire2x
     - 0.485 UI at ff (0.485 to 0.617)
     - model and RTL
     - at least 0.25 UI
     - met
   * - model_eye_height_wire2x, model_eye_width_wire2x
     - 18.1 % at ss, 10.0 % at ff
     - model against schematic
     - at most 20 %
     - met
   * - divider_alignment_wire2x
     - 0 misaligned, edge lag 19.8 ps at ss (19.8 to 32.5)
     - schematic
     - 0
     - met

The adaptation rows pass only against the end stop. The load-coded CTLE gives its best eye through the 14 dB cable
at code 31, the top of its range, at tt, ss and ff, so adaptation from either end reaches code 31 at wire 1 and code
30 or 31 at wire 2, and the code error is 0 or 1. The rows will judge a real optimum only once ``best_code_range``
holds. ``make crossed`` on the sources of commit edff466 shows what happens when the optimum moves: at ff with slow
passives the best eye lies at code 26, and adaptation lands 17 codes from it (crossed corners page). The short
assembly's rows judge the landing against a balance inside the range, and miss at ss.

A PRBS7 run of 264 bits shows that the transistor lane works at that corner. It proves no low error rate, and
ngspice's devices carry no noise in transient. The statistical opening and the million-bit run through the 17 dB
cable are model figures.

Margins at wire 1 and wire 2
----------------------------

Every margin at each corner, at wire 1 and with every estimated wire capacitor doubled, as printed by
``scripts/margin_table.py`` from the run folder of the same CI run (schematic, except the rows marked model). The lane
at ss and -40 C runs at wire 1 only. The script reads the model's opening and code error from bench ``blocks`` at wire
1 and from bench ``lane`` at wire 2, and neither prints them at ss and -40 C, so that column shows none. At ss and -40 C
the logic settled at CTLE code 18 and swing code 1, where the early data sampler margin is 9.1 ps and the model's eye
errors are 36.5 and 23.1 % (no row judges the model there). In the second table the CTLE's boost comes from bench
``ctle`` in the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, wire 1
     - tt, wire 2
     - ss, wire 1
     - ss, wire 2
     - ff, wire 1
     - ff, wire 2
     - ss, -40 C, wire 1
   * - PRBS7 errors in bits
     - 0 in 264
     - 0 in 264
     - 0 in 264
     - 0 in 264
     - 0 in 264
     - 0 in 264
     - 0 in 264
   * - CTLE eye height
     - 116.2 mV
     - 116.6 mV
     - 124.3 mV
     - 124.4 mV
     - 98.0 mV
     - 98.1 mV
     - 114.9 mV
   * - CTLE eye width
     - 0.810 UI
     - 0.810 UI
     - 0.825 UI
     - 0.826 UI
     - 0.746 UI
     - 0.747 UI
     - 0.718 UI
   * - data sampler margin, early
     - 22.6 ps
     - 21.9 ps
     - 15.1 ps
     - 15.3 ps
     - 18.1 ps
     - 17.0 ps
     - 9.1 ps
   * - data sampler margin, late
     - 44.3 ps
     - 45.0 ps
     - 52.9 ps
     - 52.7 ps
     - 43.5 ps
     - 44.9 ps
     - 50.4 ps
   * - smallest demux setup margin
     - 78.2 ps
     - 76.0 ps
     - 76.9 ps
     - 76.6 ps
     - 78.4 ps
     - 80.2 ps
     - 78.3 ps
   * - smallest demux hold margin
     - 24.1 ps
     - 29.4 ps
     - 32.1 ps
     - 39.6 ps
     - 18.6 ps
     - 22.3 ps
     - 28.8 ps
   * - model error, eye height
     - 17.8 %
     - 17.7 %
     - 18.0 %
     - 18.1 %
     - 1.8 %
     - 2.0 %
     - 36.5 %
   * - model error, eye width
     - 8.9 %
     - 8.8 %
     - 5.5 %
     - 5.3 %
     - 10.0 %
     - 10.0 %
     - 23.1 %
   * - opening at 1e-12 (model)
     - 0.614 UI
     - 0.617 UI
     - 0.633 UI
     - 0.615 UI
     - 0.488 UI
     - 0.485 UI
     - not run
   * - adapted code error from 0 and 31 (model)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 1
     - 0, 0
     - 0, 0
     - not run

The data sampler margin is the distance from the sampling clock edge to the nearest limiter-output crossing, on the
early and the late side. The demux margins are the smallest setup and hold over the four handovers of each of the four
demultiplexers (``demux_*`` figures of bench ``lane``).

.. list-table::
   :header-rows: 1

   * - figure
     - ss, -40 C, wire 1
     - ss, -40 C, wire 2
     - ss, 105 C, wire 1
     - ss, 105 C, wire 2
   * - sampler resolve time
     - 33.9 ps
     - 43.2 ps
     - 41.2 ps
     - 52.6 ps
   * - sampler wrong decisions
     - 0
     - 0
     - 0
     - 0
   * - interpolator average step
     - 2.81 degrees
     - 2.81 degrees
     - 2.81 degrees
     - 2.81 degrees
   * - interpolator INL
     - 1.43 degrees
     - 1.43 degrees
     - 4.92 degrees
     - 4.79 degrees
   * - interpolator reversals
     - 0
     - 0
     - 0
     - 0
   * - edge jump at a quadrant crossing
     - 1.59 codes
     - 1.66 codes
     - 1.75 codes
     - 1.79 codes
   * - CTLE boost at code 0
     - 3.72 dB
     - 3.81 dB
     - 3.54 dB
     - 3.62 dB
   * - CTLE boost at code 31
     - 14.85 dB
     - 14.79 dB
     - 12.17 dB
     - 12.13 dB

With doubled wires the slow corner's resolve time grows by 9 to 11 ps and keeps 7.4 ps to its limit. The word-latch
hold is the smallest demux margin everywhere, least at ff (18.6 ps).

Lane at every corner
--------------------

Bench ``lane`` in the same CI run, at the codes that the logic found from code 0 at 0 ppm (schematic, except the model
sampler margins).

.. list-table::
   :header-rows: 1

   * - corner
     - CTLE, swing, PI code
     - model sampler margin early, late
     - energy
   * - tt
     - 31, 0, 104
     - 31.5, 42.0 ps
     - 1.060 pJ/bit
   * - ss
     - 31, 0, 26
     - 26.5, 46.0 ps
     - 0.794 pJ/bit
   * - ff
     - 31, 0, 111
     - 29.4, 39.0 ps
     - 1.479 pJ/bit
   * - ss, -40 C
     - 18, 1, 89
     - 26.6, 47.0 ps
     - 0.796 pJ/bit
   * - tt, wire 2
     - 31, 0, 100
     - 31.2, 42.2 ps
     - 1.067 pJ/bit
   * - ss, wire 2
     - 31, 0, 21
     - 26.8, 45.7 ps
     - 0.802 pJ/bit
   * - ff, wire 2
     - 31, 0, 109
     - 29.5, 39.0 ps
     - 1.487 pJ/bit

The interpolator code of the edge slice is 32 above the data slice's. At ss and -40 C the logic settled at CTLE code
18 and swing code 1 after 5,964 words, where the run of edff466 settled at code 21 and swing code 2 after 9,758 words.
Bench ``lane`` at wire 1 prints no best-eye code, so this run does not say how far code 18 lies from the best eye
there. ``make crossed`` on the sources of commit edff466 put the best eye at ss and -40 C at code 30, with the model's
detector pointing away from it below (crossed corners page). At every other corner the training from code 0 leaves
the swing at code 0, because the CTLE's low band at code 31 (155 to 180 mVppd on the model) lies under the limiter's
smallest swing of 198 mVppd at tt (185 mVppd at ss and 211 mVppd at ff). From code 31 at ss the swing settled at code
1 (bench ``blocks``), which ``swing_code_high`` holds.

The eyes at the CTLE output and at the sampler input are in ``doc/plots/lane_eye_tt.png``, ``lane_eye_ss.png`` and
``lane_eye_ff.png``, drawn by ``scripts/plot_lane_eye.py`` from the waveforms of bench ``lane`` at each corner
(schematic). The training trace, ``doc/plots/training_tt.png`` (``scripts/plot_training.py``), shows the CTLE and
swing codes against words from code 0 and from code 31 on the model, from bench ``blocks`` at tt. Drawn again from the
folders of this run, the eyes and the training trace match the committed images pixel for pixel. The bathtub,
``doc/plots/bathtub_tt.png`` (``scripts/plot_bathtub.py``), gives the model's error rate against sampling phase at +300
and -300 ppm from the CDR's phase histograms of bench ``blocks`` at tt in the two-core CI run of commit edff466, whose
opening at +300 ppm was 0.611 UI against 0.614 UI in this run.

Headroom through the cable
--------------------------

Bench ``lane`` prints the least Vds - Vdsat (Vsd less the magnitude of Vdsat for a PMOS) of every tail current source and input device
of the CTLE, its Miller sub-amplifiers and the limiter, the offset loop's transconductor included. The list is
``DEVICES`` in ``benches/headroom.py``, and the bench finds each device's drain and source nets in the netlist that it
simulates. BSIM-CMG reports the saturation voltage as the operating-point value ``vdssat``, which the decks save beside
the drain and source voltages. la_last's always-on switch ``nswfix`` and its DAC switches ``ntail0p`` to ``ntail2n`` are
left out, because they run in triode whenever they are on. The least is taken over the data after the cable's flight
in three runs:

.. list-table::
   :header-rows: 1

   * - column
     - run
     - span
   * - code 0, code 31
     - the CTLE and limiter transient of the block runs (``blocks_ctle_tran``)
     - each code's half, from the arrival of its first bit
   * - adapted
     - the transistor lane deck (``lane``), at the CTLE code that the logic reached
     - the compared bits

The bench logs a table of every device in each run and the device that sets each least. It prints
``headroom_code0_mv``, ``headroom_code31_mv``, ``headroom_adapted_mv`` and ``headroom_mv``, the least of the three, which rows
``headroom`` (ss at 105 C) and ``headroom_cold`` (ss at -40 C) hold to at least 50 mV. A listed device that the netlist
lacks, or a vector that the simulator did not report, stops the bench with the device and the run named.

Bench ``lane`` at ss and at ss and -40 C in the same CI run gave these least values in mV, each the smallest of its
group (schematic, 14 dB cable, wire 1):

.. list-table::
   :header-rows: 1

   * - devices
     - code 0, 105 C
     - code 31, 105 C
     - adapted 31, 105 C
     - code 0, -40 C
     - code 31, -40 C
     - adapted 18, -40 C
   * - CTLE tails
     - 27.5
     - 23.8
     - 23.6
     - 26.0
     - 23.7
     - 24.2
   * - CTLE stage 1 inputs
     - -116.4
     - -120.2
     - -120.5
     - -89.7
     - -94.1
     - -94.5
   * - CTLE stage 2 inputs
     - 33.8
     - 14.8
     - 14.9
     - 61.9
     - 13.6
     - 51.9
   * - Miller sub-amplifier NMOS
     - 47.5
     - -70.9
     - -90.8
     - 56.3
     - -86.2
     - -13.3
   * - Miller sub-amplifier PMOS
     - -8.9
     - -193.8
     - -220.0
     - 60.8
     - -158.1
     - -7.0
   * - limiter tails and DAC sources
     - 93.5
     - 96.3
     - 104.6
     - 117.1
     - 126.3
     - 130.3
   * - limiter stage 1 inputs
     - 12.7
     - -21.3
     - -21.2
     - 36.0
     - -31.4
     - 17.5
   * - limiter stage 2 and 3 inputs
     - -81.1
     - -85.8
     - -85.7
     - -52.4
     - -50.0
     - -49.2
   * - limiter output stage inputs
     - -55.8
     - -57.2
     - -56.0
     - -14.3
     - -17.8
     - -12.4
   * - offset loop pair
     - 36.1
     - 15.5
     - 14.6
     - 68.3
     - 44.2
     - 58.8

Both rows miss: ``headroom_mv`` is -220.0 mV at 105 C and -158.1 mV at -40 C, set by ``xctle.xmiller1.nsubpn`` at code
31. Each CTLE stage has a tail below 30 mV in every run, and the first CTLE stage's inputs run in triode on data.
The limiter's tails keep at least 93.5 mV, while its inputs from the second stage on run in triode on data. No
circuit has been changed for these rows. The same bench at tt and ff prints -165.1 and -100.5 mV.

Detector direction through the cable
------------------------------------

Bench ``blocks`` at wire 1, and bench ``lane`` at wire 2 beside its transistor deck, check that the transistor
detector steers the CTLE loop towards the best eye. After the fit and the trainings each runs the transistor CTLE and
limiter through the cable (``blocks_direction``) at the model's best-eye code minus and plus 4, kept inside the range,
with the best code itself left out, at the swing code that adaptation reached. Each code holds for 24 bits to settle
and then one PRBS7 period. The detector's short-run split turns each period into decisions: the high-pass filter of
each path from its own port (``detector_sim.path_responses``), the rectifier's gain and time constant and the worst
offset of the draws, as the model uses them. Eight decisions from rest, the swap alternating as ``rx_adapt``
alternates it, leave the settled pair, which is judged. Rows ``detector_direction`` and ``detector_direction_wire2x``
count the decisions that step away from the best eye, and ``detector_direction_decisions`` the decisions judged. A run
that ends before its window stops the bench and names ``blocks_direction``.

In the same CI run the best eye sat at code 31 everywhere, so only code 27 was judged (schematic detector split at the
model's best-eye code, bench ``blocks`` at wire 1 and bench ``lane`` at wire 2):

.. list-table::
   :header-rows: 1

   * - corner
     - settled high-pass difference at code 27, transistors
     - the model's
     - worst offset
     - steps
   * - tt
     - -7.87 mV
     - -6.57 mV
     - +2.22 mV
     - up, up
   * - ss
     - -3.28 mV
     - -3.43 mV
     - +2.58 mV
     - up, up
   * - ff
     - -16.49 mV
     - -15.49 mV
     - +1.86 mV
     - up, up
   * - tt, wire 2
     - -5.84 mV
     - -4.84 mV
     - +2.22 mV
     - up, up
   * - ss, wire 2
     - -2.43 mV
     - -2.53 mV
     - +2.92 mV
     - up, up
   * - ff, wire 2
     - -12.13 mV
     - -11.35 mV
     - +1.86 mV
     - up, up

A decision compares the change from the az phase to the swapped phase, about twice the settled difference, with the
offset, so at ss with wire 2 the margin is 1.9 mV. The direction run took 20 to 24 CPU s a bench run. ``make crossed``
judged both sides where the best eye moves inside the range (crossed corners page).

Supply current at the typical corner
------------------------------------

Each block group of ``rx_lane.sp`` draws its supply through its own zero-volt monitor, and bench ``lane`` at tt in the
same run averaged each over the compared bits (schematic).

.. list-table::
   :header-rows: 1

   * - block
     - current
     - plan
   * - CTLE, both stages with their Miller sub-amplifiers
     - 8.53 mA
     - 9.0 mA
   * - limiter, four stages and offset loop
     - 4.79 mA
     - 5.3 mA
   * - detector, held in auto-zero as the lane deck drives it
     - 0.08 mA
     - 0.8 mA
   * - clock buffers, interpolator slices and CML-to-CMOS
     - 3.95 mA
     - 6.4 mA
   * - samplers
     - 0.20 mA
     - 0.8 mA
   * - dividers, reset retimer and demultiplexers
     - 0.12 mA
     - 2.0 mA
   * - bias
     - 0.42 mA
     - 0.3 mA
   * - pad tap of rx_term
     - 0.05 mA
     - 
   * - bench reference current and the rest
     - 0.02 mA
     - 
   * - whole lane
     - 18.15 mA, 1.060 pJ/bit
     - 30.9 mA, 1.8 pJ/bit

The CTLE draws 8.53 mA on data at code 31, against 8.75 mA at its operating point in bench ``ctle`` at tt.

Model and logic at each corner
------------------------------

Bench ``blocks`` at wire 1 and bench ``lane`` at wire 2 in the same run (model and RTL). Bench ``lane`` does not
train on the 17 dB cable.

.. list-table::
   :header-rows: 1

   * - corner
     - best-eye code, 14 and 17 dB
     - adapted CTLE and swing codes from 0, from 31
     - adapt words
     - opening at +300, -300 ppm
     - 17 dB: codes and words from its preset
     - errors through 17 dB
   * - tt
     - 31, 31
     - 31 and 0, 31 and 0
     - 6,506
     - 0.614, 0.630 UI
     - 31 and 0 in 4,338
     - 0 in 999,744
   * - ss
     - 31, 31
     - 31 and 0, 31 and 1
     - 6,506
     - 0.639, 0.633 UI
     - 31 and 0 in 4,880
     - 0 in 999,744
   * - ff
     - 31, 31
     - 31 and 0, 31 and 0
     - 6,506
     - 0.491, 0.488 UI
     - 31 and 0 in 4,338
     - 0 in 999,744
   * - tt, wire 2
     - 31, not run
     - 31 and 0, 31 and 0
     - 6,506
     - 0.617, 0.640 UI
     - not run
     - not run
   * - ss, wire 2
     - 31, not run
     - 31 and 0, 30 and 0
     - 9,216
     - 0.636, 0.615 UI
     - not run
     - not run
   * - ff, wire 2
     - 31, not run
     - 31 and 0, 31 and 0
     - 6,506
     - 0.485, 0.490 UI
     - not run
     - not run

The 17 dB cable is trained from its preset at the reset value (CTLE 31, swing 0), and adaptation from it reaches those
codes at tt, ss and ff, so the 14 dB and 17 dB presets keep their reset values. Bench ``logic`` (no corner, RTL in
Icarus around the model at nominal parameters) ran 25 cases with no failure. Among them, one gives the three presets
unlike codes, reads each back and checks that each is held as the fixed codes with adaptation off, and one writes 3 to
CABLE and checks that it reads back as the 14 dB cable, runs that preset and sets ``cable_unknown`` until a cable is
named. Others check that every CTLE code step moves exactly one thermometer line and that the swing modulator goes on
dithering around its held level after the freeze.

Short assembly
--------------

The short assembly (``coax_short`` in ``channel/coax.sp``, 0.35 m of the same ladder and connectors, 5.00 dB at 6 GHz
in bench ``channel``) is the cable on which the detector balances inside the CTLE's range. Its length was chosen once
on the model, before any row judged it, with ``scripts/short_assembly_length.py``. The script took the fitted models of
bench ``blocks`` at tt, ss and ff (``signoff sim`` runs on commit f8a98a1), ran each run's cable AC deck again with the
17 dB cable replaced by legs of each candidate length, and searched the joint balance of the two loops with the model
of commit 8f98b4e (the swing on quarter codes, noise- and offset-free). The losses are those of hand AC runs of the
cable alone. 0.35 m puts the balance nearest the middle of codes 6 to 25 at every corner.

.. list-table::
   :header-rows: 1

   * - length
     - balance, CTLE code and swing, at tt
     - at ss
     - at ff
     - best-eye code at tt, ss, ff
   * - 0.25 m (3.62 dB)
     - 10, 2.00
     - 7, 2.75
     - 11, 0.50
     - 6, 0, 11
   * - 0.30 m (4.26 dB)
     - 12, 1.50
     - 13, 2.25
     - 13, 0.25
     - 16, 3, 20
   * - 0.35 m (5.00 dB)
     - 15, 1.25
     - 16, 1.75
     - 15, 0.00
     - 29, 4, 17
   * - 0.40 m (5.65 dB)
     - 17, 1.00
     - 21, 1.50
     - 18, 0.00
     - 28, 31, 31
   * - 0.45 m (6.42 dB)
     - 19, 0.50
     - 22, 1.00
     - 21, 0.00
     - 31, 31, 31

The eye against code is flat on this cable (over codes 4 to 31 it stays within 4.7 % of the best at tt, 5.3 % at ss
and 18.8 % at ff in bench ``blocks`` of the CI run below), so its best code jumps between the ends of the plateau
with the length while the balance moves smoothly. The rows therefore judge the
balance, the landing's distance from it and the eye at the landing as a share of the best eye, and never the best-eye
code. ``doc/plots/eye_against_code.png`` shows the model eye against code for the three cables at tt, ss and ff.

Bench ``blocks`` in the same CI run trained the logic on the short assembly from codes 0 and 31 at 0 ppm (model and
RTL):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - balance, CTLE code and swing
     - 15, 1.25
     - 16, 1.75
     - 15, 0.00
   * - best-eye code, best eye
     - 29, 180.3 mV
     - 4, 174.2 mV
     - 17, 171.5 mV
   * - landing from code 0: CTLE, swing, words
     - 15, 1, 5,964
     - 24, 3, 5,422
     - 15, 0, 7,048
   * - landing from code 31: CTLE, swing, words
     - 14, 1, 6,506
     - 22, 3, 5,422
     - 15, 0, 7,048
   * - codes from the balance, from 0 and 31
     - 0, 1
     - 8, 6
     - 0, 0
   * - codes from the best eye, from 0 and 31
     - 14, 15
     - 20, 18
     - 2, 2
   * - eye at the landing, share of the best, from 0 and 31
     - 99.1 %, 99.3 %
     - 94.7 %, 95.7 %
     - 99.7 %, 99.7 %
   * - CTLE low band at the landing from code 0
     - 215.0 mVppd
     - 208.1 mVppd
     - 208.9 mVppd
   * - smallest limiter swing (code 0)
     - 198.3 mVppd
     - 185.2 mVppd
     - 210.7 mVppd

The balance row holds at every corner, and adaptation lands on the balance at ff and within one code of it at tt. At
ss the swing loop settles at code 3, above the joint balance's 1.75, and the high-pass balance rises with the swing,
so the CTLE loop follows it to codes 24 and 22 and the eye at the landing from code 0 falls to 94.7 % of the best.
This is the coupling of the two loops that the design review sets out (findings 51 and 56). At ff the low band at the
landing lies under the smallest swing, so the swing code stays at 0. The rows that miss stand in ``signoff/pending``.
The short assembly's preset resets to the landing at tt, CTLE code 15 and swing code 1.

``make lane-short`` ran bench ``lane`` at tt and 25 C through the short assembly on commit 2fdf562, at the codes and
phase that the logic found there from code 0 (CTLE 15, swing 1, phase 94 after 5,964 words):

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - PRBS7 errors
     - 0 in 264 bits
     - schematic
   * - CTLE-output eye
     - 169.1 mV, 0.938 UI
     - schematic
   * - data sampler margin, early and late
     - 26.4 ps, 51.4 ps
     - schematic
   * - model's CTLE-output eye
     - 189.7 mV, 0.971 UI
     - model
   * - model agreement, height and width
     - 12.2 %, 3.5 %
     - model against schematic

The deck trimmed the cable's line by one word (16 UI) and bounded the flight at 0.68 ns (the model's flight was
0.42 ns). The bench took 351 CPU s and 4.6 minutes of wall time on six cores beside the CI run, the deck 235 CPU s.
The lane's rows are set for the 14 dB cable and are not judged on this run.

Through the 17 dB cable on transistors
--------------------------------------

``make lane17`` ran bench ``lane`` at tt and 25 C through the 17 dB cable, on the sources of commit edff466 on
2026-12-23, at the codes that the logic found on that run's model from the 17 dB preset.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - codes from the 17 dB preset (CTLE, swing, phase)
     - 31, 0, 30 after 4,338 words
     - model and RTL
   * - PRBS7 errors
     - 0 in 264 bits
     - schematic
   * - CTLE-output eye
     - 96.4 mV, 0.729 UI
     - schematic
   * - data sampler margin, early and late
     - 16.3 ps, 43.6 ps
     - schematic
   * - model agreement, height and width
     - 13.4 %, 17.8 %
     - model against schematic

The run printed the lane's rows too, but those rows are set for the 14 dB cable and are not judged here. The whole
bench took 388 CPU s and 313 s of wall time on six cores beside the CI run of the same commit, the lane deck 271 CPU
s. The run of commit 16b11a6 printed the same figures, and so did ``make lane17`` on the sources of commit f24388b, whose deck trims its line by the cable's own length (352 CPU s for the bench, 230 for the deck). The
model's million-bit run through the same cable is bench ``blocks``' ``errors_17db`` row.

Sampler and interpolator
------------------------

The interpolator's smallest and largest steps were 2.32 and 3.99 degrees at ss and -40 C, and 1.98 and 4.70 degrees
at ss and 105 C, and one lap of 128 codes came to 359.8 to 360.3 degrees at both wires. Each slice cancels the gate
coupling of a pair that carries no weight with a replica pair at the same bias, which holds the edge jump at a
quadrant crossing under 2 codes at every corner and crossing (see the design failures, clock path).

While the sampler clock is low, the held output drooped from 0.70 V to about 0.58 V at tt and 105 C, by charge
sharing with the demux's first-stage pass gate while only the 1-fin keepers hold q (hand run of bench ``sampler``). It
is not counted in the resolve time, and the lane's demux margins above include it.

Typical figures from hand runs
------------------------------

The limiter's swing DAC gives 198 to 295 mVppd at tt (fitted in bench ``blocks`` at tt in the same CI run). The detector draws
0.2 mA with its comparators clocked (block-level hand simulation at tt, schematic).
