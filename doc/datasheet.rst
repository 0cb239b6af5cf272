beicap-rx receive lane
======================

beicap-rx is a 12 Gb/s NRZ receive lane for a display timing controller that takes its video over a thin coaxial
cable. It takes the differential signal at the pads and delivers 16-bit data words on a 750 MHz word clock. It is a
pre-layout design on the ASAP7 predictive FinFET PDK and runs from one 0.7 V supply (5% either way) from -40 to
105 °C. The analog path is clocked at half rate from a 6 GHz quadrature clock.

The equaliser is a two-stage CTLE whose source degeneration capacitance comes from a Miller active capacitor: a fixed
capacitor Cs around an inverting sub-amplifier of gain -G, so that Ceff = Cs(1 + G). The sub-amplifier's load is 31
switched segments between its outputs, one for each line of the 5-bit CTLE code decoded into 31 thermometer lines.
Each segment is fully on or fully off, so code 0 closes every segment (least boost) and code 31 opens them all (most
boost).
The lane adapts this code itself. A spectral-balance detector compares the high-band and low-band power of the CTLE
output with that of the limiter output, and the logic steps the CTLE code from the high-band decision and the
limiter's swing code from the low-band decision. A bang-bang CDR steers a quadrature phase interpolator that clocks
the data and edge samplers.

In normal operation you release reset with the transmitter sending PRBS7. The logic waits for the limiter's offset
loop, adapts the CTLE and swing codes, locks the clock loop, checks PRBS at the lock phase and at 8 interpolator codes
either side, and then asserts ``ready``. If you asked for video, the checker is switched off at that point and the
words carry your data. A channel that the CTLE cannot equalise ends in ``beyond_reach`` and never in ``ready``.

Function
--------

The signal passes the pad and termination (``rx_term``), two CTLE stages with their Miller capacitors, and a
four-stage limiter with an offset loop. Four StrongARM samplers take the limiter output on the rising and falling
edges of a data clock and of an edge clock that runs half a UI later. Each sampler feeds a 1:4 demultiplexer to
1.5 GHz, and the logic pairs two 1.5 GHz cycles into one data word and one edge word at 750 MHz.

.. code-block:: text

   padp/padn -> rx_term -> CTLE stage 1 -> CTLE stage 2 -> limiter x4 -> samplers D0 D180 E90 E270 -> demux4 x4
                          therm[30:0]    therm[30:0]        swing[2:0]     ^                              |
                               |                                |          | data and edge clocks         | 1.5 GHz
                               +--> spectral-balance detector <-+          |                              v
                                        hp, lp                       clk_buffer -> pi_slice x2 -> cml2cmos
                                           |                         (6 GHz I/Q)    (code, code + 32)
                                           v                                          ^
                                    rx_logic (750 MHz): adaptation, CDR, PRBS check, bring-up, registers
                                           -> CTLE, swing and interpolator codes, data and edge words, ready

The bias block takes one 20 uA reference current and gives every block its own current through a replica loop that
holds I times R constant over the resistor spread. The dividers of the data and edge clocks are released together
from one reset retimed on the data clock, so the edge word stays aligned with the data word.

Analog lane ports
-----------------

The analog lane is the subcircuit ``rx_lane``. Every code input is a static CMOS level, and every output is a CMOS
level.

====================================== ===== ================================================================
port                                   dir   meaning
====================================== ===== ================================================================
padp, padn                             in    differential line input at the pads, 50 ohm a side
cip, cin, cqp, cqn                     in    6 GHz quadrature clock, I and Q pairs
iref                                   in    20 uA bias reference current
therm30 .. therm0                      in    CTLE code as thermometer lines, code n raises therm0 .. therm(n-1)
swing2 .. swing0                       in    limiter swing code, swing2 most significant
td31 .. td0, sid, sqd                  in    data slice thermometer units and I and Q sign bits
te31 .. te0, sie, sqe                  in    edge slice thermometer units and I and Q sign bits
rst                                    in    divider reset, active high, retimed inside the lane
qd0_3 .. qd0_0, qd180_3 .. qd180_0     out   data demultiplexer outputs, q0 oldest
qe90_3 .. qe90_0, qe270_3 .. qe270_0   out   edge demultiplexer outputs, q0 oldest
c1p5d                                  out   1.5 GHz clock of the data divider
swap, az, dclk                         in    detector path swap, auto-zero and comparator clock
hp, lp                                 out   detector decisions of the high and low bands
vdd, vss                               in    supply and ground
====================================== ===== ================================================================

The demultiplexer outputs change on the falling edge of ``c1p5d`` and are taken by the logic on its rising edge.
Within one word the bits arrive in the order D0.q0, E90.q0, D180.q0, E270.q0, D0.q1 and so on.

Logic ports
-----------

The logic is the SystemVerilog module ``rx_logic``. It runs on the word clock, except for its input stage, which
runs on ``clk_half``.

============================== ===== ===== =============================================================
port                           dir   width meaning
============================== ===== ===== =============================================================
clk_half                       in    1     1.5 GHz clock, from ``c1p5d``
rst                            in    1     asynchronous reset, active high
d0, d180, e90, e270            in    4     demultiplexer outputs q3..q0, bit 0 oldest
det_hp, det_lp                 in    1     detector decisions, from ``hp`` and ``lp``
det_swap, det_az, det_clk      out   1     detector sequencing, to ``swap``, ``az`` and ``dclk``
ctle_code                      out   5     CTLE code, for information
ctle_therm                     out   31    CTLE thermometer lines, to ``therm30`` .. ``therm0``
swing_code                     out   3     limiter swing code, to ``swing2`` .. ``swing0``
pi_code                        out   7     data slice phase code, for information
pi_therm_data, pi_therm_edge   out   32    thermometer units, to ``td31`` .. ``td0`` and ``te31`` .. ``te0``
pi_sign_i_data, pi_sign_q_data out   1     data slice sign bits, to ``sid`` and ``sqd``
pi_sign_i_edge, pi_sign_q_edge out   1     edge slice sign bits, to ``sie`` and ``sqe``
clk_word                       out   1     750 MHz word clock
data_word, edge_word           out   16    received words, bit 0 oldest
ready, beyond_reach            out   1     bring-up status
reg_addr                       in    6     register address, word clock domain
reg_write                      in    1     write strobe, one word clock long
reg_wdata                      in    16    write data
reg_rdata                      out   16    read data, one word clock after the address
============================== ===== ===== =============================================================

Every code output moves by at most one step a word, so a code override or a coarse adaptation step is slewed one
step a word. The LSB of ``swing_code`` can change every word, because a first-order sigma-delta dithers it to give
quarter steps of swing. It goes on changing after the swing loop has settled, since the freeze holds the level and
not the code. The word clock comes from a divide-by-two register on ``clk_half`` through a buffer. A word is loaded on
the ``clk_half`` edge that takes the word clock low, so it is stable for a whole 1.5 GHz cycle before the word clock
rises. When you time the logic, put the generated clock on that buffer and not on the register output.

Supplies, bias and clocks
-------------------------

============== ==============================================================================================
input          requirement
============== ==============================================================================================
vdd            0.7 V, 5% either way, one supply for every block
iref           20 uA into the bias block
6 GHz clock    four phases (I, I inverted, Q, Q inverted), Q a quarter period after I, each line 0.3 V peak
               to peak from vdd - 0.3 V to vdd, from 50 ohm with about 15 ps from 20% to 80%
rst            held high until the 6 GHz clock runs, then released
============== ==============================================================================================

In ngspice 45, do not call the supply net vdd in a deck that defines a parameter vdd, because ngspice then renames
the node inside ``rx_lane`` and the lane draws no current. The lane bench calls it supply.

The lane has been simulated with the inputs of the table above only, and with the transmitter of the testbench:
800 mVppd into 50 ohm with 20 ps edges behind a 150 fF pad, AC-coupled through 100 nF. The lane's supply current by
block group at tt was 18.2 mA in all (bench ``lane``, schematic, two-core CI run of commit 5ef23fc):

=========================== =========
block group                 mA
=========================== =========
termination                 0.05
CTLE                        8.53
limiter                     4.79
detector                    0.08
clock path                  3.95
samplers                    0.20
dividers and demux          0.12
bias                        0.42
=========================== =========

Drive ``rst`` of the lane and ``rst`` of the logic from one reset. The logic's clock domains each release their reset
through two flops once ``clk_half`` runs, and the word-clock domain comes out of reset two word clocks after the
divider starts.

Registers
---------

Every register is 16 bits wide. You write a register by holding ``reg_addr`` and ``reg_wdata`` with ``reg_write``
high for one word clock, and read it on ``reg_rdata`` one word clock after you set ``reg_addr``. Unused bits and
unused addresses read as 0, and writes to read-only registers are ignored. The reset values below are those of
``rtl/rx_regs.sv``.

======= ==================== ====== ========= ==================================================================
address name                 access reset     meaning
======= ==================== ====== ========= ==================================================================
0x00    CONTROL              rw     0x0001    mode and sequencer control, see below
0x01    STATUS               r                sequencer and loop status, see below
0x02    FLAGS                r, w1c 0x0000    sticky event flags, see below
0x03    CTLE_OVERRIDE        rw     0x0000    [15] enable, [4:0] CTLE code
0x04    SWING_OVERRIDE       rw     0x0000    [15] enable, [2:0] swing code
0x05    PI_OVERRIDE          rw     0x0000    [15] enable, which holds the clock loop, [6:0] phase code
0x06    LOOP_GAINS           rw     0x00a4    [3:0] proportional shift, [7:4] integral shift, each step 1024 >> shift LSB
0x07    PHASE_WORDS          rw     0x010e    detector phase length in words (270)
0x08    OFFSET_WORDS         rw     0x1000    wait for the limiter offset loop in words (4,096)
0x09    ADAPT_TIMEOUT        rw     0x8000    adapt state time-out in words (32,768)
0x0a    LOCK_TIMEOUT         rw     0x2000    lock state time-out in words (8,192)
0x0b    CHECK_TIMEOUT        rw     0xc000    check state time-out in words (49,152)
0x0c    TRANSITION_FLOOR     rw     0x0020    [7:0] fewest data transitions a window needs, per 16 words (32)
0x0d    PRESET_14DB          rw     0x001f    [4:0] CTLE start code, [10:8] swing start code, 14 dB cable
0x0e    PRESET_17DB          rw     0x001f    [4:0] CTLE start code, [10:8] swing start code, 17 dB cable
0x0f    SCAN_LIMIT           rw     0x0028    [5:0] largest eye-scan offset in codes (40)
0x10    SCAN_WORDS           rw     0x0100    dwell at each eye-scan step in words (256)
0x11    SCAN_LATE            r                [5:0] offset reached on the late side
0x12    SCAN_EARLY           r                [5:0] offset reached on the early side
0x13    SCAN_LATE_ERRORS     r                errors of the last dwell on the late side
0x14    SCAN_EARLY_ERRORS    r                errors of the last dwell on the early side
0x15    ERROR_COUNT          r, wc  0x0000    checker errors after ready, held at 0xffff, cleared by any write
0x16    ADAPT_WORDS          r                words spent in the adapt state, held at 0xffff
0x17    CHECK_ATTEMPTS       r                failed check attempts, held at 0xffff
0x18    CODES                r                [4:0] CTLE code, [7:5] swing code, [14:8] data slice phase code
0x19    INTEGRATOR           r                clock loop integrator, signed, 1024 is one code a word
0x1a    LOCK_CODE            r                [6:0] clock loop phase code
0x1b    PRESET_SHORT         rw     0x010f    [4:0] CTLE start code, [10:8] swing start code, short assembly
0x1c    CABLE                rw     0x0000    [1:0] cable whose preset is used, see below
0x1f    SCRATCH              rw     0x0000    free for your use
======= ==================== ====== ========= ==================================================================

CONTROL fields:

=== =========== =========================================================================================
bit name        meaning
=== =========== =========================================================================================
0   run         1 runs the sequencer, 0 holds it in its reset state
1   prbs31      1 checks PRBS31, 0 checks PRBS7
2   video       1 enters video mode once ``ready`` is asserted
3   (unused)    reads as 0, and the cable is selected in CABLE
4   skip_adapt  1 skips adaptation, so the preset's codes are the fixed codes
5   scan_start  1 starts an eye scan, write only, reads as 0
6   reseed      1 seeds the checker again, write only, reads as 0
=== =========== =========================================================================================

Note that a write of ``scan_start`` or ``reseed`` also writes bits 4:0. Write them together with the present mode
bits (0x0021 starts a scan in PRBS7 mode, for example).

STATUS bits:

===== =============== ===================================================================
bit   name            meaning
===== =============== ===================================================================
2:0   state           bring-up state code, see the bring-up table
3     ready           lane ready
4     beyond_reach    check time-out reached
5     cdr_locked      a lock window has passed and the lane is checking or ready
6     synced          checker in sync
7     video_active    video mode entered
8     ctle_settled    CTLE loop settled
9     swing_settled   swing loop settled and frozen
10    ctle_pinned     CTLE loop settled against an end of its range
11    swing_pinned    swing loop settled against an end of its range
12    scan_busy       eye scan running
13    scan_done       eye scan finished
14    cable_unknown   the last write to CABLE named no cable
===== =============== ===================================================================

FLAGS bits stay set until you write a 1 to them or reset the logic:

=== ================= ===================================================================
bit name              set when
=== ================= ===================================================================
0   offset_done       the offset state ends
1   adapt_done        both adaptation loops have settled
2   locked            a lock window passes
3   ready_reached     the ready state is entered
4   adapt_timeout     the adapt state times out
5   lock_timeout      the lock state times out
6   check_timeout     the check state times out, with ``beyond_reach``
7   edge_misaligned   a window finds the edge word out of step with the data word
=== ================= ===================================================================

Operation
---------

Bring-up
~~~~~~~~

The sequencer starts as soon as reset is released, because ``run`` resets to 1. To change settings first, write
CONTROL with ``run`` cleared, write the settings, and then set ``run`` again. Clearing ``run`` at any time returns the
sequencer to its reset state.

==== ======= =============================================================================== ====================
code state   what happens                                                                    ends after
==== ======= =============================================================================== ====================
0    reset   the loops load the start codes of the selected preset                           one word
1    offset  the limiter offset loop settles, and the clock loop runs from here on           OFFSET_WORDS
2    adapt   both adaptation loops run until both have settled                               ADAPT_TIMEOUT
3    lock    lock windows of 1,024 words are judged until one passes                         LOCK_TIMEOUT
4    check   PRBS windows of 4,096 words at the lock phase, at +8 and at -8 codes            CHECK_TIMEOUT
5    ready   ``ready`` is asserted, and video mode is entered if it was requested
6    fail    ``beyond_reach`` is asserted
==== ======= =============================================================================== ====================

A lock window passes on enough data transitions, balanced early and late votes, an integrator that stays within a
band that grows with the frequency offset, an integrator mean close to that of the previous window, and edge bits
that agree with equal neighbouring data bits. The first window after the lock state is entered only records its
mean. A check window passes when the checker stays in sync without an error for 4,096 words, with enough transitions
and an aligned edge word. An error ends the attempt, and the next one begins with fresh lock windows.

The time-outs behave differently. An adapt time-out sets ``adapt_timeout`` and goes on to lock with the codes
reached. A lock time-out sets ``lock_timeout`` and goes on to the check state, which then starts with a lock window
of its own, so ``ready`` always follows a passed lock window. Only the check time-out, counted from the end of the
lock state, sets ``check_timeout`` and raises ``beyond_reach``. An adaptation that ends pinned at an end of the code
range sets a pinned bit in STATUS and goes on to lock like any other.

At the reset values and 750 MHz, one word is 1.33 ns. The offset wait takes 5.5 us, and the time-outs are 43.7 us
(adapt), 10.9 us (lock) and 65.5 us (check). A lane that fails every step therefore raises ``beyond_reach`` about
126 us after the sequencer starts. Row ``adapt_words`` of the performance tables gives the words that adaptation
took on the model, from either end of the code range.

PRBS check and video
~~~~~~~~~~~~~~~~~~~~

The checker takes non-inverted PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), as set by ``prbs31``. It seeds from
the received bits, refuses an all-zero seed and then predicts every bit from its own generator, so each bit error is
counted once. A word with eight or more errors makes it seed again. You can force a new seed with ``reseed``. After
``ready``, ERROR_COUNT counts the errors of every word outside an eye scan.

A link that is to carry video must be brought up with ``video`` set, and the transmitter must send the selected PRBS
until ``ready``. The check runs during bring-up in every mode, and the checker is switched off only once ``ready`` is
asserted and video mode is entered (``video_active`` in STATUS). The words then carry the transmitted data, and the
clock loop keeps tracking it.

Cable presets and fixed codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three presets hold the start codes of the cables: PRESET_14DB for the 14 dB cable, PRESET_17DB for the 17 dB cable
and PRESET_SHORT for the short assembly. Bits 4:0 of each hold the CTLE start code and bits 10:8 the swing start
code. Bits 1:0 of CABLE select the preset, and the loops load the selected start codes in the reset state.

===== ============== ============
CABLE cable          preset
===== ============== ============
0     14 dB cable    PRESET_14DB
1     17 dB cable    PRESET_17DB
2     short assembly PRESET_SHORT
===== ============== ============

With adaptation on (``skip_adapt`` clear), the start codes only set where the loops begin. With CONTROL bit 4
(``skip_adapt``) set, the sequencer goes from the offset state straight to lock, and the preset's codes are the fixed
codes of the CTLE and the limiter swing. To run a cable of known loss without adaptation, write CABLE and the
preset's codes, set ``skip_adapt``, and set ``run``. The 14 dB and 17 dB presets reset to 0x001f (CTLE code 31,
swing code 0) and PRESET_SHORT to 0x010f (CTLE code 15, swing code 1).

A write of 3 to CABLE names no cable. It is stored as 0, so CABLE reads back 0 and the 14 dB preset is used, and it
sets ``cable_unknown`` in STATUS. The bit stays set until a write names a cable or the logic is reset.

Code overrides
~~~~~~~~~~~~~~

CTLE_OVERRIDE, SWING_OVERRIDE and PI_OVERRIDE each replace one code while their bit 15 is set. A CTLE or swing
override takes the code from its loop, with or without adaptation. A phase override holds the clock loop at the
given phase code, and the slices follow it as they follow the loop: the data slice at that code (plus the check or
scan offset) and the edge slice at that code + 32. The outputs slew to an override one step a word. Clear bit 15 to
return the code to its loop.

Eye scan
~~~~~~~~

Write CONTROL with ``scan_start`` set while the lane is ready and not in video mode. The clock loop stays closed and
the edge slice stays at lock + 32. The data slice first dwells SCAN_WORDS words at the lock phase, then steps one code
later and dwells again, until the error rate of a dwell passes 1e-2 or the offset reaches SCAN_LIMIT. It then walks
back one code a word and scans the early side the same way. SCAN_LATE and SCAN_EARLY give the offset reached on each
side in interpolator codes (1/64 UI each), SCAN_LATE_ERRORS and SCAN_EARLY_ERRORS the errors of the last dwell on
each side, and ``scan_done`` in STATUS marks the end.

Beyond reach
~~~~~~~~~~~~

A channel beyond the CTLE's reach, a dead input or a constant input cannot pass a check window, because the eye is
closed, the transition floor fails or the checker refuses an all-zero seed. The sequencer then stays in the check
state until CHECK_TIMEOUT, sets ``check_timeout`` in FLAGS and asserts ``beyond_reach``. It never asserts ``ready`` on
such a channel, in PRBS mode or with video requested. An edge divider that starts one cycle off sets
``edge_misaligned`` and no window passes, so such a lane ends in ``beyond_reach`` too. To try again, clear and set
``run``.

Performance
-----------

The tables below hold every row of the specification and every project row with its limit and its value at each
corner. Each figure is labelled with its source:

* cable model: the project's RLGC model of the cable assembly with its pads, in ngspice,
* schematic: an ngspice simulation of the lane's SPICE schematics with junction areas and estimated wire loads,
* model: the link model fitted to the same run's block simulations, with the logic's training in Icarus on it,
* RTL: the SystemVerilog logic in Icarus around the link model,
* routed layout: the logic after the kit's stock OpenROAD flow.

Nothing is extracted. The cables are the project's own RLGC models of a coaxial assembly, and no compliance with any
standard is claimed. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C) and ff (0.735 V, -40 °C), with every
resistor and capacitor scaled by 1.0, 1.2 and 0.8. Rows named ``*_wire2x`` hold a row of the same stem with every
estimated wire capacitor doubled. The rows are judged on the 14 dB cable, except ``channel17_loss`` and
``errors_17db`` on the 17 dB cable and the ``short_*`` rows on the short assembly (0.35 m, 5.00 dB at 6 GHz), on which
the detector's balance lies inside the CTLE's range.

The PRBS rows on the transistor lane compare a few hundred bits (row ``prbs_bits``). They show that the codes and
phase found on the model carry data through the transistors, and they do not show a low error rate. The opening at
1e-12 is an estimate from the model, with 1 ps rms jitter and 1 mV rms noise at +300 and -300 ppm.

.. include:: datasheet_figures.rst

Further figures
~~~~~~~~~~~~~~~

=========================================================== ====================== ==========================================
figure                                                      value                  source and run
=========================================================== ====================== ==========================================
PRBS7 through the 17 dB cable at tt and 25 °C, transistors  0 errors in 264 bits   schematic, ``make lane17`` on the sources
                                                                                   of commit edff466
codes found from the 17 dB preset (CTLE, swing, phase)      31, 0, 30              model, the same run
words of adaptation from the 17 dB preset                   4,338                  model, the same run
CTLE-output eye through the 17 dB cable                     96.4 mV, 0.729 UI      schematic, the same run
data sampler margin through the 17 dB cable, early, late    16.3 ps, 43.6 ps       schematic, the same run
model agreement through the 17 dB cable, height, width      13.4 %, 17.8 %         model against schematic, the same run
PRBS7 through the short assembly at tt, 25 °C, transistors  0 errors in 264 bits   schematic, ``make lane-short`` on commit
                                                                                   2fdf562
codes found on the short assembly (CTLE, swing, phase)      15, 1, 94              model, the same run
words of adaptation from code 0 on the short assembly       5,964                  model, the same run
CTLE-output eye through the short assembly                  169.1 mV, 0.938 UI     schematic, the same run
data sampler margin through the short assembly, early, late 26.4 ps, 51.4 ps       schematic, the same run
model agreement through the short assembly, height, width   12.2 %, 3.5 %          model against schematic, the same run
energy at tt                                                1.060 pJ/bit           schematic, two-core CI run of commit 5ef23fc
routed logic                                                7,835 cells, 951.5 um2 routed layout, two-core CI run of commit 5ef23fc
                                                            in a 2,423 um2 core
setup and hold slack of the routed logic at the slow corner 93.1 ps, 15.9 ps        routed layout, the same run
setup and hold slack of the routed logic at the fast corner 420.6 ps, 20.1 ps       routed layout, the same run
=========================================================== ====================== ==========================================

The figures of bench ``flow`` are timed with the flow's extracted parasitics of the routed logic (``6_final.spef``)
in one OpenROAD session for each kit corner, each with only that corner's libraries loaded.

Plots
-----

.. figure:: plots/channel_loss.png

   Insertion loss of the three cables with their connectors: the 14 dB cable, the 17 dB cable and the short assembly
   (bench ``channel``, ngspice run of the cable models, two-core CI run of commit 2fdf562).

.. figure:: plots/eye_against_code.png

   Model eye height at the CTLE output against CTLE code for the three cables at tt, ss and ff, with the best code of
   each marked (bench ``blocks``, model, two-core CI run of commit 5ef23fc, drawn by
   ``scripts/plot_eye_against_code.py``).

.. figure:: plots/lane_eye_tt.png

   Eyes at the CTLE output and at the sampler input, PRBS7 at 12 Gb/s through the 14 dB cable (bench ``lane`` at tt,
   schematic, two-core CI run of commit 5ef23fc).

.. figure:: plots/lane_eye_ss.png

   The same at ss (bench ``lane`` at ss, schematic, two-core CI run of commit 5ef23fc).

.. figure:: plots/lane_eye_ff.png

   The same at ff (bench ``lane`` at ff, schematic, two-core CI run of commit 5ef23fc).

.. figure:: plots/bathtub_tt.png

   Bathtub of the estimated error rate against sampling phase at +300 and -300 ppm (bench ``blocks`` at tt, model,
   two-core CI run of commit 5ef23fc).

.. figure:: plots/training_tt.png

   CTLE, swing and phase codes during bring-up from code 0 and code 31 (bench ``blocks`` at tt, model, with the
   logic in Icarus, two-core CI run of commit 5ef23fc).

.. figure:: plots/interpolator_ss.png

   Phase of the 6 GHz interpolator output against its code over all 128 codes, and the INL from the best straight
   line, with the quadrant crossings marked (bench ``interpolator`` at ss and 105 °C, schematic, from a ``signoff
   sim`` run on the circuits of commit 8f2eb2d).

.. figure:: plots/routed_logic.png

   The routed logic (bench ``flow``, the kit's stock OpenROAD flow, routed layout, release run of commit 2279e86).

What is not met
---------------

The items below stand in the pending list of the sign-off configuration. signoff still runs and prints each of them.
The figures are those of ``signoff sim`` runs of benches ``ctle``, ``blocks`` and ``lane`` on commits 27c9086 and
47b7321, the switched-segment CTLE, unless an item says otherwise.

================================ =====================================================================================
item                             figure and reason
================================ =====================================================================================
subamp_pole                      The output pole of the CTLE's Miller sub-amplifiers at code 31 is 4.29 GHz at ss and
                                 105 °C (4.27 GHz with wire 2), against at least 15 GHz. The boost at 6 GHz that the
                                 sub-amplifier's gain-bandwidth product buys meets every boost row, and the same boost
                                 with a 15 GHz pole would take about 1.8 times that product, some 26 mA against the
                                 energy row. Three attempts measured the pole, and the row carries their out-of-reach
                                 records.
best_code_range                  The best-eye code of the 14 dB cable is 31 at tt and ff and 30 at ss, against 3 to
                                 28. Code 31 gives about 11.7 dB at tt and 8.5 dB at ff, under the about 12 dB that
                                 the cable's best eye asks. The row carries the out-of-reach records of six attempts,
                                 the fifth with the analysis that every remaining lever breaks a met row. The sixth,
                                 the switched segments, changed the steps, not the top of the range.
swing_code_low                   Adaptation leaves the limiter swing code at 0 at tt, ss and ff, against at least 1. A
                                 swing range centred on the CTLE's low band made one swing code worth about six CTLE
                                 codes at ss and broke adaptation there, so the range was taken back.
detector_direction               At ss, with wire 1 and 2, the best eye sits at code 30 and code 31 is judged above it
                                 for the first time. There the transistor detector, like the model, asks for more
                                 boost, which counts 2 misses against 0. The high-pass balance lies at or above code
                                 31, one code over the best eye, and adaptation still lands within 0 codes of the best
                                 eye.
boost_steps_stretch              The stretch rows ``boost_step_min`` and ``boost_step_max`` give 0.206 to 0.518 dB at
                                 tt and 0.214 to 0.427 dB at ss, inside 0.2 to 0.6 dB, and 0.112 to 0.520 dB at ff. At
                                 ff the closed segments swamp the sub-amplifier's transconductance at the low codes.
                                 signoff prints a missed stretch row only as a note, so it is listed here.
headroom                         The least Vds - Vdsat of the CTLE's and limiter's tail and input devices with PRBS7
                                 through the 14 dB cable is -216.6 mV at ss and 105 °C and -181.3 mV at -40 °C,
                                 against at least 50 mV. The first Miller sub-amplifier at code 31 and the first CTLE
                                 stage's inputs run in triode on data, and every CTLE tail has under 30 mV.
short_adapt_from_code0           On the short assembly at ss, adaptation from code 0 lands at CTLE code 15, 9 codes
                                 from the balance at code 6, against at most 2 (1 at tt and ff). The landing keeps
                                 99.6 % of the best eye.
short_adapt_from_code31          On the short assembly at ss, adaptation from code 31 lands at CTLE code 11, 5 codes
                                 from the balance at code 6, against at most 2 (1 at tt and 0 at ff).
short_swing_code_low             At tt and ff adaptation on the short assembly leaves the swing code at 0, against at
                                 least 1 (1 at ss). There the CTLE's low band at the landing lies under the smallest
                                 swing, as it does for the 14 dB cable.
crossed_opening_1e12             Outside CI, at ss with resistors and capacitors scaled by 0.8, the estimated opening
                                 at 1e-12 is 0.227 UI on the model against 0.25 UI (``make crossed`` on the sources of
                                 commit 5ef23fc, with the triode shunt).
crossed_adaptation               Outside CI, adaptation ends 10 codes from the best-eye code 31 at ff with passives
                                 scaled by 1.2, although both detectors point towards the best eye at the codes
                                 judged, and 2 codes from it at ss and -40 °C (``make crossed`` on the sources of
                                 commit 5ef23fc, with the triode shunt).
detector_offset_grid             The detector's offset draws are read on a 0.35 mV grid, but at a 10 ps largest step
                                 one reading in eight sits one step from the value at 5 and 3 ps.
ci_time_scaled                   The two-core CI run of commit 5ef23fc took 1 hour 39 minutes 4 s and 190.4 CPU
                                 minutes here, which scale to 132 minutes and 253 CPU minutes on the slowest host
                                 seen, against 100 minutes and 200 CPU minutes. The stepped CTLE runs through the
                                 cables are not paid for.
================================ =====================================================================================

The pending column of the performance tables is written from the pending list when the tables are generated, so it
shows the list of that run.
