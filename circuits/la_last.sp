* la_last
* CML limiter output stage with swing DAC and bleed DAC
.subckt la_last inp inn outp outn swing2 swing1 swing0 ibias vdd vss

* bias diode, 2 fins at 20 uA: one DAC unit is 2 fins (20 uA)
Ndiode ibias ibias vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* input pair, 100 fins a side: low density for gain, fully steered by 0.25 V a side
Ninp outn inp tail vss nmos_slvt l=20n nfin=4 nf=25 asej=9.18e-14 adej=9.18e-14 psej=7.1e-06 pdej=7.1e-06
Ninn outp inn tail vss nmos_slvt l=20n nfin=4 nf=25 asej=9.18e-14 adej=9.18e-14 psej=7.1e-06 pdej=7.1e-06

* loads, 357 ohm: one unit is 7.14 mV, the 42-unit load current sits 0.15 V below vdd
Rp outp vdd {357*rscale}
Rn outn vdd {357*rscale}

* fixed tail, 14 units (200 mVppd), behind an always-on switch that matches the DAC cells
Nsrcfix srcfix ibias vss vss nmos_slvt l=20n nfin=4 nf=7 asej=2.57e-14 adej=2.57e-14 psej=1.988e-06 pdej=1.988e-06
Nswfix tail vdd srcfix vss nmos_slvt l=20n nfin=4 nf=7 asej=2.57e-14 adej=2.57e-14 psej=1.988e-06 pdej=1.988e-06

* fixed bleed, 10.5 units a side, behind always-on cascodes that match the DAC cells
Nsrcbp srcbp ibias vss vss nmos_slvt l=20n nfin=3 nf=7 asej=1.928e-14 adej=1.928e-14 psej=1.61e-06 pdej=1.61e-06
Nswbp outp vdd srcbp vss nmos_slvt l=20n nfin=3 nf=7 asej=1.928e-14 adej=1.928e-14 psej=1.61e-06 pdej=1.61e-06
Nsrcbn srcbn ibias vss vss nmos_slvt l=20n nfin=3 nf=7 asej=1.928e-14 adej=1.928e-14 psej=1.61e-06 pdej=1.61e-06
Nswbn outn vdd srcbn vss nmos_slvt l=20n nfin=3 nf=7 asej=1.928e-14 adej=1.928e-14 psej=1.61e-06 pdej=1.61e-06

* Each unit steers between the tail and the two loads, so the load current
* stays at 42 units and the output common mode does not move with the code.
* swing0 cell, 1 unit in two halves of 1 fin
Nsrc0p src0p ibias vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntail0p tail swing0 src0p vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbleed0p outp swing0b src0p vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsrc0n src0n ibias vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntail0n tail swing0 src0n vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbleed0n outn swing0b src0n vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* swing1 cell, 2 units in two halves of 2 fins
Nsrc1p src1p ibias vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ntail1p tail swing1 src1p vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbleed1p outp swing1b src1p vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nsrc1n src1n ibias vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ntail1n tail swing1 src1n vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbleed1n outn swing1b src1n vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* swing2 cell, 4 units in two halves of 4 fins
Nsrc2p src2p ibias vss vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntail2p tail swing2 src2p vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nbleed2p outp swing2b src2p vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nsrc2n src2n ibias vss vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntail2n tail swing2 src2n vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nbleed2n outn swing2b src2n vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* bit inverters, 2 fins: they drive static gates only
Ninvp2 swing2b swing2 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn2 swing2b swing2 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp1 swing1b swing1 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn1 swing1b swing1 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp0 swing0b swing0 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn0 swing0b swing0 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

Cw_tail tail vss {0.15f*wire}
Cw_srcfix srcfix vss {0.15f*wire}
Cw_srcbp srcbp vss {0.15f*wire}
Cw_srcbn srcbn vss {0.15f*wire}
Cw_src0p src0p vss {0.15f*wire}
Cw_src0n src0n vss {0.15f*wire}
Cw_src1p src1p vss {0.15f*wire}
Cw_src1n src1n vss {0.15f*wire}
Cw_src2p src2p vss {0.15f*wire}
Cw_src2n src2n vss {0.15f*wire}
Cw_swing2b swing2b vss {0.15f*wire}
Cw_swing1b swing1b vss {0.15f*wire}
Cw_swing0b swing0b vss {0.15f*wire}
.ends
