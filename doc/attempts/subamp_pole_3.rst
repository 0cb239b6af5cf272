Sub-amplifier pole, attempt 3
=============================

The load-coded cell that stands (commit d5a8280) loads its complementary sub-amplifier with one 640-fin triode NMOS
shunt between the outputs, whose gate a ladder sets from the 31 thermometer lines. Its output pole at code 31 is
4.23 GHz at ss and 105 C (``signoff sim`` of bench ``ctle`` on commit d5a8280, and the two-core CI run of commit
edff466) and 4.21 GHz there with wire 2 (the same CI run), against at least 15 GHz. Hand runs of the first version
of the cell put the pole near 4.3 GHz, with about 0.54 kohm and 69 fF a side at ss, 105 C and wire 2, of which 28 fF is
the shunt (Design failures, Misses under work, attempts 4 and 5).

The cell stays, because the boost does not need the pole. At a fixed gain-bandwidth product of the sub-amplifier, the
Miller admittance at 6 GHz grows as the pole falls, and the cell meets every boost row at ss. The same boost with a
15 GHz pole takes about 1.8 times the product, and since the node's capacitance grows with the devices that give the
gm, that is some 26 mA of sub-amplifier current against the energy row (Design review, finding 39). The pole rows
therefore stay printed as out of reach.
