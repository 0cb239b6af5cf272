Lane logic
==========

The lane logic closes the receiver's loops. It adapts the CTLE code and the limiter swing from the spectral-balance
detector, recovers the clock with a bang-bang loop that steers both interpolator slices, checks PRBS7 or PRBS31 on
the received words and brings the lane up through a sequencer that asserts ``ready`` only on an open eye. It is
synthesisable SystemVerilog under ``rtl/``, one module a file.

Everything runs on the 750 MHz word clock except ``rx_word``, which takes the four demux outputs on the rising edge
of the 1.5 GHz ``clk_half`` (c1p5 of the data demux) and pairs two cycles into a 16-bit data word and a 16-bit edge
word, bit 0 oldest. The word clock is the output of a divide-by-two register on ``clk_half``, driven out through a
buffer. A finished word is loaded on the ``clk_half`` edge that takes the word clock low, so it is stable for a whole
1.5 GHz cycle before the word clock rises again. The flow must put its generated clock on that buffer and not on the
register output.

``rst`` is asserted asynchronously and released through two flops in each clock domain. The word-clock domain is
released two word clocks after the divider starts.

Modules
-------

============== ==========================================================================================
module         function
============== ==========================================================================================
rx_logic       top, reset release in each domain, the two interpolator encoders
rx_word        1:2 stage, word clock divider
rx_sequencer   bring-up states, lock and check windows, time-outs, flags
rx_adapt       detector sequencing, CTLE and swing loops, swing sigma-delta, CTLE thermometer decoder
rx_cdr         Alexander phase detector, second-order loop, slice codes
rx_prbs        PRBS7 and PRBS31 checker
rx_eyescan     data-slice offset scan
rx_regs        register block
rx_pi_encode   7-bit phase code to 32 thermometer units and two sign bits, as ``pi/encode.py``
============== ==========================================================================================

Top-level ports
---------------

============================== ===== ===== =============================================================
port                           dir   width meaning
============================== ===== ===== =============================================================
clk_half                       in    1     1.5 GHz c1p5 of the data demux
rst                            in    1     asynchronous reset, active high
d0, d180, e90, e270            in    4     demux outputs q3..q0, bit 0 oldest
det_hp, det_lp                 in    1     detector comparator outputs
det_swap, det_az, det_clk      out   1     detector sequencing
ctle_code                      out   5     CTLE code
ctle_therm                     out   31    CTLE code as thermometer lines, line k high when the code is above k
swing_code                     out   3     limiter swing code
pi_code                        out   7     data slice phase code
pi_therm_data, pi_therm_edge   out   32    interpolator thermometer units
pi_sign_i_*, pi_sign_q_*       out   1     interpolator sign bits of each slice
clk_word                       out   1     750 MHz word clock
data_word, edge_word           out   16    received words, bit 0 oldest
ready, beyond_reach            out   1     bring-up status
reg_addr                       in    6     register address, word clock domain
reg_write                      in    1     write strobe, one word clock
reg_wdata                      in    16    write data
reg_rdata                      out   16    read data, one word clock after the address
============================== ===== ===== =============================================================

Every code output moves by at most one step a word. Larger moves, such as a coarse adaptation step or a code
override, are slewed one step a word. ``ctle_therm`` is registered in the same flops as ``ctle_code``, decoded from the
code's next value, so each step of the code moves exactly one line and reset leaves every line low at code 0.

Bring-up
--------

After reset the sequencer starts at once, because ``run`` resets to 1. To change settings before bring-up, write
``CONTROL`` with ``run`` cleared, write the settings, then set ``run`` again. Clearing ``run`` at any time returns the
sequencer to its reset state.

======= =========== ==========================================================================================
code    state       what happens
======= =========== ==========================================================================================
0       reset       the adaptation loops load the start codes of the selected cable preset
1       offset      waits ``OFFSET_WORDS`` for the limiter offset loop; the clock loop runs from here on
2       adapt       runs both adaptation loops until both have settled, or until ``ADAPT_TIMEOUT``
3       lock        judges lock windows of 1,024 words until one passes, or until ``LOCK_TIMEOUT``
4       check       PRBS windows of 4,096 words at the lock phase, at +8 and at -8 codes
5       ready       ``ready`` is asserted, and video mode is entered if it was requested
6       fail        ``beyond_reach`` is asserted after the check time-out
======= =========== ==========================================================================================

A lock window passes when all of these hold:

* at least ``TRANSITION_FLOOR`` x 64 data transitions in the window,
* early and late votes within 64 + m/2 of each other,
* an integrator that stays within 64 + m/2 LSB, where m is the magnitude of the midpoint of its range in the window,
* an integrator mean within 64 LSB (1/16 code a word) of its mean over the previous lock window,
* edge-bit mismatches on equal data pairs below one in sixteen.

The phase code itself is never judged, because it moves 0.31 code a word at 300 ppm. Under a frequency offset the
integrator holds the code rate, and that rate follows the interpolator's step size as the code turns. The ideal
interpolator law alone has steps from 0.86 to 1.66 ps, which make the integrator swing by 40 to 65 LSB in a window
from 50 to 300 ppm, and a slice with a few picoseconds of INL swings further. The swing and vote limits therefore
grow with the offset. The ripple moves the window mean by less than 20 LSB, while a loop still settling after
frequency acquisition moves it by more than 130, so the mean rule holds such a loop back. The first lock window after
the lock state is entered only records its mean and never passes.

A check window passes when the checker stays in sync with no error for 4,096 words, with at least
``TRANSITION_FLOOR`` x 256 transitions and an aligned edge word. An error ends the attempt at once. The data slice
then returns to the lock phase, and the next attempt begins with fresh lock windows. When the lock state times out,
the check state starts with a lock window too, so ``ready`` always follows a passed lock window. Only the check
time-out raises ``beyond_reach``. An adaptation that ends pinned at a code end goes on to lock like any other.

A link that is to carry video must be brought up with ``video`` set in ``CONTROL``. The PRBS check still runs during
bring-up, and the checker is switched off only once ``ready`` is asserted. With a dead or stuck input the transition
floor fails every window, and the PRBS checker refuses an all-zero seed, so the lane ends in ``beyond_reach``.

The edge word is compared with the data word in every lock and check window. Where two neighbouring data bits are
equal, the edge bit between them must match them. An edge divider that starts one cycle off breaks this for about
half of such pairs. More than one in four sets the sticky flag ``edge_misaligned``, and no window passes, so such a
lane never reaches ``ready``.

Adaptation
----------

One decision takes two detector phases of ``PHASE_WORDS`` words each. ``det_az`` is high for the first phase with
``det_swap`` at the decision's start value, ``det_swap`` is inverted for the second phase, and ``det_clk`` is high for
one word at its end. The comparator outputs are taken one word after ``det_clk`` falls. The start value alternates
from one decision to the next, so ``det_swap`` does not toggle between decisions, and the sense of both outputs is
inverted for decisions that start with ``det_swap`` high. The default of 270 words is five rectifier time constants
at ss.

``det_hp`` high (after the sense is undone) lowers the CTLE code, and ``det_lp`` high raises the swing. Each loop
steps 4 of its units until its first reversal, then 1. The CTLE unit is one code. The swing level carries two
fractional bits, so its unit is a quarter of a swing code, and a first-order sigma-delta dithers the swing code's LSB
every word to give the fraction. A loop has settled after four reversals in a row, or after four decisions in a row
that push against the same end of its range. In the second case its pinned bit is set in ``STATUS``, which is a
status bit only. The swing loop is frozen when it settles, and the CTLE loop is not allowed to settle until it has
made four more decisions on the frozen swing. The freeze holds the swing level, which is the sigma-delta's input,
and the modulator goes on dithering, so the swing code keeps moving between the two codes either side of the level
with the level's fraction as its duty. Holding the modulator's last output instead could leave the swing a whole
code off the level.

Clock recovery
--------------

Each word gives 16 Alexander votes, one for each data transition, with edge bit k between data bits k and k + 1 and
the last edge bit of a word paired with the first data bit of the next. An edge bit equal to the earlier data bit
means the clock is early. The word's vote is the sign of early less late. An early vote raises the code, because a
higher code is a later clock.

The loop keeps the phase with 10 fractional bits. The proportional step is 1/16 code a vote and the integral step
1/1024 code a word a vote, both set by ``LOOP_GAINS``. The integrator is held within one code a word (976 ppm) and the
phase step within one code a word. The edge slice runs at the loop code + 32, and the data slice at the loop code plus
the check or eye-scan offset.

Checker
-------

The checker takes PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), non-inverted, as selected in ``CONTROL``. It seeds
from the received bits, rejects an all-zero seed, and then predicts every bit from its own generator, so each bit error
is counted once. A word with eight or more errors means the generator has lost the data, and the checker seeds again.
After ``ready``, ``ERROR_COUNT`` counts the errors of every word outside an eye scan.

Eye scan
--------

Writing ``CONTROL`` with ``scan_start`` set, while the lane is ready and not in video mode, starts a scan. The clock
loop stays closed and the edge slice stays at lock + 32. The data slice first dwells ``SCAN_WORDS`` words at the lock
phase, then steps one code later and dwells again, until the error rate of a dwell passes 1e-2 or the offset reaches
``SCAN_LIMIT``. It then walks back one code a word and scans the early side the same way. The offset reached and the
errors of the last dwell on each side are kept in the scan result registers.

Registers
---------

All registers are 16 bits. Unused bits read as 0.

======= ==================== ====== ========= ==================================================================
address name                 access reset     fields
======= ==================== ====== ========= ==================================================================
0x00    CONTROL              rw     0x0001    [0] run, [1] prbs31, [2] video, [4] skip_adapt,
                                              [5] scan_start (write only), [6] reseed (write only)
0x01    STATUS               r                see below
0x02    FLAGS                r, w1c 0x0000    see below
0x03    CTLE_OVERRIDE        rw     0x0000    [15] enable, [4:0] code
0x04    SWING_OVERRIDE       rw     0x0000    [15] enable, [2:0] code
0x05    PI_OVERRIDE          rw     0x0000    [15] enable (holds the loop), [6:0] code
0x06    LOOP_GAINS           rw     0x00a4    [3:0] proportional shift, [7:4] integral shift (1024 >> shift LSB)
0x07    PHASE_WORDS          rw     270       detector phase length in words
0x08    OFFSET_WORDS         rw     4096      offset settle in words
0x09    ADAPT_TIMEOUT        rw     32768     words
0x0a    LOCK_TIMEOUT         rw     8192      words
0x0b    CHECK_TIMEOUT        rw     49152     words
0x0c    TRANSITION_FLOOR     rw     32        minimum data transitions per 16 words
0x0d    PRESET_14DB          rw     0x001f    [4:0] CTLE start code, [10:8] swing start code
0x0e    PRESET_17DB          rw     0x001f    [4:0] CTLE start code, [10:8] swing start code
0x0f    SCAN_LIMIT           rw     40        largest scan offset in codes
0x10    SCAN_WORDS           rw     256       dwell at each scan step in words
0x11    SCAN_LATE            r                [5:0] offset reached on the late side
0x12    SCAN_EARLY           r                [5:0] offset reached on the early side
0x13    SCAN_LATE_ERRORS     r                errors of the last late dwell
0x14    SCAN_EARLY_ERRORS    r                errors of the last early dwell
0x15    ERROR_COUNT          r, wc            checker errors after ready, saturating, cleared by any write
0x16    ADAPT_WORDS          r                words spent in the adapt state
0x17    CHECK_ATTEMPTS       r                failed check attempts
0x18    CODES                r                [4:0] CTLE, [7:5] swing, [14:8] data slice phase
0x19    INTEGRATOR           r                loop integrator, signed, 1024 = one code a word
0x1a    LOCK_CODE            r                [6:0] loop phase code
0x1b    PRESET_SHORT         rw     0x010f    [4:0] CTLE start code, [10:8] swing start code
0x1c    CABLE                rw     0x0000    [1:0] cable: 0 14 dB, 1 17 dB, 2 short assembly
0x1f    SCRATCH              rw     0x0000    free
======= ==================== ====== ========= ==================================================================

Each cable has a preset, and ``CABLE`` selects the one in use: ``PRESET_14DB`` for the 14 dB cable, ``PRESET_17DB``
for the 17 dB cable and ``PRESET_SHORT`` for the short assembly. The preset's codes are the start codes of adaptation
and, with ``skip_adapt`` set, the fixed codes: the sequencer then goes from offset straight to lock, and the codes
stay at the preset's or at their overrides. The 14 dB and 17 dB presets reset to the codes that adaptation settles on
at tt on the model for their cable (CTLE 31, swing 0 in bench blocks at tt). With the present CTLE the best eye of
both cables lies at code 31, the end of the range, so the two reset values are equal. The short assembly's preset
resets to CTLE code 15 and swing code 1, where adaptation from code 0 lands on it in bench blocks at tt (model,
two-core CI run of commit 2fdf562, wire 1). Write ``CABLE`` and the preset of your cable before setting ``run`` when
your channel differs.

A write of 3 to ``CABLE`` names no cable. It is stored as 0, so ``CABLE`` reads back 0 and the 14 dB preset is used,
and it sets ``cable_unknown`` in ``STATUS``. The bit stays set until a write names a cable or the logic is reset.

STATUS bits:

=== =================== ======================================================
bit name                meaning
=== =================== ======================================================
2:0 state               state code of the bring-up table
3   ready               lane ready
4   beyond_reach        check time-out
5   cdr_locked          a lock window has passed and the lane is checking or ready
6   synced              checker in sync
7   video_active        video mode entered
8   ctle_settled        CTLE loop settled
9   swing_settled       swing loop settled and frozen
10  ctle_pinned         CTLE loop settled against an end
11  swing_pinned        swing loop settled against an end
12  scan_busy           eye scan running
13  scan_done           eye scan finished
14  cable_unknown       the last write to ``CABLE`` named no cable
=== =================== ======================================================

FLAGS bits are sticky until a 1 is written to them or until reset:

=== =================== ======================================================
bit name                set when
=== =================== ======================================================
0   offset_done         the offset state ends
1   adapt_done          both adaptation loops settle
2   locked              a lock window passes
3   ready_reached       the ready state is entered
4   adapt_timeout       the adapt state times out
5   lock_timeout        the lock state times out
6   check_timeout       the check state times out, with beyond_reach
7   edge_misaligned     a window finds the edge word out of step with the data word
=== =================== ======================================================

Synthesis
---------

``make rtl`` first lints ``rtl/`` with ``verilator --lint-only -Wall`` (top ``rx_logic``, log in
``build/rtl/lint.log``) and fails on any warning that is not waived in place with its reason. No waiver stands
today. It then synthesises ``rtl/`` with Yosys (``read_slang``, then ``synth -top rx_logic`` and ``check -assert``) and
fails on a synthesis error or on any latch in the log. ``make test`` and ``make check`` run it first.
``tests/test_pi_encode_rtl.py`` compares ``rx_pi_encode`` in Icarus with ``pi/encode.py`` at all 128 codes.

Bench
-----

Bench ``logic`` runs the RTL in Icarus through cocotb, closed around the link model built with ``nominal_params``.
Run it from the project root with ``.venv/bin/python benches/logic.py``. It works in ``$SIGNOFF_DIR``, or in
``build/logic`` when that is unset, compiles the RTL once there and runs every case in one simulator process. The
simulator log is ``logic_cases.log`` and the results of every case are in ``logic_summary.json``.

The harness in ``benches/cosim`` wraps ``rx_logic`` in ``cosim_top.sv``, which takes the demux outputs of two
1.5 GHz cycles at once and shows the first until the next falling edge of ``clk_half``, as the demux does. Once a
word it reads the codes, asks the model for the next two cycles and, when ``det_clk`` has risen, asks the model's
detector for the decision. ``clk_half`` is cocotb's clock at 666 ps. Every case is bounded by a word count. Because
the model has no offset loop, the cases set ``OFFSET_WORDS`` to 64, and to end sooner they set ``LOCK_TIMEOUT`` to
4,096 and ``CHECK_TIMEOUT`` to 16,384 words.

=================== =========================================================================================
case                passes when
=================== =========================================================================================
reset               no output bit is x or z eight words after reset
registers           six registers read back what was written, ``CONTROL`` drops bit 3 and a read-only register
                    ignores a write
cable_presets       every preset reads back what was written, and with adaptation off each cable in ``CABLE``
                    holds its own preset's codes
cable_unknown       a write of 3 to ``CABLE`` reads back 0, sets ``cable_unknown`` and holds the 14 dB preset's
                    codes, and a write that names a cable clears the bit
ctle_lines          reset leaves the lines of the reset code in ``circuits/ctle_code_table.sp``, and while the
                    override slews the code 0 to 31 and back, every word shows the table's lines for its code
                    and every code step moves exactly one line
adapt_from_code0    the lane is ready with both loops settled and the CTLE code within 2 of ``best_code()``
adapt_from_code31   the same from code 31
best_code_at_0      the same on a 4 dB cable, and a pinned CTLE loop sits at code 0
best_code_at_31     the same on a 19 dB cable, and a pinned CTLE loop sits at code 31
swing_freeze_dither the swing settles between two codes from CTLE code 16, and over the next 8,192 words its
                    level holds, the code stays on those two codes, and the code summed over the words, and over
                    those after adaptation ends, is within 1 of the level times their count
beyond_reach_prbs   a 32 dB cable ends in ``beyond_reach`` with the CTLE loop pinned, never ready
beyond_reach_video  the same with video requested
stuck_at_0, _1      a constant input ends in ``beyond_reach``, never ready
dead_input          no transmitter, 1 mV rms noise, ends in ``beyond_reach``, never ready
lock_plus300        ready at +300 ppm, and the code then follows the offset within 10%
lock_minus300       the same at -300 ppm
lock_uneven_*       the same at +300 and -300 ppm with interpolator steps from 0.7 to 1.9 ps
eyescan_plus300     a scan at +300 ppm finds an eye edge on both sides and returns within 2 codes of lock
eyescan_minus300    the same at -300 ppm
single_errors_*     four single injected errors count as four, for PRBS7 and PRBS31
edge_word_aligned   ready with no ``edge_misaligned`` flag
edge_divider_late   edge streams one cycle late set ``edge_misaligned`` and never reach ready
=================== =========================================================================================

The bench prints ``failures``, ``cases``, ``reset_unknown_outputs``, ``false_locks`` (ready seen on either
beyond-reach case) and ``beyond_reach_flagged`` (flags raised on those cases), and as information the CDR dither
in codes at +300 and -300 ppm. The dither is the peak-to-peak of the code over the 4,096 words after ready, once
the drift forced by the frequency offset is removed. A case that cannot run counts as a failure.

Training on the model
---------------------

``cosim.train(params_path, start_code, ppm, cable, max_words, out_json)`` brings the lane up in PRBS7 mode on a
saved parameter file and writes the outcome as JSON: the final codes, ``adapt_words`` (words in the adapt state, or
null when adaptation timed out), the settled, pinned, beyond_reach and ready bits, the errors counted over the 4,096
words after ready, a trace of the codes every 64 words, and the histogram of the data slice code over those 4,096
words. The drift that a frequency offset forces is taken out of the histogram, which is centred on the code at
mid-window, and its rate is given as ``drift_codes_per_word``. The RTL is compiled once into ``rtl_build`` beside
``out_json``.

Each simulator process spends about 15 CPU seconds importing the model before the first word. To run several
trainings, use ``cosim.train_many(runs, folder)``, which takes a list of dicts of ``train()``'s arguments and runs
them all in one process.

The harness gives the model the edge slice's own code, read back from its thermometer and sign bits, so that the
check at +8 and -8 codes and the eye scan offset the data slice alone. It gives the detector the mean swing code
since the previous decision, because the rectifiers average the dithered code.
