Design review
=============

The plan was reviewed before design work began, and a second set of cases was later worked through the plan and the
specification. Nothing was simulated for either review. The table keeps each case that held for the plan, its
severity, what was done about it, and the test or run that covers it. A row whose test is not built yet says so, and
the matching item stands in ``signoff/pending``.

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
       a pair with no weight (``pi/encode.py``).
     - Bench ``interpolator`` is not built yet (pending).
   * - 3
     - Swing DAC steps, rectifier and comparator offsets leave adaptation several codes off the best eye.
     - Serious
     - Swing range 200 to 300 mVppd with a dithered LSB, chopped comparator, swapped rectifiers, band-limited high-pass
       paths. The detector is not built yet.
     - Bench ``blocks`` with 30 mismatch draws is not built yet (pending).
   * - 4
     - The Miller sub-amplifier clips on long runs, and the large-signal boost collapses.
     - Serious
     - The sub-amplifier inputs are AC-coupled from the first cut, and its gm is at least 0.8 of the main pair's.
     - Bench ``ctle`` prints the AC boost per code. The large-signal boost through the cable is not built yet (pending).
   * - 5
     - The CTLE zero moves 2.25 times between ss and ff, so a CTLE sized at ss gives too little boost at ff.
     - Serious
     - ``Ceff(31)/Ceff(0)`` of at least 4.3, code 0 at most 4 dB at ss and code 31 near 10 dB at ff.
     - Bench ``ctle`` at every corner, and the CTLE eye rows.
   * - 6
     - A proportional gain of 1/4 code a word with six words of latency dithers five codes.
     - Serious
     - Proportional gain 1/16, integral 1/1024. The logic is not built yet.
     - Row ``opening_1e12`` on the model is not built yet (pending).
   * - 7
     - A phase found without absolute delays is not the transistors' sampling phase.
     - Serious
     - The lane pick adds the absolute clock-path delay (bench I pin to the data sampler clock, simulated at the chosen
       code) and the data-path delay (CTLE output to sampler input) to the cable and CTLE pulse.
     - Bench ``lane`` prints the data sampler's margin on each side.
   * - 8
     - ``beyond_reach`` trips on a cable that works when the balance point sits at code 31.
     - Serious
     - A pinned code sets a status bit only. The logic is not built yet.
     - Logic-bench cases are not built yet (pending).
   * - 9
     - An eye scan with the loop held drifts 19.7 UI over a count at 300 ppm.
     - Serious
     - The loop stays closed and only the data slice is offset. The logic is not built yet.
     - Logic-bench scan case is not built yet (pending).
   * - 10
     - The slow corner was never run at -40 C, where the CMOS clock and demux paths are slowest.
     - Minor
     - Locked rows at ss and -40 C.
     - Rows ``prbs_ss_cold`` and the cold CTLE eye rows (pending until met).
   * - 11
     - The PRBS7 checker counts each error three times.
     - Minor
     - The checker seeds from the data, then runs on its own generator. The logic is not built yet.
     - Logic-bench case with injected errors is not built yet (pending).
   * - 12
     - A lane deck of a few hundred bits spends 55 of them in the cable.
     - Minor
     - The deck length is set from the flight time that the pick measures, plus settling and the pipeline.
     - Bench ``lane`` prints the flight time and the compared bit count.
   * - 13
     - A transmitter that holds its first bit at time zero charges the AC coupling for the whole run.
     - Minor
     - The bench transmitter starts at 0 V differential.
     - Bench ``lane`` (``pwl`` in ``benches/lane.py``).
   * - 14
     - A fixed current in resistors 20% high moves the CML common mode, and the swing DAC moves la_last's.
     - Minor
     - Replica bias holds I times R, and ``la_last`` has a bleed DAC.
     - Bench ``lane`` at every corner (pending off the typical corner).
   * - 15
     - CI time on two cores.
     - Minor
     - Faults stay on short benches.
     - The CI run time is recorded in the README.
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
       the mode, and only then switch to video. The logic is not built yet.
     - Logic-bench case beyond reach in video mode is not built yet (pending).
   * - R3
     - Voting one-bit decisions over chop and swap phases leaves a dead zone of about four codes instead of removing
       the offset.
     - Serious
     - The settled rectifier difference of one swap phase is to be held on capacitors and compared with the other
       phase's, with an auto-zeroed comparator. The detector is not built yet.
     - Adaptation rows from codes 0 and 31 with the worst mismatch draw are not built yet (pending).
