Boost at code 31, attempt 6
===========================

The cell that stands keeps the fifth attempt's sub-amplifier, couplings and Miller capacitors, and replaces the
triode shunt and its ladder with 31 NMOS switches between the sub-amplifier outputs, 597 fins in all, whose gates one
inverter a code line drives to vdd or vss (commits eb4131e and 1e6a03b). Code 31 opens every switch, so the top of
the range is the fifth attempt's: bench ``ctle`` (``signoff sim`` at ss on commit 27c9086, at tt and ff on commit
7837be0) gives 12.204 dB at code 31 at ss and 105 C, 3.764 dB at code 0 at ss and -40 C, 11.70 dB at code 31 at tt
and 8.53 dB at ff.

The segments step the boost evenly at tt and ss, and the last step at ss no longer jumps by 1.09 dB. The best eye of
the 14 dB cable then sits at code 30 at ss, with code 31 1.6 mV under it (113.0 against 111.4 mV), and stays at code 31 at tt and ff (bench
``blocks`` on commit 27c9086, model), against codes 3 to 28. The change moves the steps and not the top of the range,
so the analysis of the fifth record stands, and the row stays out of reach.
