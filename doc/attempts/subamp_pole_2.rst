Sub-amplifier pole, attempt 2
=============================

A static decoder drove 31 thermometer load segments, with a Cs of 20 fF and a 180-fin sub-amplifier at 0.92 mA. The
segment switches and their wiring put about 56 fF on the sub-amplifier outputs, and the output pole at code 31 sat
near 6 GHz at ss and 105 C, with 45 degrees of lag there, against at least 15 GHz (hand runs of bench ``ctle``).
Design failures gives no commit for these runs, no exact figure for the pole and no figure with wire 2.

The array was not kept. Doubling the sub-amplifier's current gave only 10.03 dB at code 31 against 12 dB, and at ss
and -40 C neither gmin nor source stepping found the decoder's operating point (Design failures, Misses under work,
attempt 2). Current does not raise the pole of a parallel array of switched segments, because the switch junctions
scale with the segments (Design review, finding 29).
