Crossed corners
===============

``make -j3 crossed`` ran each block's shortest bench once, outside CI, on the sources of commit edff466 on 2026-12-23,
on six cores beside the CI run of the same commit, where the specification's ranges cross: ss at -40 C, ff at 105 C
and 0.665 V, ss with rscale and cscale of 0.8, and ff with 1.2. Each crossing ran at wire 1 and, for the benches that
have wire-2 rows, at wire 2. Bench ``blocks`` stands for the CTLE, limiter, detector, clock path and logic. signoff
refuses an rscale or cscale setting on a deck whose own text never names it, although the cells it includes do, so the
two passive crossings ran only benches ``sampler``, ``interpolator`` and ``blocks``. Every bench ran to the end at every
crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - rows missed (the known open rows aside)
     - other figures, worst of wire 1 and 2
   * - ss, -40 C
     - adaptation from codes 0 and 31 ended 9 and 11 codes from the best-eye code 30
     - opening 0.611 UI, resolve 43.2 ps, crossing jump 1.66 codes, detector direction 0 of 4 away
   * - ff, 105 C, 0.665 V
     - none
     - boost at code 31 6.8 dB (the row is set at ss), opening 0.373 UI, resolve 35.8 ps, crossing jump 1.13 codes
   * - ss, passives 0.8
     - opening_1e12 0.228 UI (model), and 0.234 UI with wire 2
     - INL 5.25 degrees, resolve 52.3 ps, crossing jump 1.82 codes
   * - ff, passives 1.2
     - adaptation from codes 0 and 31 ended 17 and 18 codes from the best-eye code 26; with wire 2 one transistor detector decision of 4 at code 29 points away
     - opening 0.607 UI, resolve 32.8 ps, INL 5.66 degrees, crossing jump 1.44 codes

The known open rows (``best_code_range``, the pole rows, ``swing_code_low`` and the stretch boost steps) recur where their
benches ran. With the load-coded CTLE the best eye moves inside the range at two crossings, and there adaptation on
the model lands far below it. At ss and -40 C the boost rises by only 2.7 dB from code 17 to code 31. The transistor
detector's direction check shows where the miss comes from:

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - settled high-pass difference, transistors
     - the model's
     - steps on transistors
   * - ss, -40 C (best eye 30)
     - 26
     - -3.30 mV
     - +7.40 mV
     - up, up
   * - ss, -40 C
     - 31
     - +8.43 mV
     - +11.07 mV
     - down, down
   * - ff, passives 1.2 (best eye 26)
     - 22
     - -2.59 mV
     - +35.24 mV
     - up, up
   * - ff, passives 1.2
     - 30
     - +11.87 mV
     - +37.14 mV
     - down, down
   * - ff, passives 1.2, wire 2 (best eye 25)
     - 29
     - +0.49 mV
     - +22.39 mV
     - down, up

Below the best eye the transistor detector asks for more boost while the model's asks for less. The limiter's
high-pass power agrees with the model's within 1 %, but the model's CTLE gives 1.67 times the transistor CTLE's at
code 26 at ss and -40 C and 2.1 times at code 22 at ff with slow passives (the direction runs' waveforms read again
through the bench's functions), so the model's CTLE, whose large-signal factor is one number a code drawn straight
between codes 0 and 31, holds adaptation low. Above it both
agree. At ff with slow passives and wire 2 the transistor difference at code 29 is under the worst offset of 2.23 mV,
so one decision of the pair points away. Both crossings are listed in ``signoff/pending`` as ``crossed_adaptation``, and
the opening at ss with fast passives as ``crossed_opening_1e12``.

The first run of the crossings, at commit 3933116, found the interpolator's crossing jump at 2.43 to 2.91 codes at
three crossings, which the replica pairs of ``pi_slice`` mended.
