Results
=======

Every figure on this page comes from one run, unless a row says otherwise: ``.ci/run`` on a clean clone of commit
5ef23fc, limited to two cores (``taskset -c 0,1``) with an empty HOME, on 2026-12-24, which ran ``signoff run
signoff/beicap_rx.toml`` with every bench at every corner, the four planted faults and 431 pytest cases. It ended
``SIGNOFF OPEN`` (exit 0) after 1 hour 39 minutes 4 s of wall time and 190.4 CPU minutes (run time page), with every
missed row listed in ``signoff/pending``. A spec run on six cores of commit 191e202 (runs page), before every landing
was stepped, printed the same figure for every row but the short assembly's at ss and ff. Silicon figures are
schematic simulations in ngspice with junction areas and estimated wire loads. Nothing is extracted. Figures marked
model come from the link model fitted in the same bench run, and the flow figures from the routed logic. The cables
are bench models. ``doc/datasheet.rst`` gives every row at each corner from the same run, in tables that
``scripts/datasheet_tables.py`` writes from its run folder.

The transistor circuits are those of commit ba5f115. Since the two-core CI run of commit 2fdf562, which gave this page
its figures before, the link model takes the CTLE's large-signal response in frequency from a stepped-code transient
through each cable that it trains on, in place of one large-signal factor a code (link model page, CTLE at large
signal). The same stepped run now serves the headroom table at codes 0 and 31 and the detector's direction check.
Against that run the rows moved in these places: the model's openings and its eye against the transistors', the
swing that adaptation reaches at ss, the lane at ss and -40 C, which now trains to CTLE code 28, the headroom at -40 C,
the short assembly's balance, landings and swing, and the new rows of the high-band agreement and the short assembly's
large-signal drop.

CTLE in the lane's load
-----------------------

Bench ``ctle``, the model's CTLE runs in benches ``blocks`` and ``lane`` and bench ``lane``'s boost decks load the
CTLE with the whole limiter and the detector, as the lane does, and the Miller sub-amplifiers take 30 fF gate
couplings (blocks page, design failures). These rows moved against the switched-segment runs below, in ``signoff
sim`` of benches ``ctle`` and ``blocks`` at tt, ss and ff and of bench ``lane`` at ss on commit 35ff0d4:

.. list-table::
   :header-rows: 1

   * - rows
     - before (table below, or as named)
     - lane's load, 30 fF couplings
   * - boost_code31, boost_code0 at ss (wire 2)
     - 12.204 (12.16) and 3.764 (3.851) dB
     - 12.202 (12.126) and 3.48 (3.534) dB
   * - boost_step_min to boost_step_max at tt, ss, ff
     - 0.206 to 0.518, 0.214 to 0.427, 0.112 to 0.520 dB
     - 0.221 to 0.548, 0.205 to 0.438, 0.126 to 0.568 dB
   * - ls_boost_drop at ss, 105 and -40 C
     - 0.706 and 0.815 dB (sim 0190971)
     - 0.847 and 1.134 dB, missed at -40 C
   * - subamp_pole at ss
     - 4.285 GHz
     - 4.294 GHz
   * - short_balance at tt, ss, ff
     - 12, 6, 25
     - 13, 8, 25
   * - short_adapt_from_code0 and _code31 at tt, ss, ff
     - 1 and 1, 9 and 5, 1 and 0
     - 2 and 2, 7 and 3, 1 and 2
   * - opening_1e12 at tt, ss, ff
     - 0.474 UI at ff, the least
     - 0.544, 0.533, 0.494 UI
   * - lane at ss, 105 and -40 C
     - trained to codes 30 and 24, PRBS7 with no error (sim 47b7321)
     - trained to codes 30 and 22, PRBS7 with no error in 264 bits, CTLE eye 124.8 and 150.3 mV
   * - headroom, headroom_cold
     - -216.6 and -181.3 mV
     - -231.7 and -194.4 mV
   * - ls_boost_drop_adapted_cold
     - -0.41 dB at code 24 (sim 47b7321)
     - -0.512 dB at code 22 (0.699 dB at code 30 at 105 C)

Switched-segment CTLE
---------------------

Since that run the CTLE takes its load code from 31 switched segments (blocks page), and the rest of this page still
gives the figures of the triode shunt. The rows that moved were run again one bench at a time with ``signoff sim``
(runs page), and ``signoff/pending`` holds the open rows of those runs:

.. list-table::
   :header-rows: 1

   * - rows
     - triode shunt, CI 5ef23fc
     - switched segments
     - run
   * - boost_code31, boost_code0 at ss (wire 2)
     - 12.17 (12.13) and 3.72 (3.81) dB
     - 12.204 (12.16) and 3.764 (3.851) dB
     - bench ``ctle``, 27c9086
   * - boost_step_min to boost_step_max at tt, ss, ff
     - 0.200 to 0.472, 0.121 to 1.09, 0.034 to 0.344 dB
     - 0.206 to 0.518, 0.214 to 0.427, 0.112 to 0.520 dB
     - bench ``ctle``, 27c9086 and 7837be0
   * - best_code_range at tt, ss, ff
     - 31, 31, 31
     - 31, 30, 31
     - bench ``blocks``, 27c9086
   * - ls_boost_drop_adapted_cold
     - 1.57 dB at code 28
     - -0.41 dB at code 24
     - bench ``lane`` at ss, 47b7321
   * - detector_direction at ss (wire 2)
     - 0 (0)
     - 2 (2), code 31 judged above the best eye at 30
     - bench ``blocks`` and ``lane`` at ss, 27c9086
   * - short_balance at tt, ss, ff
     - 18, 14, 30
     - 12, 6, 25
     - bench ``blocks``, 27c9086
   * - short_adapt_from_code0 and _code31 at tt, ss, ff
     - 3 and 1, 1 and 13, 1 and 0
     - 1 and 1, 9 and 5, 1 and 0
     - bench ``blocks``, 27c9086
   * - headroom, headroom_cold
     - -220.0 and -181.3 mV
     - -216.6 and -181.3 mV
     - bench ``lane`` at ss, 47b7321
   * - energy at tt
     - 1.060 pJ/bit
     - 1.059 pJ/bit
     - ``make lane``, 7837be0

The open rows below are those of the run of commit 5ef23fc.

Open rows
---------

The run's spec group held 79 of 91 items (5,043 s), and all four planted faults were caught (834 s). The twelve open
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
     - -220.0 mV at ss and 105 C and -181.3 mV at -40 C, against at least 50 mV
     - the first Miller sub-amplifier's PMOS at code 31 and the first CTLE stage's inputs run in triode on data, and
       every CTLE tail has under 30 mV (no circuit has been changed for the rows)
   * - ls_boost_drop_adapted_cold
     - 1.57 dB at ss and -40 C at the adapted code 28, against at most 1 dB
     - the partly-on shunt compresses the isolated bit at mid codes, so the large-signal boost at code 28 is 1.48 dB
       against 3.05 dB linear (design review, rows 45 and 59)
   * - short_balance
     - CTLE code 30 at ff, against 6 to 25
     - the model's high band now follows the CTLE at large signal at the codes around each landing, so the balance
       moved from 15, 16 and 15 to 18, 14 and 30; the short assembly's length was chosen on the earlier model
   * - short_adapt_from_code0, short_adapt_from_code31
     - 3 codes from the balance at tt from code 0 and 13 codes at ss from code 31, against at most 2
     - at ss the short assembly's high band is nearly flat in code around the balance, so from code 31 adaptation
       stops at code 27, near the best eye; at tt the design review's findings 51 and 56 (the low-pass decision's dead
       band and the two loops' reinforcement) give the likely cause, which no run here has taken apart
   * - short_swing_code_low
     - swing code 0 at tt and ff, against at least 1
     - the CTLE's low band at the landing, 195.1 mVppd at tt and 192.3 to 195.9 mVppd at ff, lies under the smallest swing

A row that analysis and three recorded attempts show out of reach may stand at a release only with its out-of-reach
records, which the two pole rows and ``best_code_range`` carry. No release run was made on the load-coded CTLE. The
project's own items in ``signoff/pending`` (the stretch boost steps, the crossed corners, the ngspice tool item, the
offset draws' time step, the CI run time, the high-band agreement away from the landing, and the checks of the design
review that are not built yet, each named by its row of the design review) are printed by CI and judged by no bar.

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
     - 0.473 UI at ff (0.473 to 0.563)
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
     - 11.5 % at ss (3.0 to 11.5)
     - model against schematic
     - at most 20 %
     - met
   * - model_eye_width
     - 6.5 % at ff (4.2 to 6.5)
     - model against schematic
     - at most 20 %
     - met
   * - prbs_ss_cold, prbs_bits_ss_cold
     - 0 errors in 264 bits at ss and -40 C
     - schematic
     - 0 errors, at least 254 bits
     - met
   * - ctle_eye_height_ss_cold, ctle_eye_width_ss_cold
     - 108.7 mV and 0.763 UI at ss and -40 C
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
     - 0 at tt, ss and ff, at both wires
     - model and RTL
     - at most 6
     - met
   * - short_balance
     - CTLE code 30 at ff (18 at tt, 14 at ss)
     - model, noise- and offset-free
     - 6 to 25
     - missed, pending
   * - short_adapt_from_code0, short_adapt_from_code31
     - 3 and 1 codes at tt, 1 and 13 at ss (1 and 0 at ff)
     - model and RTL
     - at most 2 codes
     - missed, pending
   * - short_adapt_words
     - 8,132 words at tt (5,964 at ss, 6,506 at ff)
     - model and RTL
     - at most 20,000
     - met
   * - short_eye_share
     - 98.0 % at ss and ff (98.2 at tt)
     - model and RTL
     - at least 95 %
     - met
   * - short_swing_code_low
     - 0 at tt and ff (1 at ss)
     - model and RTL
     - at least 1
     - missed, pending
   * - short_swing_code_high
     - 1 at ss (0 at tt and ff)
     - model and RTL
     - at most 6
     - met
   * - ctle_hp_agreement
     - 0.012 codes at ff (0.002 at ss, under 0.001 at tt), the model's CTLE high-pass power less the transistors' at
       the judged landing through the 14 dB cable
     - model against schematic
     - at most 0.5 codes
     - met
   * - short_ctle_hp_agreement
     - 0.38 codes at tt (0.33 at ss, 0.02 at ff), the same through the short assembly
     - model against schematic
     - at most 0.5 codes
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
     - 1.57 dB at ss and -40 C at the adapted code 28
     - schematic
     - at most 1 dB
     - missed, pending
   * - short_ls_boost_drop_adapted
     - -0.61 dB at ss and 105 C through the short assembly at the adapted code 15
     - schematic
     - at most 1 dB
     - met
   * - short_ls_boost_drop_adapted_cold
     - -0.85 dB at ss and -40 C through the short assembly at the adapted code 5
     - schematic
     - at most 1 dB
     - met
   * - headroom, headroom_cold
     - -220.0 mV at ss and 105 C (-181.3 at -40 C)
     - schematic
     - at least 50 mV
     - missed, pending
   * - detector_direction, detector_direction_wire2x
     - 0 of 2 decisions at code 29 (28 at tt with wire 2) point away from the best eye at 31, at tt, ss and ff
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
     - 0 codes at tt, ss and ff
     - model and RTL
     - at most 2 codes
     - met against the end stop
   * - adapt_words_wire2x
     - 6,506 words at tt, ss and ff
     - model and RTL
     - at most 20,000
     - met
   * - opening_1e12_wire2x
     - 0.473 UI at ff (0.473 to 0.566)
     - model and RTL
     - at least 0.25 UI
     - met
   * - model_eye_height_wire2x, model_eye_width_wire2x
     - 11.6 % at ss, 6.5 % at ff
     - model against schematic
     - at most 20 %
     - met
   * - divider_alignment_wire2x
     - 0 misaligned, edge lag 19.8 ps at ss (19.8 to 32.5)
     - schematic
     - 0
     - met

The adaptation rows pass only against the end stop. The load-coded CTLE gives its best eye through the 14 dB cable
at code 31, the top of its range, at tt, ss and ff, so adaptation from either end reaches code 31 at both wires, and
the code error is 0. The rows will judge a real optimum only once ``best_code_range`` holds. ``make crossed`` on the
sources of commit edff466 shows what happens when the optimum moves: at ff with slow passives the best eye lies at
code 26, and adaptation lands 17 codes from it (crossed corners page). The short assembly's rows judge the landing
against a balance inside the range. The balance lies above the window at ff (code 27), and the landing lies 3 codes
from it at tt from code 0 and at ss from code 31.

A PRBS7 run of 264 bits shows that the transistor lane works at that corner. It proves no low error rate, and
ngspice's devices carry no noise in transient. The statistical opening and the million-bit run through the 17 dB
cable are model figures.

Margins at wire 1 and wire 2
----------------------------

Every margin at each corner, at wire 1 and with every estimated wire capacitor doubled, as printed by
``scripts/margin_table.py`` from the run folder of the same CI run (schematic, except the rows marked model). The lane
at ss and -40 C runs at wire 1 only. The script reads the model's opening and code error from bench ``blocks`` at wire
1 and from bench ``lane`` at wire 2, and neither prints them at ss and -40 C, so that column shows none. At ss and -40 C
the logic settled at CTLE code 28 and swing code 1, where the early data sampler margin is 14.2 ps and the model's eye
errors are 14.8 and 12.1 % (no row judges the model there). In the second table the CTLE's boost comes from bench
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
     - 108.7 mV
   * - CTLE eye width
     - 0.810 UI
     - 0.810 UI
     - 0.825 UI
     - 0.826 UI
     - 0.746 UI
     - 0.747 UI
     - 0.763 UI
   * - data sampler margin, early
     - 24.2 ps
     - 24.5 ps
     - 18.1 ps
     - 16.4 ps
     - 21.1 ps
     - 17.0 ps
     - 14.2 ps
   * - data sampler margin, late
     - 42.9 ps
     - 42.4 ps
     - 49.7 ps
     - 51.5 ps
     - 40.5 ps
     - 44.9 ps
     - 49.6 ps
   * - smallest demux setup margin
     - 76.6 ps
     - 74.1 ps
     - 76.3 ps
     - 76.3 ps
     - 79.7 ps
     - 80.2 ps
     - 78.3 ps
   * - smallest demux hold margin
     - 24.1 ps
     - 29.5 ps
     - 32.1 ps
     - 39.6 ps
     - 18.5 ps
     - 22.3 ps
     - 28.7 ps
   * - model error, eye height
     - 7.8 %
     - 7.8 %
     - 11.5 %
     - 11.6 %
     - 3.0 %
     - 2.5 %
     - 14.8 %
   * - model error, eye width
     - 5.1 %
     - 5.1 %
     - 4.2 %
     - 4.0 %
     - 6.5 %
     - 6.5 %
     - 12.1 %
   * - opening at 1e-12 (model)
     - 0.563 UI
     - 0.566 UI
     - 0.546 UI
     - 0.526 UI
     - 0.473 UI
     - 0.473 UI
     - not run
   * - adapted code error from 0 and 31 (model)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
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
hold is the smallest demux margin everywhere, least at ff (18.5 ps).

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
     - 31, 0, 105
     - 30.4, 40.5 ps
     - 1.060 pJ/bit
   * - ss
     - 31, 0, 28
     - 28.1, 43.5 ps
     - 0.794 pJ/bit
   * - ff
     - 31, 0, 112
     - 28.6, 37.6 ps
     - 1.479 pJ/bit
   * - ss, -40 C
     - 28, 1, 92
     - 24.8, 46.5 ps
     - 0.789 pJ/bit
   * - tt, wire 2
     - 31, 0, 102
     - 31.1, 39.8 ps
     - 1.068 pJ/bit
   * - ss, wire 2
     - 31, 0, 22
     - 27.6, 44.0 ps
     - 0.802 pJ/bit
   * - ff, wire 2
     - 31, 0, 109
     - 27.0, 39.2 ps
     - 1.487 pJ/bit

The interpolator code of the edge slice is 32 above the data slice's. At ss and -40 C the logic settled at CTLE code
28 and swing code 1 after 9,758 words, against code 18 and swing code 1 after 5,964 words in the two-core CI run of
commit 2fdf562. Bench ``lane`` at wire 1 prints no best-eye code, so this run does not say how far code 28 lies from
the best eye there. ``make crossed`` on the same sources (run 191e202) put the best eye at ss and -40 C at code 30,
two codes above the landing, where both detectors balance near code 28 (crossed corners page). At every other corner the training from
code 0 and from code 31 leaves the swing at code 0, because the CTLE's low band at code 31 (152 to 176 mVppd on the
model) lies under the limiter's smallest swing of 198 mVppd at tt (185 mVppd at ss and 211 mVppd at ff).

The eyes at the CTLE output and at the sampler input are in ``doc/plots/lane_eye_tt.png``, ``lane_eye_ss.png`` and
``lane_eye_ff.png``, drawn by ``scripts/plot_lane_eye.py`` from the waveforms of bench ``lane`` at each corner
(schematic). The training trace, ``doc/plots/training_tt.png`` (``scripts/plot_training.py``), shows the CTLE and
swing codes against words from code 0 and from code 31 on the model, from bench ``blocks`` at tt. The bathtub,
``doc/plots/bathtub_tt.png`` (``scripts/plot_bathtub.py``), gives the model's error rate against sampling phase at +300
and -300 ppm from the CDR's phase histograms of bench ``blocks`` at tt (opening 0.563 UI at +300 ppm). The eyes, the
training trace, the bathtub and the eye against code were drawn again by their scripts from the folders of this run.

CTLE at large signal through the cable
--------------------------------------

The model takes the CTLE's large-signal response from a stepped-code transient through each cable that it trains on
(link model page, CTLE at large signal). Bench ``blocks`` at tt, ss and ff, and bench ``lane`` at ss and -40 C, which
trains both cables there for its drop rows, stepped the CTLE as follows in the same CI run (model and RTL for the
landings, schematic for the high-pass power):

.. list-table::
   :header-rows: 1

   * - corner, cable
     - first landing on the AC model
     - codes stepped
     - judged landing
     - agreement read at
     - high-pass power, model and transistors
     - change a code
     - agreement
   * - tt, 14 dB
     - 31
     - 0, 29, 31
     - 31
     - 31
     - 545.5, 545.5 uV2
     - 90.2 uV2
     - +0.00 codes
   * - tt, short
     - 15
     - 0, 13, 15, 17, 31
     - 15
     - 15
     - 757.5, 754.2 uV2
     - 8.9 uV2
     - +0.38 codes
   * - ss, 14 dB
     - 31
     - 0, 29, 31
     - 31
     - 31
     - 498.9, 499.2 uV2
     - 143.0 uV2
     - -0.00 codes
   * - ss, short
     - 1
     - 0, 1, 3, 31, then 26, 28, 30, then 13, 15, 17
     - 15
     - 15
     - 578.1, 576.5 uV2
     - 4.6 uV2
     - +0.33 codes
   * - ff, 14 dB
     - 31
     - 0, 29, 31
     - 31
     - 31
     - 368.0, 367.6 uV2
     - 28.0 uV2
     - +0.01 codes
   * - ff, short
     - 15
     - 0, 13, 15, 17, 31, then 22, 24, 26, then 28, 30
     - 31
     - 31
     - 1,268.1, 1,263.2 uV2
     - 250.5 uV2
     - +0.02 codes
   * - ss, -40 C, 14 dB (bench ``lane``)
     - 20
     - 0, 18, 20, 22, 31, then 24, 26, 28
     - 28
     - 28
     - 724.7, 725.9 uV2
     - 74.6 uV2
     - -0.02 codes
   * - ss, -40 C, short (bench ``lane``)
     - 0
     - 0, 2, 31, then 5, 7, 9
     - 5
     - 5
     - 1,082.3, 1,080.8 uV2
     - 25.4 uV2
     - +0.06 codes

Rows ``ctle_hp_agreement`` and ``short_ctle_hp_agreement`` hold the agreement to half a code at tt, ss and ff, and
both are met: 0.01 codes at most on the 14 dB cable and 0.38 codes on the short assembly at tt. Where the training on
the fitted model landed on a code that no run had stepped, the CTLE was stepped again through that landing with two
codes either side and the first trainings ran again, at most twice (the codes after each "then"), and every training
then ran once on the last model. Every judged landing was a stepped code, so each agreement is read at the landing.
At ss the short assembly's landing moved from code 1 to 28 and then to 15, and at ff from 15 to 24, 28 and 31. At ss
the high band is nearly flat in code around code 15 (4.6 uV2 a code on the transistors, against 49.0 at code 28), so
the codes that are measured move the detector's balance by many codes: on the model of commit fed45ba (run 191e202),
stepped at codes 0, 1, 3, 28 and 31 only, it lay at code 24. On the 14 dB cable the landing sits at code 31 at tt, ss and ff,
where the agreement is that of the end of the range, and at code 28 at ss and -40 C, inside it.

The same run's eye rows compare the model's CTLE eye with the transistor lane's at every lane run: 7.8 %, 11.5 % and
3.0 % in height at tt, ss and ff (7.8, 11.6 and 2.5 % at wire 2) and 14.8 % at ss and -40 C at code 28, against 17.8,
18.0 and 1.8 % in the run of commit 2fdf562 (36.5 % at ss and -40 C at code 18); the widths are 4.0 to 6.5 % and 12.1 %
at ss and -40 C. All stay within the specification's 20 %.

Bench ``lane`` at ss measures the large-signal boost at the short assembly's adapted code beside the 14 dB cable's,
through its own cable and with its launch windows moved earlier by the difference in flight:

.. list-table::
   :header-rows: 1

   * - run
     - 14 dB cable: code, large-signal and linear boost, drop
     - short assembly: code, large-signal and linear boost, drop
   * - ss, 105 C
     - 31: 0.67, 1.37 dB, 0.71 dB
     - 15: 1.94, 1.34 dB, -0.61 dB
   * - ss, -40 C
     - 28: 1.48, 3.05 dB, 1.57 dB
     - 5: 2.71, 1.86 dB, -0.85 dB

``short_ls_boost_drop_adapted`` and ``short_ls_boost_drop_adapted_cold`` are met at both temperatures. On the short
assembly the pattern's isolated bit gains more boost at large signal than the linear response gives (a negative
drop). ``ls_boost_drop_adapted_cold`` misses on the 14 dB cable: the lane at ss and -40 C now trains to code 28, where
the partly-on shunt compresses the isolated bit by 1.57 dB (1.10 dB at code 18 in the run of commit 2fdf562).

Headroom through the cable
--------------------------

Bench ``lane`` prints the least Vds - Vdsat (Vsd less the magnitude of Vdsat for a PMOS) of every tail current source and input device
of the CTLE, its Miller sub-amplifiers and the limiter, the offset loop's transconductor included. The list is
``DEVICES`` in ``benches/headroom.py``, and the bench finds each device's drain and source nets in the netlist that it
simulates. BSIM-CMG reports the saturation voltage as the operating-point value ``vdssat``, which the decks save beside
the drain and source voltages. la_last's always-on switch ``nswfix`` and its DAC switches ``ntail0p`` to ``ntail2n`` are
left out, because they run in triode whenever they are on. The least is taken over the data after the cable's flight
in two runs:

.. list-table::
   :header-rows: 1

   * - column
     - run
     - span
   * - code 0, code 31
     - the stepped CTLE and limiter run through the 14 dB cable (``blocks_stepped_14``), which also gives the model its
       large-signal response
     - each code's whole pattern period, after its settling bits
   * - adapted
     - the transistor lane deck (``lane``), at the CTLE code that the logic reached
     - the compared bits

The bench logs a table of every device in each run and the device that sets each least, and then the least of each
group of devices with the device that sets it: CTLE tails, CTLE stage inputs, the listed devices of both Miller
sub-amplifiers, the first limiter stage, and the later limiter stages (stages 2 and 3, the last stage and the offset
loop), as ``GROUPS`` in ``benches/headroom.py`` sorts them. It
prints ``headroom_code0_mv``, ``headroom_code31_mv``, ``headroom_adapted_mv``, ``headroom_mv``, the least of the three,
and each group's least as ``headroom_ctle_tail_mv``, ``headroom_ctle_input_mv``, ``headroom_miller_mv``,
``headroom_limiter_first_mv`` and ``headroom_limiter_later_mv``. Rows ``headroom`` (ss at 105 C) and
``headroom_cold`` (ss at -40 C) hold ``headroom_mv`` to at least 50 mV. A listed device that the netlist lacks, or a
vector that the simulator did not report, stops the bench with the device and the run named.

Bench ``lane`` at ss and at ss and -40 C in the same CI run gave these least values by group in mV, with the device
that sets each (schematic, 14 dB cable, wire 1):

.. list-table::
   :header-rows: 1

   * - group
     - code 0, 105 C
     - code 31, 105 C
     - adapted 31, 105 C
     - code 0, -40 C
     - code 31, -40 C
     - adapted 28, -40 C
   * - CTLE tails
     - 24.2, ``xctle.xstage1.ntailn``
     - 23.8, ``xctle.xstage1.ntailn``
     - 23.6, ``xctle.xstage1.ntailn``
     - 24.6, ``xctle.xstage2.ntailn``
     - 23.7, ``xctle.xstage2.ntailn``
     - 24.0, ``xctle.xstage2.ntailn``
   * - CTLE stage inputs
     - -120.3, ``xctle.xstage1.ninp``
     - -120.2, ``xctle.xstage1.ninp``
     - -120.5, ``xctle.xstage1.ninp``
     - -94.1, ``xctle.xstage1.ninp``
     - -94.2, ``xctle.xstage1.ninp``
     - -94.5, ``xctle.xstage1.ninp``
   * - Miller sub-amplifiers
     - -9.8, ``xctle.xmiller2.nsubpp``
     - -217.0, ``xctle.xmiller1.nsubpp``
     - -220.0, ``xctle.xmiller1.nsubpn``
     - 53.0, ``xctle.xmiller1.nsubnn``
     - -181.3, ``xctle.xmiller1.nsubpp``
     - -47.1, ``xctle.xmiller2.nsubpp``
   * - first limiter stage
     - 11.6, ``xla.xstage1.ninp``
     - -21.5, ``xla.xstage1.ninn``
     - -21.2, ``xla.xstage1.ninp``
     - 35.3, ``xla.xstage1.ninp``
     - -31.8, ``xla.xstage1.ninn``
     - -10.9, ``xla.xstage1.ninp``
   * - later limiter stages
     - -81.3, ``xla.xstage3.ninp``
     - -85.7, ``xla.xstage3.ninn``
     - -85.7, ``xla.xstage3.ninn``
     - -51.9, ``xla.xstage3.ninp``
     - -49.8, ``xla.xstage3.ninp``
     - -49.6, ``xla.xstage3.ninp``

Both rows miss: ``headroom_mv`` is -220.0 mV at 105 C, set by ``xctle.xmiller1.nsubpn`` at the adapted code 31, and
-181.3 mV at -40 C, set by ``xctle.xmiller1.nsubpp`` at code 31 in the stepped run. The run of commit 2fdf562 read
codes 0 and 31 from another transient at swing code 4, the swing of the stepped run at -40 C too, over half of that
transient a code from the arrival of its first bit, and gave -158.1 mV at -40 C at code 31. The stepped run reads each
code over a whole pattern period after its settling bits. Which bits of that period set the lower figure was not
looked at. Each CTLE stage has a tail below 30 mV in every run, and the first CTLE stage's inputs and the later limiter
stages' inputs run in triode on data. No circuit has been changed for these rows. The same bench at tt and ff prints
-165.1 and -100.5 mV, both set in the Miller sub-amplifiers.

Detector direction through the cable
------------------------------------

Bench ``blocks`` at wire 1, and bench ``lane`` at wire 2, check that the transistor detector steers the CTLE loop
towards the best eye. Each reads the stepped CTLE and limiter run through the 14 dB cable (``blocks_stepped_14``),
which also gives the model its large-signal response, at the stepped codes within two of the judged landing, the
landing and the model's best-eye code left out, so no run of its own is made. Each code holds for its settling bits
and then one PRBS7 period, at the swing code of the first landing. The detector's short-run split turns each period
into decisions: the high-pass filter of each path from its own port (``detector_sim.path_responses``), the
rectifier's gain and time constant and the worst offset of the draws, as the model uses them. Eight decisions from
rest, the swap alternating as ``rx_adapt`` alternates it, leave the settled pair, which is judged. Rows
``detector_direction`` and ``detector_direction_wire2x`` count the decisions that step away from the best eye, and
``detector_direction_decisions`` the decisions judged.

In the same CI run the best eye sat at code 31 everywhere, so one code below it was judged (schematic detector split,
bench ``blocks`` at wire 1 and bench ``lane`` at wire 2):

.. list-table::
   :header-rows: 1

   * - corner
     - code, swing code
     - settled high-pass difference, transistors
     - the model's
     - worst offset
     - steps
   * - tt
     - 29, 0
     - -7.27 mV
     - -7.26 mV
     - +2.22 mV
     - up, up
   * - ss
     - 29, 2
     - -5.01 mV
     - -5.05 mV
     - +2.58 mV
     - up, up
   * - ff
     - 29, 0
     - -16.09 mV
     - -16.08 mV
     - +1.86 mV
     - up, up
   * - tt, wire 2
     - 28, 0
     - -5.63 mV
     - -5.62 mV
     - +2.22 mV
     - up, up
   * - ss, wire 2
     - 29, 2
     - -3.77 mV
     - -3.79 mV
     - +2.92 mV
     - up, up
   * - ff, wire 2
     - 29, 0
     - -11.85 mV
     - -11.84 mV
     - +1.86 mV
     - up, up

At tt with wire 2 the first training landed at code 30, so code 28 was stepped and judged. The model's difference now
follows the transistors' within 0.05 mV, where the run of commit 2fdf562, on one large-signal factor a code, was up to
1.3 mV off at code 27. A decision compares the change from the az phase to the swapped phase, about twice the settled
difference, with the offset, so at ss with wire 2 the margin is 4.6 mV. The check reads the stepped run's waveforms
and took under 0.2 CPU s a run beside the filters' own AC runs. ``make crossed`` judged both sides where the best eye
moves inside the range (crossed corners page).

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
     - 0.563, 0.584 UI
     - 31 and 0 in 4,338
     - 0 in 999,744
   * - ss
     - 31, 31
     - 31 and 0, 31 and 0
     - 6,506
     - 0.547, 0.546 UI
     - 31 and 0 in 4,338
     - 0 in 999,744
   * - ff
     - 31, 31
     - 31 and 0, 31 and 0
     - 6,506
     - 0.479, 0.473 UI
     - 31 and 0 in 4,338
     - 0 in 999,744
   * - tt, wire 2
     - 31, not run
     - 31 and 0, 31 and 0
     - 6,506
     - 0.566, 0.591 UI
     - not run
     - not run
   * - ss, wire 2
     - 31, not run
     - 31 and 0, 31 and 0
     - 6,506
     - 0.553, 0.526 UI
     - not run
     - not run
   * - ff, wire 2
     - 31, not run
     - 31 and 0, 31 and 0
     - 6,506
     - 0.473, 0.479 UI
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

Bench ``blocks`` in the same CI run trained the logic on the short assembly from codes 0 and 31 at 0 ppm, on the
model that takes the CTLE's large-signal response (model and RTL):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - balance, CTLE code and swing
     - 18, 0.00
     - 14, 0.50
     - 30, 0.00
   * - best-eye code, best eye
     - 17, 168.0 mV
     - 28, 164.6 mV
     - 30, 164.3 mV
   * - landing from code 0: CTLE, swing, words
     - 15, 0, 7,048
     - 15, 1, 5,964
     - 31, 0, 6,506
   * - landing from code 31: CTLE, swing, words
     - 19, 0, 8,132
     - 27, 1, 5,964
     - 30, 0, 6,506
   * - codes from the balance, from 0 and 31
     - 3, 1
     - 1, 13
     - 1, 0
   * - codes from the best eye, from 0 and 31
     - 2, 2
     - 13, 1
     - 1, 0
   * - eye at the landing, share of the best, from 0 and 31
     - 99.5 %, 98.2 %
     - 98.0 %, 99.2 %
     - 98.0 %, 100.0 %
   * - CTLE low band at the landing from code 0
     - 195.1 mVppd
     - 191.7 mVppd
     - 195.9 mVppd
   * - smallest limiter swing (code 0)
     - 198.3 mVppd
     - 185.2 mVppd
     - 210.7 mVppd

Against the run of commit 2fdf562, whose model scaled the AC response by one large-signal factor a code, the balance
moved from codes 15, 16 and 15 to 18, 14 and 30. At ff that is five codes over the window of 6 to 25, which the
length table above, drawn on the earlier model, did not foresee. ``short_balance`` misses there and stands in
``signoff/pending``, with the margin at each end of the window (``short_window_margin``) as the work that chooses the
length again. Adaptation lands within one code of the balance from code 0 at ss and ff and from code 31 at tt and ff.
From code 0 at tt it stops three codes under the balance, and from code 31 at ss at code 27, 13 codes above it and one
under the best eye. There the high band is nearly flat in code around the balance (CTLE at large signal, above), and
the two starts stop 12 codes apart; which decisions hold the loop at code 27 was not taken apart. ``short_adapt_from_code0`` and
``short_adapt_from_code31`` miss there. The eye at every landing keeps at least 98.0 % of the best, so
``short_eye_share`` is met. At tt and ff the low band at the landing lies under the smallest swing and the swing code
stays at 0, so ``short_swing_code_low`` misses there. The short assembly's preset still resets to CTLE code 15 and
swing code 1, the landing at tt on the earlier model.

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
