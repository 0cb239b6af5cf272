* miller_cap
* Miller capacitor on a complementary sub-amplifier whose load the code sets in switched segments
.subckt miller_cap srcp srcn therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 ibias vdd vss

* bias diode, 4 fins at 20 uA
Ndiode ibias ibias vss vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* sub-amplifier, p side
* Each gate has its own coupling, with a 20 kohm bias so that the network adds little
* code-independent boost. The 25 fF cap against the gate sets a corner near 0.3 GHz.
Ccoupnp srcp gnp {25f*cscale}
Rbiasnp gnp ibias {20k*rscale}
Ccouppp srcp gpp {25f*cscale}
Rbiaspp gpp cm {20k*rscale}
* NMOS, 320 fins: 80 times the diode, 1.6 mA at tt
Nsubnp dp gnp vss vss nmos_slvt l=20n nfin=4 nf=80 asej=2.938e-13 adej=2.938e-13 psej=2.272e-05 pdej=2.272e-05
* PMOS, 144 fins: its gate sits at the output common mode, so this density puts that mode near 0.28 V at ss
* and gives the shunt its overdrive at code 0
Nsubpp dp gpp vdd vdd pmos_slvt l=20n nfin=4 nf=36 asej=1.322e-13 adej=1.322e-13 psej=1.022e-05 pdej=1.022e-05
* common-mode sense, 1.8 kohm of load a side
Rfixp dp cm {1800*rscale}
* Miller capacitor, 22 fF: code 31 reaches 12 dB at ss and 105 C while code 0 stays under 4 dB at -40 C
Cmilp srcp dp {22f*cscale}
Cw_gnp gnp vss {0.15f*wire}
Cw_gpp gpp vss {0.15f*wire}
Cw_dp dp vss {0.3f*wire}

* sub-amplifier, n side, sized as the p side
Ccoupnn srcn gnn {25f*cscale}
Rbiasnn gnn ibias {20k*rscale}
Ccouppn srcn gpn {25f*cscale}
Rbiaspn gpn cm {20k*rscale}
Nsubnn dn gnn vss vss nmos_slvt l=20n nfin=4 nf=80 asej=2.938e-13 adej=2.938e-13 psej=2.272e-05 pdej=2.272e-05
Nsubpn dn gpn vdd vdd pmos_slvt l=20n nfin=4 nf=36 asej=1.322e-13 adej=1.322e-13 psej=1.022e-05 pdej=1.022e-05
Rfixn dn cm {1800*rscale}
Cmiln srcn dn {22f*cscale}
Cw_gnn gnn vss {0.15f*wire}
Cw_gpn gpn vss {0.15f*wire}
Cw_dn dn vss {0.3f*wire}

* load segments between the outputs
* Line k high opens segment k, so code c leaves segments c to 30 closed. Each switch's gate comes from an
* inverter on its line and sits at vdd or vss at every corner and code, so no switch is ever near its threshold.
* Code 0 closes 597 fins, near the old shunt's 640, which keeps code 0 under 4 dB at ss and -40 C. Sizes step
* the boost by 0.2 to 0.6 dB at tt and ss, taken from the boost against closed fins at tt, ss and ff. At ff
* the closed switches swamp the sub-amplifier's gm, so the low codes there step by about 0.11 dB whatever the sizes.
* Capacitance at code 31, ss and 105 C with wire 2: every segment is a switch alone, so the open array hangs
* 597/640 of the old shunt's 28 fF on each output, about 26 fF. Each gate node is held at vss by its inverter
* and adds no load to the outputs.
* inverters, 2+2 slvt fins: 0.22 fF on the line, and the 210-fin switch settles in under 100 ps at ss.
* rvt inverters left the bench's operating point unsolved at ss and -40 C.

* segment 0, 210 fins, the first step off the flat end at code 0
Ninvn0 gate0 therm0 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp0 gate0 therm0 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg0 dp gate0 dn vss nmos_slvt l=20n nfin=7 nf=30 asej=1.928e-13 adej=1.928e-13 psej=1.338e-05 pdej=1.338e-05
Cw_gate0 gate0 vss {0.15f*wire}

* segment 1, 102 fins
Ninvn1 gate1 therm1 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp1 gate1 therm1 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg1 dp gate1 dn vss nmos_slvt l=20n nfin=6 nf=17 asej=9.364e-14 adej=9.364e-14 psej=6.664e-06 pdej=6.664e-06
Cw_gate1 gate1 vss {0.15f*wire}

* segment 2, 60 fins
Ninvn2 gate2 therm2 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp2 gate2 therm2 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg2 dp gate2 dn vss nmos_slvt l=20n nfin=6 nf=10 asej=5.508e-14 adej=5.508e-14 psej=3.92e-06 pdej=3.92e-06
Cw_gate2 gate2 vss {0.15f*wire}

* segment 3, 40 fins
Ninvn3 gate3 therm3 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp3 gate3 therm3 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg3 dp gate3 dn vss nmos_slvt l=20n nfin=8 nf=5 asej=3.672e-14 adej=3.672e-14 psej=2.5e-06 pdej=2.5e-06
Cw_gate3 gate3 vss {0.15f*wire}

* segment 4, 28 fins
Ninvn4 gate4 therm4 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp4 gate4 therm4 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg4 dp gate4 dn vss nmos_slvt l=20n nfin=7 nf=4 asej=2.57e-14 adej=2.57e-14 psej=1.784e-06 pdej=1.784e-06
Cw_gate4 gate4 vss {0.15f*wire}

* segment 5, 21 fins
Ninvn5 gate5 therm5 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp5 gate5 therm5 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg5 dp gate5 dn vss nmos_slvt l=20n nfin=7 nf=3 asej=1.928e-14 adej=1.928e-14 psej=1.338e-06 pdej=1.338e-06
Cw_gate5 gate5 vss {0.15f*wire}

* segment 6, 16 fins
Ninvn6 gate6 therm6 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp6 gate6 therm6 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg6 dp gate6 dn vss nmos_slvt l=20n nfin=8 nf=2 asej=1.469e-14 adej=1.469e-14 psej=1e-06 pdej=1e-06
Cw_gate6 gate6 vss {0.15f*wire}

* segment 7, 14 fins
Ninvn7 gate7 therm7 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp7 gate7 therm7 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg7 dp gate7 dn vss nmos_slvt l=20n nfin=7 nf=2 asej=1.285e-14 adej=1.285e-14 psej=8.92e-07 pdej=8.92e-07
Cw_gate7 gate7 vss {0.15f*wire}

* segment 8, 12 fins
Ninvn8 gate8 therm8 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp8 gate8 therm8 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg8 dp gate8 dn vss nmos_slvt l=20n nfin=6 nf=2 asej=1.102e-14 adej=1.102e-14 psej=7.84e-07 pdej=7.84e-07
Cw_gate8 gate8 vss {0.15f*wire}

* segment 9, 10 fins
Ninvn9 gate9 therm9 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp9 gate9 therm9 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg9 dp gate9 dn vss nmos_slvt l=20n nfin=5 nf=2 asej=9.18e-15 adej=9.18e-15 psej=6.76e-07 pdej=6.76e-07
Cw_gate9 gate9 vss {0.15f*wire}

* segment 10, 8 fins
Ninvn10 gate10 therm10 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp10 gate10 therm10 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg10 dp gate10 dn vss nmos_slvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Cw_gate10 gate10 vss {0.15f*wire}

* segment 11, 7 fins
Ninvn11 gate11 therm11 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp11 gate11 therm11 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg11 dp gate11 dn vss nmos_slvt l=20n nfin=7 nf=1 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
Cw_gate11 gate11 vss {0.15f*wire}

* segment 12, 6 fins
Ninvn12 gate12 therm12 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp12 gate12 therm12 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg12 dp gate12 dn vss nmos_slvt l=20n nfin=6 nf=1 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
Cw_gate12 gate12 vss {0.15f*wire}

* segment 13, 6 fins
Ninvn13 gate13 therm13 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp13 gate13 therm13 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg13 dp gate13 dn vss nmos_slvt l=20n nfin=6 nf=1 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
Cw_gate13 gate13 vss {0.15f*wire}

* segment 14, 5 fins
Ninvn14 gate14 therm14 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp14 gate14 therm14 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg14 dp gate14 dn vss nmos_slvt l=20n nfin=5 nf=1 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Cw_gate14 gate14 vss {0.15f*wire}

* segment 15, 4 fins
Ninvn15 gate15 therm15 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp15 gate15 therm15 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg15 dp gate15 dn vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_gate15 gate15 vss {0.15f*wire}

* segment 16, 4 fins
Ninvn16 gate16 therm16 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp16 gate16 therm16 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg16 dp gate16 dn vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_gate16 gate16 vss {0.15f*wire}

* segment 17, 4 fins
Ninvn17 gate17 therm17 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp17 gate17 therm17 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg17 dp gate17 dn vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_gate17 gate17 vss {0.15f*wire}

* segment 18, 4 fins
Ninvn18 gate18 therm18 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp18 gate18 therm18 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg18 dp gate18 dn vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_gate18 gate18 vss {0.15f*wire}

* segment 19, 3 fins
Ninvn19 gate19 therm19 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp19 gate19 therm19 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg19 dp gate19 dn vss nmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Cw_gate19 gate19 vss {0.15f*wire}

* segment 20, 3 fins
Ninvn20 gate20 therm20 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp20 gate20 therm20 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg20 dp gate20 dn vss nmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Cw_gate20 gate20 vss {0.15f*wire}

* segment 21, 5 fins: the gm-limited region starts here at tt and ss, so steps grow again
Ninvn21 gate21 therm21 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp21 gate21 therm21 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg21 dp gate21 dn vss nmos_slvt l=20n nfin=5 nf=1 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Cw_gate21 gate21 vss {0.15f*wire}

* segment 22, 4 fins
Ninvn22 gate22 therm22 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp22 gate22 therm22 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg22 dp gate22 dn vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_gate22 gate22 vss {0.15f*wire}

* segment 23, 4 fins
Ninvn23 gate23 therm23 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp23 gate23 therm23 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg23 dp gate23 dn vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_gate23 gate23 vss {0.15f*wire}

* segment 24, 3 fins
Ninvn24 gate24 therm24 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp24 gate24 therm24 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg24 dp gate24 dn vss nmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Cw_gate24 gate24 vss {0.15f*wire}

* segment 25, 3 fins
Ninvn25 gate25 therm25 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp25 gate25 therm25 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg25 dp gate25 dn vss nmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Cw_gate25 gate25 vss {0.15f*wire}

* segment 26, 3 fins
Ninvn26 gate26 therm26 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp26 gate26 therm26 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg26 dp gate26 dn vss nmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Cw_gate26 gate26 vss {0.15f*wire}

* segment 27, 2 fins
Ninvn27 gate27 therm27 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp27 gate27 therm27 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg27 dp gate27 dn vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_gate27 gate27 vss {0.15f*wire}

* segment 28, 2 fins
Ninvn28 gate28 therm28 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp28 gate28 therm28 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg28 dp gate28 dn vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_gate28 gate28 vss {0.15f*wire}

* segment 29, 2 fins
Ninvn29 gate29 therm29 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp29 gate29 therm29 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg29 dp gate29 dn vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_gate29 gate29 vss {0.15f*wire}

* segment 30, 2 fins: one fin steps 0.11 dB at ss, under the 0.2 dB floor
Ninvn30 gate30 therm30 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp30 gate30 therm30 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nseg30 dp gate30 dn vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_gate30 gate30 vss {0.15f*wire}
.ends
