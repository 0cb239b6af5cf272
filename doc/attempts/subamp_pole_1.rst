Sub-amplifier pole, attempt 1
=============================

The first lane's CTLE set each Miller sub-amplifier's load with a binary array of five switched resistors, with a Cs
of 24 fF and a 128-fin sub-amplifier. Its output pole at code 31 was 4.19 GHz at ss and 105 C, against at least
15 GHz (``signoff sim`` of bench ``ctle`` at ss on commit 1d21d78, with the CTLE biased through the bias cell). The
row is judged at ss and 105 C alone, and no figure with wire 2 was recorded for this cell.

The array was not kept, because its boost at code 31 was 9.31 dB at ss and 105 C against 12 dB, and the boost stayed
within 2 dB of code 0 up to code 24 (Design failures, Misses under work, attempt 1).
