Boost at code 31, attempt 4
===========================

The first load-coded cell had no decoder. A complementary pseudo-differential sub-amplifier (320 NMOS and 228 PMOS
fins a side, each half AC-coupled from the source nodes, 1.8 kohm fixed loads, Cmil 13.5 fF) was loaded by one
640-fin triode NMOS shunt between its outputs. A ladder of 30 segments from a 200 kohm pull-up set the shunt's gate,
with each of the 31 thermometer lines switching one tap to a 0.2 V reference and the last line turning the shunt off.
Hand runs of a copy of bench ``ctle``'s deck with ideal bias sources gave these figures at ss:

- code 31: 12.20 dB at 105 C (12.16 dB with wire 2) and 14.82 dB at -40 C;
- code 0: 3.62 dB at 105 C, and 3.81 dB at -40 C (3.87 dB with wire 2);
- steps of 0.07 to 0.73 dB.

Design failures gives no commit for these runs and no boost at tt or ff, and no best-eye code was recorded for this
cell.

The cell did not go into the lane. Its large-signal boost at code 31 fell 1.27 dB (105 C) and 1.66 dB (-40 C) below
the linear one, against 1 dB, with 576 to 635 mV of sub-amplifier swing, and the CTLE drew 10.7 to 11.0 mA at ff
against 8.5 mA at tt. It also needed the 31 lines from the logic and a bench through the bias cell (Design failures,
Misses under work).
