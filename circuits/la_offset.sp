* la_offset
* offset cancellation loop filter and transconductor
.subckt la_offset sensep sensen injp injn ibias vdd vss

* low-pass, 1 us a side
Rfp sensep filtp {200k*rscale}
Rfn sensen filtn {200k*rscale}
Cfp filtp vss {5p*cscale}
Cfn filtn vss {5p*cscale}

* bias diode, 2 fins at 20 uA
Ndiode ibias ibias vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* tail, 30 fins: 15:1 mirror gives 0.3 mA
Ntail tail ibias vss vss nmos_slvt l=20n nfin=3 nf=10 asej=2.754e-14 adej=2.754e-14 psej=2.3e-06 pdej=2.3e-06

* A high filtp pulls injp down, which is negative feedback through the
* non-inverting limiter chain.
* pair, 50 fins a side: 3 uA a fin, kept small to load the first stage lightly
Ngp injp filtp tail vss nmos_slvt l=20n nfin=5 nf=10 asej=4.59e-14 adej=4.59e-14 psej=3.38e-06 pdej=3.38e-06
Ngn injn filtn tail vss nmos_slvt l=20n nfin=5 nf=10 asej=4.59e-14 adej=4.59e-14 psej=3.38e-06 pdej=3.38e-06

Cw_filtp filtp vss {0.15f*wire}
Cw_filtn filtn vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
.ends
