Runs
====

Every figure in the documents names the run that made it by the commit it ran on. This page records each of those
runs, newest first, with what ran and what it is cited for. The date is that of the commit. A run named CI is
``.ci/run`` on a clean clone of the commit, and a two-core run was limited with ``taskset -c 0,1``. Hand runs are
copies of a bench's decks run outside ``signoff``. ``tests/test_documents.py`` fails when a document cites a run of a
commit that this page does not list.

.. list-table::
   :header-rows: 1

   * - commit
     - date
     - runs
     - cited in
   * - 3224371
     - 2026-12-25
     - ``.ci/run`` on a clean clone, empty HOME, limited to two cores throughout: ended ``SIGNOFF OPEN`` (exit 0) after 1 hour 35 minutes 27 s and 181.3 CPU minutes, spec 80 of 93 items in 4,638 s with the same misses and figures as the run of commit 8e85ac2, every miss pending, faults 4 of 4 in 1,032 s, lane deck at tt 318.6 CPU s. Its circuits and benches are those of commit 8e85ac2; the commit changes the datasheet alone.
     - README, pending, run time
   * - 8e85ac2
     - 2026-12-24
     - ``.ci/run`` on a clean clone, empty HOME, limited to two cores for its first 1 hour 19 minutes and then widened to eight cores so that it ended inside the session: ended ``SIGNOFF OPEN`` (exit 0) after 2 hours 22 minutes 39 s and 352.9 CPU minutes, spec 80 of 93 items in 6,654 s, every miss pending, faults 4 of 4 in 1,766 s, PRBS7 with no error in 264 bits at all seven lane corners, lane deck at tt 498.3 CPU s. The datasheet's tables drawn from its folders.
     - datasheet, pending, run time
   * - d3e5360
     - 2026-12-24
     - No run of its own: its circuits and benches are those of commit bc138a8, whose runs and those of commit 35ff0d4 it is cited with.
     - design failures
   * - 64d2491
     - 2026-12-24
     - ``signoff sim`` of bench ``blocks`` at tt, ss and ff at wire 1 and of bench ``lane`` at ss at wire 1 at 105 and -40 C: the circuit of commit c4dc909, with bench ``ctle``'s transients at code 31 alone.
     - README, results, pending
   * - ade7289
     - 2026-12-24
     - ``signoff sim`` of bench ``ctle`` at tt, ss and ff and of bench ``blocks`` at tt and ff at wire 1: 23 fF Miller capacitors, the detector's pass gates at 1 fin and its band filters at twice the impedance. Hand runs of bench ``ctle``'s decks at ss with this circuit and with 1-fin pass gates alone.
     - design failures, pending
   * - bc138a8
     - 2026-12-24
     - ``signoff sim`` of bench ``ctle`` at ss with the large-signal transients at code 31 alone, on the 30 fF couplings of commit 35ff0d4.
     - design failures
   * - 35ff0d4
     - 2026-12-24
     - ``signoff sim`` of bench ``ctle`` at tt, ss and ff, of bench ``blocks`` at tt, ss and ff at wire 1, and of bench ``lane`` at ss at wire 1 at 105 and -40 C: 30 fF gate couplings. Its bench ``ctle`` deck at ss and -40 C and its stepped run of the 14 dB cable at tt run again beside the deck of commit 3144c5e and a copy without the detector.
     - design failures, run time
   * - c4dc909
     - 2026-12-24
     - ``signoff sim`` of bench ``ctle`` at tt, ss and ff, the CTLE loaded as in the lane by the whole limiter and the detector: 11.858 dB at code 31 at ss and 105 C (11.784 dB with wire 2). Its deck at ss and -40 C, with the transients at code 31 alone, run again beside the deck of commit 3144c5e (151.0 against 109.6 CPU s).
     - README, blocks, pending, design failures, run time
   * - 0190971
     - 2026-12-24
     - ``signoff sim`` of bench ``ctle`` at ss at wire 1, the CTLE loaded by one limiter stage, before the change to the lane's load.
     - results
   * - 3144c5e
     - 2026-12-24
     - ``.ci/run`` on a clean clone, two cores, empty HOME: ``SIGNOFF OPEN`` after 1 hour 8 minutes 3 s and 130.3 CPU minutes, spec 81 of 93, faults 4 of 4, 480 pytest cases, lane deck at tt 280.5 CPU s, scaled to 120 minutes. Every figure that the documents cite from the ``signoff sim`` runs of the switched-segment CTLE came out the same. Bench ``blocks`` with passives at 0.8 at ss and at 1.2 at ff beside it on four other cores.
     - run time, pending
   * - f589903
     - 2026-12-24
     - ``signoff sim`` of bench ``lane`` at ff with wire 1 and with wire 2 on the sources of that commit: 0 errors in 264 bits, CTLE eye 97.9 and 98.1 mV, the model within 6.6 % in width.
     - README
   * - c258e8d
     - 2026-12-24
     - ``make ctle-large-signal`` on the working tree that this commit took in, with the CTLE of commit 1e6a03b: 2,262 CPU s and 20.3 minutes, the large-signal drop at every code through the 14 dB cable and the short assembly at ss at 105 and -40 C.
     - README, results
   * - 7837be0
     - 2026-12-24
     - ``signoff sim`` of bench ``ctle`` at tt and ff, of bench ``lane`` at tt through the short assembly (``make lane-short``'s run), ``make lane`` at tt on the working tree of that commit with the target of this change, and bench ``miller_cap_op`` at the crossings ss at -40 C, ff at 105 C and 0.665 V, and ss and ff with passives at 0.8 and 1.2 (32 codes solved at each, gates within 0.17 mV of their rails): the switched-segment CTLE with one code driver.
     - README, results, pending
   * - 27c9086
     - 2026-12-24
     - ``signoff sim`` of bench ``ctle`` at ss, of bench ``blocks`` at tt, ss and ff at wire 1 (the eye against code plot drawn from these), and of bench ``lane`` at ss with wire 2: the switched-segment CTLE with one code driver and bench ``ctle`` without gmin stepping.
     - README, results, pending, design failures, design review, blocks
   * - 47b7321
     - 2026-12-24
     - ``signoff sim`` of bench ``lane`` at ss at wire 1, at 105 and -40 C, and of bench ``miller_cap_op`` at tt, ss and ff, on the sources of that commit.
     - README, results, pending, design failures
   * - 1e6a03b
     - 2026-12-24
     - ``signoff sim`` of bench ``ctle`` at ss on the sources of that commit, and its deck at ss and -40 C run again beside the shunt cell's (78.2 against 43.8 CPU s).
     - design failures
   * - eb4131e
     - 2026-12-24
     - ``signoff sim`` of bench ``ctle`` at tt, ss and ff on the sources of that commit, the inverters inside each ``miller_cap``, and its deck at ss and -40 C run again beside the shunt cell's of commit 4d64389 (103.6 against 44.9 CPU s).
     - design failures
   * - 4d64389
     - 2026-12-24
     - ``.ci/run`` on a clean clone, two cores, empty HOME: ``SIGNOFF OPEN`` after 1 hour 27 minutes 24 s, scaled to 127 minutes. Its bench ``blocks`` AC sweeps give the triode shunt's boost against code that the sixth design review read, and its sources carry the shunt cell that the switched segments were compared with.
     - design review, design failures
   * - 5ef23fc
     - 2026-12-23
     - ``.ci/run`` on a clean clone, two cores, empty HOME: ``SIGNOFF OPEN`` after 1 hour 39 minutes 4 s and 190.4 CPU minutes, spec 79 of 91, faults 4 of 4, 431 pytest cases, lane deck at tt 372.3 CPU s, scaled to 132 minutes. ``make crossed`` on a second clone beside it on six cores. The eye, training, bathtub and eye-against-code plots and the datasheet's tables drawn from its folders.
     - README, results, datasheet, run time, crossed corners, pending
   * - b375e7a
     - 2026-12-23
     - ``signoff sim`` of bench ``blocks`` at ss and ff on its sources, and of bench ``lane`` at ss at 105 and -40 C on its sources before the first trainings alone ran between steppings (the same landings): the short assembly stepped until its landing was measured, at codes 15 and 31, and its large-signal drop at ss at code 15.
     - pending, design failures
   * - 191e202
     - 2026-12-23
     - ``signoff run --only spec`` on a clone, six cores (``taskset -c 2-7``, ``-j 6``), the same sources as commit fed45ba: spec 79 of 92 in 1,377 s, every miss listed in ``signoff/pending`` but the stale ``short_eye_share`` and the new ``short_balance`` miss at ff. ``make crossed`` on a second clone beside it.
     - pending, results, crossed corners
   * - fed45ba
     - 2026-12-23
     - ``signoff sim`` of bench ``lane`` at ss and -40 C on two snapshots of the working tree before the commit: the first form of the stepped CTLE run (landings 26 and 5, the model's CTLE eye 44 % over the transistor lane's), and the form that was committed (landings 28 and 5, each within 0.1 code of the transistor CTLE's high band).
     - design failures
   * - 1fa929b
     - 2026-12-23
     - ``signoff sim`` of bench ``blocks`` at tt on its sources: 331.5 CPU s, of which the CTLE and limiter transient at codes 0 and 31 33.6 CPU s and the direction run 43.4 CPU s, the runs that the stepped CTLE runs replaced.
     - run time
   * - 2fdf562
     - 2026-12-23
     - ``.ci/run`` on a clean clone, two cores, empty HOME: ``SIGNOFF OPEN`` after 52 minutes 1 s and 101.0 CPU minutes, spec 75 of 87, faults 4 of 4, lane deck at tt 247.4 CPU s, scaled to 104 minutes. ``make lane-short`` beside it on six cores: 0 errors in 264 bits through the short assembly at tt, 169.1 mV, 351 CPU s.
     - README, results, datasheet, layout, logic, run time, benches, channel README, pending, eye against code plot
   * - 42c1b4c
     - 2026-12-23
     - ``signoff sim`` of bench ``blocks`` at tt, ss and ff and of bench ``lane`` at tt with wire 2, one at a time, on its sources before they were committed (the short assembly's rows and the wire-2 lane), timed for the short assembly's cost.
     - run time
   * - 8f98b4e
     - 2026-12-23
     - The model that ``scripts/short_assembly_length.py`` ran on the blocks runs of commit f8a98a1 to choose the short assembly's length; the nominal-parameter case was written from it.
     - results
   * - f8a98a1
     - 2026-12-23
     - ``signoff sim`` of bench ``blocks`` at tt, ss and ff, one at a time on an idle host (141.1, 129.9 and 170.6 CPU s), whose fitted models and cable decks the length script read. ``.ci/run`` on a clean clone, two cores: ``SIGNOFF OPEN`` after 50 minutes 57 s, lane deck at tt 247.3 CPU s, scaled to 102 minutes.
     - results, run time
   * - 44be1d0
     - 2026-12-23
     - ``.ci/run`` on a clean clone, two cores, empty HOME: ``SIGNOFF OPEN`` after 53 minutes 29 s and 103.6 CPU minutes, lane deck at tt 251.9 CPU s, scaled to 105 minutes; the runs that the short assembly's CPU time is compared with.
     - run time
   * - 1b697c9
     - 2026-12-23
     - ``.ci/run`` on a clean clone, two cores, empty HOME, other cores idle: ``SIGNOFF OPEN`` after 53 minutes 40 s and 104.3 CPU minutes, lane deck at tt 235.5 CPU s, scaled to 113 minutes. Every figure as in the run of edff466 but the flow's slack.
     - README, results, layout, run time, pending
   * - d78ff44
     - 2026-12-23
     - Hand runs of the RTL lint and of the new test files, timed for their CPU cost.
     - run time
   * - f24388b
     - 2026-12-23
     - ``make lane-deck CORNER=tt CODES="31 0 109"`` (0 errors in 264 bits, deck 219 CPU s) and ``make lane17`` (0 errors in 264 bits, 96.4 mV), with the trim bounded by the cable.
     - benches, results
   * - a254060
     - 2026-12-23
     - ``signoff sim`` of bench ``flow`` on the lint-clean RTL: 94.6 ps of setup and 14.9 ps of hold slack at the slow corner.
     - layout
   * - 8f96f7c
     - 2026-12-23
     - ``.ci/run`` on a clean clone, two cores, empty HOME: ``SIGNOFF OPEN`` after 1 hour 1 minute 19 s, lane deck at tt 278.5 CPU s, scaled to 109 minutes.
     - run time, pending
   * - 726a277
     - 2026-12-23
     - ``.ci/run`` on a clean clone, two cores, empty HOME: ``SIGNOFF OPEN`` after 53 minutes 52 s and 104.2 CPU minutes, lane deck at tt 258.6 CPU s, scaled to 103 minutes.
     - run time, pending
   * - edff466
     - 2026-12-23
     - ``.ci/run`` on a clean clone, two cores, empty HOME: ``SIGNOFF FAIL`` (``ls_boost_drop_adapted_cold`` not yet listed) after 58 minutes 43 s and 113.8 CPU minutes, lane deck at tt 273.3 CPU s. Every result in the README, the datasheet and the results page. ``make crossed`` and ``make lane17`` ran on its sources beside it.
     - README, results, datasheet, run time, crossed corners, pending
   * - 959c16b
     - 2026-12-23
     - ``.ci/run`` on a clean clone, two cores, other cores idle: ``SIGNOFF OPEN`` after 54 minutes 23 s and 105.3 CPU minutes, lane deck at tt 271.1 CPU s, the same figures as the run of edff466.
     - run time, pending
   * - deaacf7
     - 2026-12-23
     - Bench ``blocks`` and hand runs of the detector's offset draws on the 0.35 mV grid, seeds 1 to 4 at tt at steps of 10, 5 and 3 ps.
     - design failures, pending
   * - ba5f115
     - 2026-12-22
     - Two-core CI run (``SIGNOFF OPEN`` after 1 hour 6 minutes 4 s), and ``make crossed`` and ``make lane17`` on its sources. Its circuits and logic are those of the run of edff466.
     - README, design failures
   * - 16b11a6
     - 2026-12-22
     - ``.ci/run`` on a clean clone, two cores: ``SIGNOFF OPEN`` after 1 hour 2 minutes 34 s and 122.1 CPU minutes, lane deck at tt 315.8 CPU s, scaled to 98 minutes. The lane eyes at ss and ff come from it.
     - run time, results, datasheet, design review
   * - a5db8ee
     - 2026-12-22
     - ``.ci/run`` on a clean clone, two cores, other cores idle: 52 minutes 16 s, lane deck at tt 254.2 CPU s, scaled to 102 minutes.
     - run time, design review, pending
   * - d99d614
     - 2026-12-22
     - ``.ci/run`` on a clean clone, two cores: scaled to 99 minutes.
     - run time, pending
   * - 98c8e50
     - 2026-12-22
     - ``.ci/run`` on a clean clone, two cores: scaled to 104 minutes.
     - run time, pending
   * - 9e3e806
     - 2026-12-22
     - Bench ``lane`` at tt, ss and ff through ``signoff sim`` on the swing range centred again, which trained the CTLE to code 30.
     - blocks, design review
   * - 3d4675f
     - 2026-12-22
     - No run of its own is cited. It reverts commit 9e3e806 and is named in the same sentence as the runs of 9e3e806 and ba5f115.
     - blocks, design failures
   * - 69dfdec
     - 2026-12-22
     - ``signoff sim`` of bench ``lane`` at ss at both temperatures, and hand runs of its large-signal boost decks beside bench ``ctle``.
     - benches, design failures, design review, pending
   * - a313ff7
     - 2026-12-22
     - ``signoff sim`` of bench ``ctle`` at tt and ff.
     - blocks, design failures, design review
   * - d5a8280
     - 2026-12-22
     - ``signoff sim`` of bench ``ctle`` at ss and of bench ``blocks`` at tt, ss and ff on the load-coded CTLE.
     - blocks, design failures, design review, run time
   * - 86e88ad
     - 2026-12-22
     - Bench ``blocks`` at tt, whose CTLE runs took 28.9 CPU s.
     - run time
   * - 11acfae
     - 2026-12-22
     - ``.ci/run`` on a clean clone, 8 cores: 29 minutes 42 s and 207.9 CPU minutes.
     - run time
   * - 2279e86
     - 2026-12-21
     - Release run. Its flow gave 119.7 ps of setup slack at the slow corner, and its GDS drew the routed logic.
     - layout, datasheet
   * - c345017
     - 2026-12-21
     - ``.ci/run`` on a clean clone, two cores: 1 hour 44 minutes 17 s and 203.4 CPU minutes, lane deck at tt 495 CPU s, the slowest host seen. Hand runs of the lane deck's shorter line and the clock-path run.
     - run time, design failures, design review
   * - 44b5d7c
     - 2026-12-21
     - ``.ci/run`` on a clean clone, two cores: ``SIGNOFF OPEN`` after 2 hours 2 minutes 30 s and 228.1 CPU minutes.
     - design failures
   * - 29b7cf6
     - 2026-12-21
     - CI run stopped after 81 minutes. Copies of its lane decks were run by hand against a 1.5 ps reference.
     - design failures, benches
   * - f7e43ef
     - 2026-12-21
     - CI run in which ngspice exited with signal 11 in bench ``ctle``'s deck at ff.
     - design failures, pending
   * - d10b14a
     - 2026-12-21
     - First release run, in which the lane at ff passed its 30-minute time-out beside the flow.
     - design failures
   * - 2195a4e
     - 2026-12-21
     - Twenty runs of bench ``ctle`` at ff through ``signoff sim``, with identical logs.
     - design failures
   * - 1d21d78
     - 2026-12-21
     - ``signoff sim`` of bench ``ctle`` at ss with the CTLE biased through the bias cell.
     - design review
   * - 8f2eb2d
     - 2026-12-21
     - ``signoff sim`` of bench ``interpolator`` at ss, from which the interpolator plot is drawn.
     - datasheet
   * - 6e03f76
     - 2026-12-20
     - CI run in which bench ``blocks`` took 460 CPU s at ff.
     - design failures
   * - 1bc4211
     - 2026-12-20
     - CI runs in which benches ``blocks`` and ``lane`` shared one set of block runs.
     - design failures
   * - 242a2a3
     - 2026-12-20
     - ``.ci/run`` on a clean clone, 8 cores: 33 minutes 6 s and 226.9 CPU minutes with the wire-2 runs.
     - design failures
   * - 795bad1
     - 2026-12-20
     - ``.ci/run`` on a clean clone, 8 cores: 37 minutes 29 s and 205.0 CPU minutes without the wire-2 runs.
     - design failures
   * - 3933116
     - 2026-12-20
     - The first run of ``make crossed``, which found the interpolator's crossing jump at 2.43 to 2.91 codes.
     - crossed corners
