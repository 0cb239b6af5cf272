Boost at code 31, attempt 1
===========================

The first lane's CTLE set each Miller sub-amplifier's load with a binary array of five switched resistors, with a Cs
of 24 fF and a 128-fin sub-amplifier. Bench ``ctle`` gave 9.31 dB at code 31 at ss and 105 C and 11.54 dB at ss and
-40 C. Design failures gives no commit for this run and no figure at tt or ff. With this cell the best eye of the
14 dB cable sat at code 31 at every corner (Design review, finding 23).

The array was not kept. Its boost at code 31 fell short of the 12 dB that ``boost_code31`` asks at ss, and the boost
stayed within 2 dB of code 0 up to code 24, since no weighting of a binary array gives even steps (Design failures,
Misses under work).
