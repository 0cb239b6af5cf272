Boost at code 31, attempt 5
===========================

The cell that stands (commit d5a8280) keeps the fourth attempt's triode shunt and ladder with new sizes. The
sub-amplifier has 320 NMOS and 144 PMOS fins a side, each gate is coupled through 25 fF on 20 kohm, the PMOS gates are
biased from the output common mode, the Miller capacitors are 22 fF and the ladder has a 50 kohm pull-up. Bench
``ctle`` (``signoff sim`` at ss on commit d5a8280, at tt and ff on commit a313ff7) gave 12.17 dB at code 31 at ss and
105 C, 14.85 dB at ss and -40 C and 3.72 dB at code 0 at ss and -40 C, so the cell meets every boost row at ss with
wire 1 and 2.

Code 31 gives 11.67 dB at tt and 8.53 dB at ff, against the about 12 dB that the 14 dB cable's best eye asks. The best
eye therefore stays at code 31 at tt, ss and ff with wire 1 and 2 (two-core CI run of commit edff466), against codes 3
to 28. In hand runs, every variant of the cell's sizes fell near one line, on which each dB more at code 31 at ff cost
0.35 to 0.4 dB more large-signal drop at ss and -40 C. The best variant that kept every row at ss gave 9.08 dB at ff
and 11.95 dB at tt, too little to move the best eye (Design failures, Misses under work).

The remaining levers each break a met row (Design review, findings 48 to 51). A tapped termination of ratio k divides
the CTLE's output as well as its swings, and scaling the CTLE's impedance by 1/k keeps gm times RL and gm times Rs, so
only the current grows (about 17.5 mA at k = 0.5) while the CTLE eye at ff falls from 98.0 to about 49 mV against 50 mV.
A tap of k = 0.5 to 0.7 gives the first stage's inputs 60 to 100 mV of the 140 to 171 mV that they lack at ss. More Cs
at the same Ceff lowers the sub-amplifier's swing, but code 0's Ceff is at least Cs, and code 0 at ss and -40 C keeps
only 0.19 dB of margin with wire 2, against about 4 dB more at code 0 for a doubled Cs. The detector's low-pass dead
band at ss, 0.74 to 1.0 dB of reference, is wide against about 0.13 dB a CTLE code, so a wider range alone would not
bring the landing within two codes of an interior optimum (the short assembly's rows now measure that distance), and a
tap divides the detector's CTLE path by k squared, so its direction fails below k of about 0.63 to 0.78. The best-eye row of the 14 dB cable is therefore out of reach with
the specification's CTLE at 0.7 V and 800 mVppd, and the cell stays as committed.
