Link model
==========

``linkmodel/`` is a statistical and bit-true model of the lane, a module a block. Bench ``blocks`` fits it at each
corner from that run's own block simulations and reads no figure from an earlier run.

.. list-table::
   :header-rows: 1

   * - module
     - what it holds
     - fitted from
   * - constants
     - bit rate, UI, word, launch and clock start, code counts, frequency grid
     - fixed
   * - channel
     - pad-to-pad S21 of the three cables (14 dB, 17 dB and the short assembly) and the pulse response
     - AC runs of ``channel/coax.sp`` with ``rx_term``
   * - ctle
     - CTLE response at each of the 32 codes, times its large-signal ratio through each cable
     - AC run at every code, and one stepped transient a cable through the landing of a first training, each with the CTLE loaded as in the lane by the whole limiter and the detector
   * - limiter
     - small-signal gain and pole, swing at each of the 8 swing codes, delay
     - AC run, stepped swing run, delay run
   * - detector
     - both filters, rectifier gain and time constant, worst residual offset, band powers at a mean swing
     - AC run, DC and step runs, 30 fixed mismatch draws
   * - sampler
     - decision instant and aperture
     - vernier run of one StrongARM
   * - clock
     - delay from the bench I pin to each sampler clock at each interpolator code
     - clock-path run at four codes
   * - lane
     - bit-true run of the whole lane, best-eye code, detector balance
     - the above
   * - stats
     - statistical opening at 1e-12 from the CDR's phase histogram, 1 ps rms jitter and 1 mV rms noise
     - the above
   * - params, fit
     - the parameter set of one corner, its file and its checks, the nominal set, and the fit of a set from the block runs
     - the block runs above
   * - response_table
     - the text table of the transistor CTLE's large-signal response at the stepped codes, its writer and its reader
     - the stepped transients

The modules import downward only, so you can read one block without the others. ``constants`` holds the bit and
word timing, the code counts and the frequency grid, and imports nothing of the model. ``channel``, ``clock``,
``ctle``, ``limiter``, ``sampler`` and ``code_table`` take only those constants, and ``detector`` builds on
``channel``, ``ctle`` and ``limiter``. ``params`` holds the fitted parameter set, ``LinkParams``, with its file format
and checks, and builds the nominal set from the blocks' own equations in ``nominal_params()``. ``fit`` fills a set
from the block runs, and ``lane`` and ``stats`` run it. ``tests/test_linkmodel_nominal.py`` holds every constant and
the nominal set to their recorded values in ``tests/cases/linkmodel_nominal.json``.

The detector is given the mean swing code over each decision as a real number, because the logic dithers the swing's
last bit with a sigma-delta modulator and the rectifiers average power. Each band power at a mean swing is the
duty-weighted mean of its powers at the two whole codes around it, so a mean of 2.25 takes three parts of code 2's
power and one of code 3's. A mean outside codes 0 to 7 is refused with an error. The balance that the model reports,
the CTLE code at which the high-pass decision changes sign with the swing at the low-pass balance, is searched with the
swing on quarter codes, the logic's own swing step. ``tests/test_linkmodel_detector.py`` holds these rules.

CTLE at large signal
--------------------

The sub-amplifiers swing far at the high codes, and the triode shunt that the switched segments replaced ran near its
threshold at mid codes, so the small-signal response overstates the high band there. The model therefore multiplies the AC response at each code by a
large-signal ratio that is measured through the cable the model trains on. Bench ``blocks`` first trains the logic on
the AC model alone, from code 0 on the 14 dB cable and on the short assembly. It then runs one transient a cable of
the transistor CTLE, loaded by the whole limiter and the detector as in the lane, with PRBS7, stepping the CTLE's lines through that landing and the codes two either side
of it, with codes 0 and 31 (on the 14 dB cable, which lands at code 31, that is codes 0, 29 and 31). Each code is held
for 24 bits before its whole pattern period, and for 48 bits after code 0, a wait set for the shunt's gate ladder
and kept for the segments. The response at each code is the Fourier series of the CTLE output over one period divided by the pad's, at the
pattern's lines (94.5 MHz apart) up to 8 GHz. It is written to ``ctle_large_signal_14.txt`` and
``ctle_large_signal_short.txt`` in the run folder and read back. A table with a code outside 0 to 31, a listed code
without rows, no code 0 or 31, a grid that does not rise or a non-finite value is refused with its file and line.

The ratio of that response to the AC response at the same code is drawn straight in code (log magnitude and phase)
between the measured codes and interpolated between the lines. Above 8 GHz the pad holds too little to divide by, so
the ratio fades to 1 by 10 GHz and the AC response stands above. The 17 dB cable takes the ratio of the 14 dB cable,
the nearest stepped cable in length. Where a training on the fitted model lands on a code that no run has stepped,
the ratio there would be drawn between other codes, so the CTLE is stepped again through that landing with two codes
either side and the first trainings run again, at most twice more. Every training then runs once on the last model,
and those are the trainings that the rows judge. Bench ``blocks`` prints the model's CTLE high-pass power less the
transistor CTLE's at the judged landing, or at the stepped code nearest it where the last stepping still left the
landing unmeasured, over the model's change a code there (``ctle_hp_error_codes`` and
``short_ctle_hp_error_codes``). The same stepped runs give the detector's direction check on the 14 dB cable and, in
bench ``lane``, the headroom at codes 0 and 31.

The model runs a million bits in 2 to 4 CPU seconds (``model_bits_per_cpu_s`` of bench ``blocks``).
