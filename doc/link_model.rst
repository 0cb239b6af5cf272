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
     - CTLE response at each of the 32 codes, and a large-signal factor
     - AC run at every code, transients through the cable at codes 0 and 31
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

The model runs a million bits in 2 to 4 CPU seconds (``model_bits_per_cpu_s`` of bench ``blocks``).
