Benches
=======

Every bench is a row group of ``signoff/beicap_rx.toml`` and runs through ``signoff``. A deck bench is a plain
ngspice deck under ``benches/``. A command bench is a Python script that reads the netlist and header that signoff
hands it, makes its own ngspice runs in its run folder, one single-threaded ngspice a run, and prints its figures
into ``command.log``. Every bench makes its own runs from the sources, and no file carries a figure from one bench or
one run to another. Benches ``blocks`` and ``lane`` at the same corner therefore both make the block runs, each
running its independent block decks side by side, while ``make check`` runs twice as many benches as cores.

.. list-table::
   :header-rows: 1

   * - bench
     - kind
     - prints
   * - channel
     - deck with a post script
     - loss of the three cables at 6 GHz, pulse error of the 14 dB cable and the short assembly against the inverse FFT of their S21, delay
   * - rx_input
     - deck
     - worst differential return loss from 10 MHz to 6 GHz
   * - ctle
     - deck
     - with the CTLE loaded as in the lane by the whole limiter and the detector with their wires: boost at every code, smallest and largest step, DC gain, Ceff at code 31, output poles of the Miller sub-amplifiers and of each stage at code 31, large-signal boost through the cable and its drop below the linear one
   * - dividers
     - deck
     - misaligned divider releases over one 6 GHz cycle of reset release
   * - miller_cap_op
     - command
     - the codes at which the miller_cap cell and its code driver, on an ideal 20 uA bias, reach their operating point by direct Newton iteration with gmin stepping, source stepping and the transient operating point turned off, the largest distance of a load segment's gate from its rail over all codes, and the output common mode at codes 0 and 31
   * - sampler
     - command
     - worst resolve time and wrong decisions at ±20 mV over 30 fixed mismatch draws of the StrongARM and its output latch, each with its own cml2cmos clock driver and demux load
   * - interpolator
     - command
     - average step, reversals and INL over all 128 codes through clk_buffer, pi_slice and cml2cmos, and the largest edge jump at the four quadrant crossings with the clock running
   * - blocks
     - command, every leaf in cell
     - block runs, a first training on the AC model, the CTLE stepped through each cable's landing, the model's fit with the CTLE's large-signal response, training on the logic, adaptation, opening and 17 dB figures, the high-band agreement in codes on the 14 dB cable and the short assembly, the detector's direction from the stepped run, and adaptation on the short assembly against its balance, with the eye against code of the three cables; run at wire 1 only
   * - lane
     - command, every leaf in cell
     - the block runs and fit of ``blocks`` and one training, then PRBS7 through the transistor lane deck ``benches/lane.sp`` at the trained codes, model agreement, margins, energy, headroom of the CTLE's and limiter's tail and input devices by group, and the CTLE's large-signal boost and its drop at the trained CTLE code (at ss, also at the short assembly's trained code); at wire 2 also the model's adaptation, direction and opening figures of ``blocks``
   * - logic
     - command, no corners
     - 25 cocotb cases of the logic in Icarus around the model
   * - flow
     - command, no corners
     - worst setup and hold slack of the routed logic at the kit's slow and fast corners with a 5% derate, router violations, derate and both clock periods

Four faults are planted by patches under ``tests/faults/``, each applied by ``signoff`` to a copy: the early and late
votes of the phase detector swapped (caught by bench ``logic``), the band-limit capacitors of the detector's high-pass
filter entered a decade too large (caught by ``adapt_from_code0`` through bench ``blocks``), the StrongARM's tail cut
from 16 fins to 2 (caught by ``sampler_resolve`` through bench ``sampler``), and the word clock generated from
``clk_half`` divided by 4 in the flow's SDC, where ``rx_word`` divides by 2 (caught by ``flow_word_clock`` through bench
``flow``, which stops after synthesis and reports 2,664 ps).

The Miller capacitor's operating point
--------------------------------------

Bench ``miller_cap_op`` checks that the miller_cap cell and its code driver reach their operating point at every CTLE code by
direct Newton iteration, with gmin stepping, source stepping and the transient operating point turned off. It writes
one deck a code into its run folder (``code_0.sp`` to ``code_31.sp``, each with its log beside it) and runs them two
at a time. Each deck holds the cell and ``ctle_code_driver`` on the benches' ideal bias (20 uA with 100 kohm across it), ``srcp`` and ``srcn``
at 0.3 V, and the code's levels on ``therm30`` to ``therm0`` from ``circuits/ctle_code_table.sp``.

Each deck seeds its operating point with a ``.nodeset``. The sub-amplifiers' bias, outputs, common mode and PMOS
gates are seeded at 0.3 V, and every segment gate at the rail that the code sets (vdd for a closed segment, 0 V for
an open one). The seeds are needed because the kit's BSIM-CMG model has no junction-voltage limiting in ngspice. A
driver inverter whose devices carry junction areas and whose input is high does not converge from an all-zero start at tt,
while it converges at once with its output seeded at 0 V. A ``.nodeset`` cannot be changed from a control
block, so every code has its own deck. ngspice lets the seeded nodes go once the seeded solution converges, so the
figures are those of the free circuit.

A code counts as solved when its log shows none of these: "Too many iterations", a singular matrix, a stepping note
or a transient operating point. The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``op_codes_solved``
     - codes, of 32, solved by direct iteration
   * - ``segment_gate_off_rail_mv``
     - largest distance of a segment gate from its rail over all codes, printed only when all 32 codes solve
   * - ``output_cm_code0_mv``, ``output_cm_code31_mv``
     - output common mode, the mean of ``dp`` and ``dn``, at codes 0 and 31

The bench exits non-zero when a code is left unsolved, or when a log is missing, ends early or lacks a node voltage.
The whole bench takes about one CPU second a corner. You can run one code again by hand with ``ngspice -b code_5.sp``
in the run folder, given a ``.spiceinit`` that loads the BSIM-CMG model.

How the codes reach the transistor lane
---------------------------------------

Bench ``lane`` makes the block runs of bench ``blocks`` at its corner, the 30 detector draws and the stepped CTLE run
through the cable included, fits the model from them and trains the logic once in Icarus through cocotb around the
model, from code 0 at 0 ppm. At ss it also trains the short assembly from code 0 and steps the CTLE through that
landing, for the large-signal drop at the short assembly's adapted code. With
``LANE_CABLE=17`` (``make lane17``) it trains through the 17 dB cable from its preset instead, and with
``LANE_CABLE=short`` (``make lane-short``) through the short assembly from code 0. With every wire capacitor doubled
(wire 2) on the 14 dB cable, the bench also trains from code 31 and at +300 and -300 ppm, and runs the transistor
detector's direction check beside the deck, so that the wire-2 rows of the model's adaptation, direction and opening are
judged from the fit that the lane already makes there, and bench ``blocks`` runs at wire 1 only. The million-bit run
and the trainings on the 17 dB cable and the short assembly are left to bench ``blocks``. The CTLE, swing and interpolator codes that the logic
reached are then held as fixed CMOS levels on ``therm``, ``swing``, ``td``/``te``, ``sid``/``sqd`` and ``sie``/``sqe``, and PRBS7 is
sent through the cable into the transistor lane. The loops do not run inside the transistor deck, so the deck shows
whether the trained codes carry data. It does not show the loops settling.

The transistor lane is a plain ngspice deck, ``benches/lane.sp``. The bench copies it unchanged into its run folder
and writes three includes beside it: ``lane_setup.spice`` names the corner's header, the cells, the composite levels
and the cables, ``lane_stimulus.spice`` holds the code levels, the transmitter's PRBS7 sources, the cable (14 dB, 17 dB or the short assembly)
and the stop time, and ``lane_headroom.spice`` saves the nodes and saturation voltages that the headroom table reads
(the results page, headroom through the cable). You can run the deck again from that folder with ``ngspice -b lane.sp``, given a ``.spiceinit`` that
loads the BSIM-CMG model and sets one thread.

The deck's cable carries less pure delay in its lossless line than the cable itself, so that the deck does not run
the whole lane while the first bit is on its way. The trim is a whole number of word periods (16 UI), so the bits
meet the clocks and words at the same phase, and it is the most words that the cable's line holds, up to three
(48 UI, 4 ns), with at least 1 ps left in the line. Both bench cables take the whole 48 UI. A 0.5 m assembly of the
same ladder takes 16 UI and a 0.25 m assembly none (``tests/test_lane_bench.py``, which also runs the transmitter and
those two cables alone in ngspice). The only other change is where an echo of about 1 % of the pulse falls, which
moved the CTLE eye by -3.5 to +6.4 mV across the corners at 48 UI (channel README). The deck's length is fixed for
each cable, from a bound on the flight time to the CTLE output through the deck's cable of 1.0 ns for the 14 dB
cable and 2.0 ns for the 17 dB cable, so the waveforms do not depend on the model. Any other cable is bounded by its
whole delay of 4.6 ns a metre plus 0.4 ns, less its trim, which is no looser than those two bounds. The bench compares 264 bits, counted from the model's own flight time,
less the trim, after 24 settling bits, and it stops if that flight passes the bound. The model's own CTLE output,
which the bench compares with the transistors', runs through the whole cable and is read 4 ns later.

Beside the lane deck, bench ``lane`` reads the CTLE's large-signal boost at the CTLE code that the logic reached, in
the way bench ``ctle`` reads it at codes 0 and 31. The bench writes two decks with bench ``ctle``'s pattern (an isolated
bit and a 7-bit run), the 14 dB cable, the termination, the CTLE with its bias cell and its load in the lane (the
whole limiter at swing code 0 and the detector in auto-zero), one at a launch of 0.4 V and one at 0.025 V a side, and measures each with bench ``ctle``'s windows and peak
timing. Each launch is its own ngspice run, because ngspice 45's lossless line misbehaves on a second transient in
one session (``ngspice_tline_history`` in ``signoff/pending``). The bench prints the large-signal boost
(``ls_boost_adapted_db``), the linear one (``lin_boost_adapted_db``), the linear less the large-signal
(``ls_boost_drop_adapted_db``), the code (``ls_boost_code_adapted``) and the CPU time of both runs (``ls_boost_cpu_s``).
The decks are left in the run folder as ``lane_boost_ls.sp`` and ``lane_boost_lin.sp``. At code 31 the figures match
bench ``ctle``'s within 0.0003 dB at ss at both temperatures (bench ``lane`` and a hand run of its decks beside bench
``ctle``, on commit 69dfdec). The boost is read only at ss, where its rows judge it, to spare CI's CPU time, and not
through the 17 dB cable (``make lane17``), because its windows are set by the flight through the 14 dB cable.

To read the drop at every CTLE code rather than at the trained one, use this target:

.. code-block:: text

   make ctle-large-signal

It runs bench ``lane`` at ss through ``signoff sim``, first at 105 °C and then at -40 °C, with
``LANE_LARGE_SIGNAL=all``. In this mode the bench makes no block runs, fit, training or lane deck. It runs the two
boost decks above at every code from 0 to 31, through the 14 dB cable (``coax14``) and through the short assembly
(``coax_short``). The short assembly's windows are moved earlier by the difference of the two flights at code 0,
which the AC runs of bench ``blocks`` give, exactly as for its trained code. The two launches of a code run side by
side and the codes one after another, so no more than two ngspice runs are active at once. For each cable and
temperature the target prints the worst drop and its code (``ls_boost_drop_worst_db`` and
``ls_boost_drop_worst_code``, with the prefix ``short_`` for the short assembly), followed by the bench's CPU time.
The large-signal and linear boost, the drop and the CPU time at every code are written into
``ls_boost_drop_codes.txt`` in each run folder under ``build/ctle_large_signal/``, and each code's decks and logs stay
beside it. The target fails when a run prints no worst drop for a cable or writes no table, or when ``signoff sim``
ends with a status above 1. A code outside 0 to 31, a garbled list of codes or a boost that cannot be read stops the
bench with a message. To run some codes only, give them as in ``make ctle-large-signal LARGE_SIGNAL_CODES="0 31"``.

To run the deck alone at codes of your choice, give the CTLE, swing and interpolator data codes:

.. code-block:: text

   make lane-deck CORNER=tt CODES="31 0 109"

This runs bench ``lane`` at the corner, at wire 1 and 25 °C (``TEMP=`` and ``CABLE=17`` change these), with no block
runs, fit or training. The deck, its includes and ``lane.txt`` are left in ``build/lane_deck/``, and signoff's own
output in ``build/lane_deck/signoff_sim.log``. At the codes that bench ``lane`` used, the deck gives the same
waveforms as the bench. The target prints the deck's figures and says that the model, boost and headroom rows
have no figure in this mode. It ends without an error when the deck ran, and fails when no run printed an error
count or signoff sim ended with a status above 1. On the sources of commit f24388b at
tt it printed these figures:

.. code-block:: text

   prbs_errors = 0
   prbs_bits = 264
   ctle_eye_mv = 122.124
   ctle_eye_ui = 0.80958
   sampler_early_ps = 30.1083
   sampler_late_ps = 36.6881
   ctle_code = 31
   swing_code = 0
   pi_code = 109
   lane_deck_cpu_s = 219.233
   lane_cable_db = 14

``make lane`` prints its two runs (25 °C and the -40 °C of the cold rows) in the same way and fails only when the
lane did not run. signoff's verdicts on the rows are left in ``build/lane/signoff_sim.log`` and not printed,
because ``signoff sim`` also judges the rows set for another corner or for wire 2 at the corner given and wire 1. A
corner that the configuration does not hold ends with signoff's own line and a make error.

``make lane17`` and ``make lane-short`` print their runs in the same way and do not fail on the lane's rows, because
those rows are set for the 14 dB cable. ``make lane-short`` also prints the model's CTLE-output eye through the short
assembly against the transistors' (``model_height_error_pct`` and ``model_width_error_pct``). signoff's verdict on every row stays in ``signoff_sim.log`` in the run folder.

Make targets
------------

The tools that the targets need are listed in the README. Every target that runs a bench goes through ``signoff
sim``, whose last line is its verdict on the rows that ran.

.. list-table::
   :header-rows: 1

   * - command
     - what it does
   * - ``make lane``
     - makes the project venv, runs bench ``lane`` at tt (or ``CORNER=``) and wire 1 at 25 °C and -40 °C through ``signoff sim`` into ``build/lane/``, prints each run's figures and draws the eye at 25 °C into ``doc/plots/``; about 7 CPU minutes a run (410 CPU s at tt in the two-core CI run of commit edff466)
   * - ``make blocks-plots``
     - runs bench ``blocks`` at the typical corner and draws the training trace and the bathtub into ``doc/plots/``; about 4 CPU minutes
   * - ``make lane-deck CORNER=tt CODES="31 0 109"``
     - the transistor lane deck alone at the given CTLE, swing and interpolator codes, into ``build/lane_deck/``; 220 CPU s at tt on the sources of commit f24388b (the deck took 273 CPU s at tt in the two-core CI run of commit edff466)
   * - ``make check``
     - lints and synthesises the RTL, runs the pytest cases, then ``signoff run signoff/beicap_rx.toml`` whole with twice as many runs as cores, and prints ``signoff/pending``
   * - ``make release``
     - the same runs as ``make check`` with the release bars (``signoff run --release``), at which nothing may stand open
   * - ``make lane17``
     - bench ``lane`` at tt and 25 C through the 17 dB cable, at the codes that the logic found there from the 17 dB preset, into ``build/lane17/``; 352 CPU s and 4.5 minutes of wall time on the sources of commit f24388b, the deck 230 CPU s
   * - ``make lane-short``
     - bench ``lane`` at tt and 25 C through the short assembly, at the codes and phase that the logic found there from code 0, into ``build/lane_short/``; 351 CPU s and 4.6 minutes of wall time on commit 2fdf562, the deck 235 CPU s
   * - ``make ctle-large-signal``
     - bench ``lane`` at ss, at 105 °C and at -40 °C, for the CTLE's large-signal drop at every code through the 14 dB cable and the short assembly, into ``build/ctle_large_signal/``; outside CI
   * - ``make eye-plot``
     - bench ``blocks`` at tt, ss and ff, then the model eye at the CTLE output against code for the three cables into ``doc/plots/eye_against_code.png``; about 3 CPU minutes a corner
   * - ``make flow``
     - bench ``flow`` (the logic through OpenROAD-flow-scripts) and the drawing of the routed logic into ``doc/plots/routed_logic.png``; about 25 CPU minutes on two threads, 17 minutes of wall time
   * - ``make test``
     - the RTL lint and synthesis and the pytest cases alone
   * - ``make rtl``
     - the RTL lint (Verilator) and synthesis (Yosys) alone
   * - ``make bench BENCH=ctle CORNER=ss``
     - one bench at one corner
   * - ``make detector-decision``
     - one full two-phase detector decision at tt, ss and ff, into ``doc/detector_decision.txt``
   * - ``make -j4 crossed``
     - the short benches at the four crossed corners, outside CI, logs in ``build/crossed/``

Both ``make lane`` and ``make check`` install what they need into ``.venv`` (numpy, scipy, numba, matplotlib, pytest,
cocotb) on a fresh machine. CI runs ``.ci/run``, which calls ``make check``.
