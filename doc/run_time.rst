Run time
========

Each bench makes its own block runs, bench ``blocks`` runs at wire 1 only, the lane pass makes only the block runs, the fit, one training and its deck (four trainings and the direction check at wire 2),
the layout fault stops after synthesis, the flow's settings cut its own time by about a third, the lane deck steps at
most 3.5 ps with trtol 3, its cable's lossless line is 4 ns (48 UI) shorter so that it does not simulate the whole lane
while the first bit is on its way (channel README), and the clock-path run holds each code 6 periods instead of 8.

The CTLE in the lane's load
---------------------------

Bench ``ctle``, the CTLE's AC sweep and stepped runs of benches ``blocks`` and ``lane``, and bench ``lane``'s boost
decks load the CTLE with the whole limiter and the detector, as the lane does. No run was added, but each of these
runs carries more devices, and bench ``ctle`` needs gmin stepping again to find its operating points at ss and
-40 C. Priced from hand runs of each bench's decks side by side on this host:

.. list-table::
   :header-rows: 1

   * - deck
     - before, CPU s
     - lane's load, CPU s
   * - bench ``ctle`` at ss and -40 C
     - 143.0 (commit 3144c5e)
     - 252.0 (commit 35ff0d4, both large-signal codes); 109.6 against 151.0 (commit c4dc909 with the transients at
       code 31 alone, as bench ``ctle`` runs them from commit bc138a8), run again beside four bench runs
   * - the 14 dB cable's stepped run of bench ``blocks`` at tt
     - 153.9 (the same deck without the detector)
     - 194.9 (commit 35ff0d4)

The limiter already loaded the 14 dB cable's stepped run, so the detector adds about 27 % there. The short
assembly's stepped run drove one limiter stage before, which saved about a third against the whole limiter, and now
drives the whole limiter and the detector. It was not timed against its former deck. Bench ``ctle`` drops its large-signal transients at code 0, whose figures fed no row, which
pays for about half of its own increase. The rest is not paid for, and ``ci_time_scaled`` stays listed.

``.ci/run`` on a clean clone of commit 8e85ac2 with an empty HOME, limited to two cores, had not ended after 1 hour
19 minutes, with its spec group still in the lanes at wire 1, and its lane deck at tt took 498.3 CPU s, as slow as
the slowest host seen. It was then widened to eight cores so that it could end inside the session, and its spec group
passed 80 of 93 items in 6,654 s. It ended ``SIGNOFF OPEN`` (exit 0) after 2 hours 22 minutes 39 s and 352.9 CPU
minutes in all, with the four faults caught in 1,766 s. This run therefore gives no two-core figure.

``.ci/run`` on a clean clone of commit 3224371, whose circuits and benches are those of commit 8e85ac2, with an empty
HOME and limited to two cores throughout, ended ``SIGNOFF OPEN`` (exit 0) after 1 hour 35 minutes 27 s and 181.3 CPU
minutes, its spec group in 4,638 s and its faults in 1,032 s, on a faster host whose lane deck at tt took 318.6 CPU s.
Scaled to the 495 CPU s host, that is 148 minutes and 282 CPU minutes, against 100 minutes and 200 CPU minutes, so
``ci_time_scaled`` stays listed.

The switched-segment CTLE
-------------------------

The CTLE's 31 segments and their code driver add 93 devices to the CTLE, and bench ``miller_cap_op`` is a new run at
every corner. Both were priced on this host from ``signoff sim`` runs, against the triode shunt's runs on the same
host under a like load (runs page):

.. list-table::
   :header-rows: 1

   * - run
     - triode shunt, CPU s
     - switched segments, CPU s
   * - bench ``ctle`` at ss, five runs (wire 1 and 2, 105 and -40 C)
     - 289 (commit 4d64389)
     - 315 (commit 27c9086, without gmin stepping); with it the deck at ss and -40 C alone took 78.2 against 43.8
   * - bench ``lane`` at tt and 25 C, whole bench
     - 439.1 (commit 4d64389)
     - 473.3 (commit 7837be0)
   * - of which the 14 dB cable's stepped CTLE run
     - 45.1
     - 79.7
   * - of which the block runs
     - 123.5
     - 159.4
   * - of which the lane deck
     - 273.9
     - 267.5
   * - bench ``miller_cap_op``, a corner
     - none
     - about 1

The CTLE's transients cost more at the high codes, where every segment is open and the sub-amplifiers swing most, so
the stepped runs, which every bench ``blocks`` and ``lane`` run makes, grow by about three quarters, while the lane
deck at the trained code does not move. At these rates the whole of CI grows by about 8 %, some 15 CPU minutes, which
nothing in this change pays for. ``.ci/run`` on a clean clone of commit 3144c5e, limited to two cores with an empty
HOME, ended ``SIGNOFF OPEN`` after 1 hour 8 minutes 3 s and 130.3 CPU minutes (spec 81 of 93 in 3,449 s, faults 4 of 4
in 580 s), with its lane deck at tt at 280.5 CPU s, so it scales to 120 minutes and 230 CPU minutes on the slowest host
seen, and ``ci_time_scaled`` stays listed.

The run that stands
-------------------

``.ci/run`` on a clean clone of commit 5ef23fc, limited to two cores (``taskset -c 0,1``) with an empty HOME, ended
``SIGNOFF OPEN`` (exit 0) on 2026-12-24 after **1 hour 39 minutes 4 s** of wall time and **190.4 CPU minutes** (11,272
s user and 149 s system, ``/usr/bin/time``): spec 79 of 91 items (5,043 s), faults 4 of 4 (834 s), 431 pytest cases.
``make crossed`` ran on the machine's other six cores for its first 20 minutes. The lane deck at tt took 372.3 CPU s,
1.50 times the 247.4 CPU s of the run of commit 2fdf562 on the same kind of host, so this host ran slower that day.
Scaled to the slowest host seen (495 CPU s for the deck), the run takes **132 minutes** and 253 CPU minutes, over the
100 minutes and 200 CPU minutes of the plan, and ``ci_time_scaled`` stays listed. Scaled instead to the host of the
run of 2fdf562, it takes 66 minutes and 126.5 CPU minutes, against 52 minutes 1 s and 101.0 CPU minutes then, so the
stepped CTLE runs cost about 25 CPU minutes a CI run.

Each bench run now steps the CTLE through the cable once a cable that it trains on, and again through a landing that
no run has measured (link model page, CTLE at large signal). That replaced the CTLE and limiter transient at codes 0
and 31 (33.6 CPU s) and the direction run (43.4 CPU s) of every block run, in bench ``blocks`` at tt on commit 1fa929b,
whose whole run took 331.5 CPU s. Against the run of 2fdf562, from the ``bench_cpu_s`` that the benches printed (this
run's figures also divided by 1.50, the ratio of the two lane decks):

.. list-table::
   :header-rows: 1

   * - runs
     - count
     - CPU s in the run of 2fdf562
     - CPU s in this run
     - divided by 1.50
   * - bench ``blocks`` at wire 1, both cables stepped, the short assembly stepped three times at ss and ff
     - 3
     - 528.5
     - 1,840.6
     - 1,223
   * - the detector fault's bench ``blocks`` runs
     - 3
     - 520.2
     - 1,059.0
     - 704
   * - bench ``lane`` at wire 2, the 14 dB cable stepped once
     - 3
     - 1,308.2
     - 2,081.6
     - 1,383
   * - bench ``lane`` at wire 1, at ss also the short assembly trained, stepped and its boost measured
     - 4
     - not recorded
     - 3,312.4
     - 2,201

In this run the stepped run of the 14 dB cable took 72 to 118 CPU s a bench run (207 CPU s in bench ``lane`` at ss and
-40 C, which stepped it twice), and the short assembly's 44 to 134 CPU s where it was stepped once and 120 to 243 CPU
s where it was stepped two or three times. Bench ``blocks`` at ss took 317.3 CPU s in the spec run of commit 191e202,
466.1 with every landing stepped and 440.0 once the first trainings alone ran between steppings (``signoff sim`` runs
beside other runs on six cores), so training only the first trainings between steppings saved 26 CPU s there.
No saving has been found that pays for the rest while keeping the figures, so the runs are not paid for, and the
overrun stays listed as ``ci_time_scaled`` with these figures.

Runs before
-----------

``.ci/run`` on a clean clone of commit edff466, limited to two cores (``taskset -c 0,1``, so ``make check`` ran 4 benches at
once), with an empty HOME, ended on 2026-12-23 after **58 minutes 43 s** of wall time and **113.8 CPU minutes**
(6,726 s user and 101 s system, ``/usr/bin/time``): spec 72 of 80 items (3,073 s), faults 4 of 4 (404 s), 361 pytest
cases. It ended ``SIGNOFF FAIL`` only because ``ls_boost_drop_adapted_cold`` had no item in ``signoff/pending`` yet.
``make crossed`` and ``make lane17`` ran beside it on the machine's other six cores until about two thirds of the way
through. The lane deck at tt took 273.3 CPU s, against 495 CPU s on the slowest host seen (the two-core run of commit
c345017). Scaled by that ratio, the run would take **106 minutes** of wall time and 206 CPU minutes on the slower host,
over the 100 minutes and 200 CPU minutes of the plan. The runs of commits 16b11a6, d99d614, a5db8ee and 98c8e50, before
the runs below were added, scaled to 98, 99, 102 and 104 minutes. The overrun is listed in ``signoff/pending`` as
``ci_time_scaled``. A second run, on a clean clone of commit 959c16b (documents and plots after edff466, the
cold drop's pending item among them) with the machine's other cores idle, ended ``SIGNOFF OPEN`` (spec 72 of 80, 2,829
s; faults 4 of 4, 392 s; 361 pytest cases; exit 0) after **54 minutes 23 s** and 105.3 CPU minutes (6,228 s user and
92 s system), with the same figures in every bench run. Its lane deck at tt took 271.1 CPU s, so it scales to **99
minutes** and 192 CPU minutes, inside the plan by under a minute. The two runs of the same sources differ by 7 % in
scaled time, so the item stays listed. Two later runs on clean clones of the same circuits, limited to two cores, scaled over the line again. The run of commit 726a277 ended ``SIGNOFF OPEN`` after 53 minutes 52 s and 104.2 CPU minutes with its lane deck at tt at 258.6 CPU s, which scales to 103 minutes and 200 CPU minutes. The run of commit 8f96f7c ended ``SIGNOFF OPEN`` after 1 hour 1 minute 19 s with its deck at 278.5 CPU s, which scales to 109 minutes. The run of commit 1b697c9, with the lint-clean RTL, the model's constants in their own module and the deck's trim from its cable, ended ``SIGNOFF OPEN`` (spec 72 of 80, 2,778 s; faults 4 of 4, 401 s; 385 pytest cases; exit 0) after **53 minutes 40 s** and 104.3 CPU minutes (6,158 s user and 102 s system) with the machine's other cores idle. Its lane deck at tt took only 235.5 CPU s, so it scales to **113 minutes** and 219 CPU minutes, although its wall and CPU time are those of the runs before it. The yardstick moves by more than the runs do, which the tool notes put at about 20 %. The run of commit 2fdf562 adds the short assembly and pays for it. ``.ci/run`` on a clean clone, limited to two cores,
with an empty HOME and the machine's other cores running ``make lane-short`` for its first five minutes, ended
``SIGNOFF OPEN`` (spec 75 of 87, 2,651 s; faults 4 of 4, 424 s; 394 pytest cases; exit 0) after **52 minutes 1 s**
and **101.0 CPU minutes** (5,952 s user and 109 s system). Its lane deck at tt took 247.4 CPU s, so it scales to **104
minutes** and 202 CPU minutes, and ``ci_time_scaled`` stays listed. Against the two-core run of commit 44be1d0 (53
minutes 29 s, 103.6 CPU minutes, the same circuits without the short assembly), the new runs and the saving that pays
for them were these, each from the ``bench_cpu_s`` that the benches printed in the two runs:

.. list-table::
   :header-rows: 1

   * - change
     - runs
     - CPU s in the run of 44be1d0
     - CPU s in the run of 2fdf562
   * - bench ``blocks`` at wire 2 dropped, its rows judged in bench ``lane``'s wire-2 runs
     - 3
     - 457.5
     - 0
   * - bench ``lane`` at wire 2 trains also from code 31 and at both offsets, and runs the direction check (23 to 24 CPU s) beside its deck
     - 3
     - 1,171.4
     - 1,308.2
   * - bench ``blocks`` at wire 1 with the short assembly's two trainings, its figures and a third cable in the AC run
     - 3
     - 557.6
     - 528.5
   * - the detector fault's bench ``blocks`` runs, the same additions
     - 3
     - 447.9
     - 520.2

The CPU time of the same runs moves by up to about 20 % between CI runs, so the short assembly's own cost is priced
from ``signoff sim`` runs of bench ``blocks`` one corner at a time on an otherwise idle host: 141.1, 129.9 and 170.6 CPU
s at tt, ss and ff on commit f8a98a1 against 146.8, 144.1 and 184.9 CPU s on the sources of commit 42c1b4c, 6 to 14
CPU s a run, of which the third cable's AC run is 1 to 1.5 s. Bench ``channel``'s third cable shares the 14 dB cable's
transient and raised its ngspice time from 9.5 to 15.4 CPU s (hand runs of the deck). In all, the three blocks runs
that went saved about 460 CPU s, and the new runs took about 200 (three wire-2 lanes about 135, the six blocks runs
that train the short assembly 40 to 85, the channel 6), so the run came out 2.6 CPU minutes shorter.

Each bench's share in the first run, from the ``bench_cpu_s`` that each command bench prints (every CPU second of the
bench, its ngspice runs and the logic simulator included):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU s
     - CPU s a run
   * - lane
     - 7
     - 3,023
     - 390 to 475, of which the deck 268 to 305
   * - blocks
     - 6
     - 1,095
     - 159 (ss, wire 2) to 211 (ff)
   * - flow
     - 1
     - 535
     - the stages that print their time
   * - interpolator
     - 4
     - 513
     - 
   * - sampler
     - 4
     - 203
     - 
   * - faults: ``blocks`` for ``detector_band_cap``
     - 3
     - 490
     - 
   * - faults: ``sampler`` for ``sampler_tail_cut``
     - 2
     - 100
     - 
   * - faults: the flow's synthesis check for ``word_clock_divide_by_4``
     - 1
     - 19
     - 
   * - the rest: benches ctle (7 runs), dividers (6), rx_input (6), channel (1) and logic (2, the fault's run with it), which print no CPU figure, with pytest, synthesis, the venv and signoff
     - 
     - 850
     - 

The runs that this commit's benches added, priced from the same run:

.. list-table::
   :header-rows: 1

   * - run
     - where
     - CPU s a run
     - CPU s in the CI run
   * - ``blocks_direction``, the transistor detector's direction
     - every bench ``blocks`` run, the fault's three included
     - 19 to 26
     - about 210
   * - the large-signal boost at the adapted code, two launches
     - bench ``lane`` at ss only, where its rows judge it
     - 19 to 22
     - 62
   * - headroom saves of ``vdssat`` and the nodes
     - the CTLE transient of every block run and the lane deck
     - within the runs' noise
     - 
   * - the offset draws on the finer ramp
     - every block run
     - under 1 s less
     - 

The RTL lint in ``make rtl`` (0.06 CPU s), the documents test, the nominal-parameter test and the lane deck's short-cable cases (3.8 CPU s together, with their two small ngspice runs) add under 4 CPU s to a CI run (hand runs on commit d78ff44). The lane deck's trim from its cable's length leaves the 14 and 17 dB decks byte for byte as they were, so their CPU time is unchanged.

No saving has yet been found that keeps the figures. A solver tolerance of 2e-3 on the lane deck saved 2.4 % of its
CPU time (hand runs of the deck at tt), a floorplan at 25 % utilisation made the detailed router slower (a hand run of
bench ``flow`` on one thread), and a 4 ns shorter cable line in the CTLE transient saved 14 % of that run but moves its
fit.

The load-coded CTLE costs CPU time in its own runs. Bench ``ctle``'s deck at tt took 56.4 CPU s against 40.8 s for the
binary array's (hand runs of both decks, one at a time), 1.38 times as much, and the CTLE's AC and transient runs in
bench ``blocks`` took 33.3 CPU s at tt against 28.9 s (bench ``blocks`` at tt on commits d5a8280 and
86e88ad). Bench ``ctle`` runs ss at 105 C twice, once for the rows at the corner's own temperature and once for those
that name 105 C.

Earlier runs on a slower host: ``.ci/run`` on a clean clone of commit c345017 on two cores took 1 hour 44 minutes 17 s
and 203.4 CPU minutes, and one of commit 11acfae on 8 cores 29 minutes 42 s and 207.9 CPU minutes. The lane deck's
step and the runs behind it (a 1.5 ps reference, 3, 3.5 and 4 ps) are in the design failures, under the lane deck at
a larger time step. Saving only the vectors that the bench reads cut the deck's memory from 540 to 82 MB.
