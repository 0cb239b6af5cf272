* miller_cap
* Miller capacitor on a complementary sub-amplifier whose triode shunt load is set by the code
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

* triode shunt between the outputs, 640 fins: fully on at code 0, off at code 31
Nshunt dp shunt dn vss nmos_slvt l=20n nfin=8 nf=80 asej=5.875e-13 adej=5.875e-13 psej=4e-05 pdej=4e-05
Cw_shunt shunt vss {0.3f*wire}

* gate ladder
* Line k pulls tap k to vss, and the highest line that is on sets the gate through the 50 kohm pull-up.
* The segments give the shunt gate 0.85 to 0.52 of vdd for codes 1 to 30, spaced for even dB steps
* averaged over tt, ss and ff. Line 30 pulls the gate itself low.
Rpull vdd shunt {50k*rscale}
* switches, 2 rvt fins: low leakage against the ladder's 50 to 280 kohm
Nsw30 shunt therm30 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad29 shunt tap29 {54830*rscale}
Nsw29 tap29 therm29 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad28 tap29 tap28 {7570*rscale}
Nsw28 tap28 therm28 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad27 tap28 tap27 {4810*rscale}
Nsw27 tap27 therm27 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad26 tap27 tap26 {4460*rscale}
Nsw26 tap26 therm26 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad25 tap26 tap25 {3340*rscale}
Nsw25 tap25 therm25 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad24 tap25 tap24 {3530*rscale}
Nsw24 tap24 therm24 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad23 tap24 tap23 {2840*rscale}
Nsw23 tap23 therm23 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad22 tap23 tap22 {2610*rscale}
Nsw22 tap22 therm22 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad21 tap22 tap21 {2710*rscale}
Nsw21 tap21 therm21 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad20 tap21 tap20 {2690*rscale}
Nsw20 tap20 therm20 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad19 tap20 tap19 {2390*rscale}
Nsw19 tap19 therm19 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad18 tap19 tap18 {2260*rscale}
Nsw18 tap18 therm18 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad17 tap18 tap17 {2330*rscale}
Nsw17 tap17 therm17 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad16 tap17 tap16 {2410*rscale}
Nsw16 tap16 therm16 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad15 tap16 tap15 {2410*rscale}
Nsw15 tap15 therm15 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad14 tap15 tap14 {2480*rscale}
Nsw14 tap14 therm14 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad13 tap14 tap13 {2570*rscale}
Nsw13 tap13 therm13 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad12 tap13 tap12 {2620*rscale}
Nsw12 tap12 therm12 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad11 tap12 tap11 {2710*rscale}
Nsw11 tap11 therm11 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad10 tap11 tap10 {2910*rscale}
Nsw10 tap10 therm10 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad9 tap10 tap9 {3270*rscale}
Nsw9 tap9 therm9 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad8 tap9 tap8 {3730*rscale}
Nsw8 tap8 therm8 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad7 tap8 tap7 {4290*rscale}
Nsw7 tap7 therm7 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad6 tap7 tap6 {4710*rscale}
Nsw6 tap6 therm6 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad5 tap6 tap5 {5940*rscale}
Nsw5 tap5 therm5 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad4 tap5 tap4 {7730*rscale}
Nsw4 tap4 therm4 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad3 tap4 tap3 {10720*rscale}
Nsw3 tap3 therm3 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad2 tap3 tap2 {16060*rscale}
Nsw2 tap2 therm2 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad1 tap2 tap1 {29850*rscale}
Nsw1 tap1 therm1 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Rlad0 tap1 tap0 {85540*rscale}
Nsw0 tap0 therm0 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
.ends
