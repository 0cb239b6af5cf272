Boost at code 31, attempt 3
===========================

The code switched the sub-amplifier's transconductance instead of its load. A static decoder drove 31 thermometer gm
segments of 7 to 46 fins a side, each with a source switch at the differential virtual ground, into 640 ohm loads
with a 12-fin cross-coupled PMOS pair, and Cs was 24 fF. Hand runs of bench ``ctle`` gave 3.55 and 12.67 dB at codes 0
and 31 at ss and 105 C, 3.38 and 15.69 dB at ss and -40 C, and steps of 0.25 to 0.59 dB, so the cell met both boost
rows and the step rows. A lane at tt and 25 C through the model was error-free over 264 bits with the best eye at code
25. Design failures gives no commit for these runs and no best-eye code at ss or ff.

The cell did not go into the lane. Its decoder needed gmin stepping at every operating point, which made the block
runs of bench ``blocks`` about three times slower (the CTLE's AC code sweep took 140 to 157 CPU s against 18, its
transient through the cable 159 to 163 CPU s against 40), beyond the CI budget with seven lanes. In the lane's AC code
sweep at tt and -40 C it lost its operating point between codes 29 and 30 on KLU (Design failures, Misses under work).
