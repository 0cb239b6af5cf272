Boost at code 31, attempt 2
===========================

A static decoder drove 31 thermometer load segments, with a Cs of 20 fF and a 180-fin sub-amplifier at 0.92 mA. Hand
runs of bench ``ctle`` gave even steps (0.11 to 0.27 dB at ss and 105 C) but only 9.74 dB at code 31 at ss and 105 C.
Design failures gives no commit for these runs and no figure at tt or ff, and no best-eye code was recorded for this
cell.

The array was not kept. The segment switches and their wiring put about 56 fF on the sub-amplifier outputs, so the
output pole sat near 6 GHz, and doubling the sub-amplifier's current gave only 10.03 dB. At ss and -40 C neither gmin
nor source stepping found the decoder's operating point (Design failures, Misses under work).
