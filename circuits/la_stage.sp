* la_stage
* CML limiter gain stage
.subckt la_stage inp inn outp outn ibias vdd vss

* bias diode, 2 fins at 20 uA (10 uA a fin, same density as the tail)
Ndiode ibias ibias vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* tail, 120 fins: 60:1 mirror gives 1.2 mA
Ntail tail ibias vss vss nmos_slvt l=20n nfin=4 nf=30 asej=1.102e-13 adej=1.102e-13 psej=8.52e-06 pdej=8.52e-06

* input pair, 400 fins a side: 1.5 uA a fin at the crossing for gain at 105 C
Ninp outn inp tail vss nmos_slvt l=20n nfin=8 nf=50 asej=3.672e-13 adej=3.672e-13 psej=2.5e-05 pdej=2.5e-05
Ninn outp inn tail vss nmos_slvt l=20n nfin=8 nf=50 asej=3.672e-13 adej=3.672e-13 psej=2.5e-05 pdej=2.5e-05

* loads, 205 ohm: 0.25 V a side at 1.2 mA
Rp outp vdd {205*rscale}
Rn outn vdd {205*rscale}

Cw_tail tail vss {0.15f*wire}
.ends
