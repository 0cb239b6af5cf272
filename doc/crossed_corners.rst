Crossed corners
===============

``make -j4 crossed`` ran each block's shortest bench once, outside CI, on a clone of commit 5ef23fc on 2026-12-23, on
six cores beside the CI run of the same commit, where the specification's ranges cross: ss at -40 C, ff at 105 C and
0.665 V, ss with rscale and cscale of 0.8, and ff with 1.2. The model in it takes the CTLE's large-signal response from
a stepped-code transient through each cable that it trains on (link model page, CTLE at large signal). Each crossing
ran at wire 1 and, for the benches that have wire-2 rows and run there, at wire 2. Bench ``blocks`` stands for the
CTLE, limiter, detector, clock path and logic, and runs at wire 1 only. signoff refuses an rscale or cscale setting on
a deck whose own text never names it, although the cells it includes do, so the two passive crossings ran only benches
``sampler``, ``interpolator`` and ``blocks``. Every bench ran to the end at every crossing, in 15 to 20 minutes a
crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - rows missed (the known open rows aside)
     - other figures, worst of wire 1 and 2
   * - ss, -40 C
     - one transistor detector decision of 4 at code 28 points away from the best eye at 30 (``detector_direction``)
     - adaptation from codes 0 and 31 ends at code 28, 2 codes from the best eye; opening 0.517 UI, resolve 43.2 ps,
       crossing jump 1.66 codes
   * - ff, 105 C, 0.665 V
     - none
     - boost at code 31 6.8 dB (the row is set at ss), opening 0.382 UI, resolve 35.8 ps, crossing jump 1.13 codes
   * - ss, passives 0.8
     - opening_1e12 0.227 UI (model); on the short assembly adaptation from code 0 ends 11 codes from the balance at
       31, with 86.0 % of the best eye, and ``short_ctle_hp_agreement`` gives 0.71 codes
     - INL 5.25 degrees, resolve 52.3 ps, crossing jump 1.82 codes
   * - ff, passives 1.2
     - adaptation from codes 0 and 31 ends at code 21, 10 codes from the best-eye code 31
     - opening 0.520 UI, resolve 32.8 ps, INL 5.66 degrees, crossing jump 1.44 codes

The known open rows (``best_code_range``, the pole rows, ``swing_code_low``, ``short_swing_code_low`` and the stretch
boost steps) recur where their benches ran. ``short_balance`` misses at every crossing: the short assembly balances at
code 4 at ss and -40 C, 31 at ff, 105 C and 0.665 V, 31 with fast passives and 2 with slow passives, against 6 to 25,
so its length leaves no margin for the crossings (``short_window_margin``). Every landing was a stepped code, and the
high-band agreement there holds within 0.06 codes at every crossing on both cables but one: with fast passives the
short assembly's high band at its landing, code 20, is flat in code (+0.4 uV2 a code), so a difference of 0.3 uV2 in
247 uV2 counts as 0.71 codes.

The detector's direction check at the two crossings where adaptation ends inside the range:

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - settled high-pass difference, transistors
     - the model's
     - worst offset
     - steps on transistors
   * - ss, -40 C (best eye 30, landing 28)
     - 26
     - -1.93 mV
     - -1.76 mV
     - +1.54 mV
     - up, up
   * - ss, -40 C
     - 28
     - +0.46 mV
     - +0.54 mV
     - +1.54 mV
     - down, up
   * - ff, passives 1.2 (best eye 31, landing 21)
     - 17
     - -6.41 mV
     - -6.23 mV
     - +2.23 mV
     - up, up
   * - ff, passives 1.2
     - 18
     - -5.58 mV
     - -5.55 mV
     - +2.23 mV
     - up, up
   * - ff, passives 1.2
     - 21
     - -3.34 mV
     - -3.31 mV
     - +2.23 mV
     - up, up

On the model of commit edff466, whose large-signal factor was one number a code drawn straight between codes 0 and
31, adaptation ended 9 and 11 codes from the best eye at ss and -40 C and 17 and 18 codes from it with slow passives,
and there the model's detector pointed away from the best eye below it where the transistor detector did not
(+7.40 against -3.30 mV at code 26 at ss and -40 C). The model's detector now follows the transistors' within 0.2 mV
at every code judged. At ss and -40 C adaptation ends 2 codes from the best eye, where both detectors put the balance
near code 28 and the difference there lies under the offset, so one decision of the pair points away. With slow
passives both detectors point towards the best eye at codes 17, 18 and 21, and yet adaptation from both starts ends at
code 21, so the stop does not come from the high-pass decision's sign there. The design review's finding 56 (the
logic settles the swing after four reversals while the CTLE still takes coarse steps) gives a likely cause, which
this run did not take apart. Adaptation there is listed in ``signoff/pending`` as ``crossed_adaptation``, and the
opening at ss with fast passives as ``crossed_opening_1e12``. The run of commit 191e202, before every landing was
stepped, missed the same rows, with the landings with slow passives at codes 19 and 20 against a best eye at 30 and
the short assembly's agreement with fast passives at 1.31 codes.

The first run of the crossings, at commit 3933116, found the interpolator's crossing jump at 2.43 to 2.91 codes at
three crossings, which the replica pairs of ``pi_slice`` mended.
