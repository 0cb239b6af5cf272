* ctle_stage
* source-degenerated CML CTLE stage, one tail a side
.subckt ctle_stage inp inn outp outn srcp srcn ibias vdd vss

* bias diode, 2 fins at 20 uA
Ndiode ibias ibias vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* tails, 55 fins a side: 55/2 mirror gives 0.55 mA each
Ntailp srcp ibias vss vss nmos_slvt l=20n nfin=5 nf=11 asej=5.049e-14 adej=5.049e-14 psej=3.718e-06 pdej=3.718e-06
Ntailn srcn ibias vss vss nmos_slvt l=20n nfin=5 nf=11 asej=5.049e-14 adej=5.049e-14 psej=3.718e-06 pdej=3.718e-06

* input pair, 112 fins a side: 4.9 uA a fin keeps gm/Id near 14
Ninp outn inp srcp vss nmos_slvt l=20n nfin=8 nf=14 asej=1.028e-13 adej=1.028e-13 psej=7e-06 pdej=7e-06
Ninn outp inn srcn vss nmos_slvt l=20n nfin=8 nf=14 asej=1.028e-13 adej=1.028e-13 psej=7e-06 pdej=7e-06

* degeneration, gm*Rs/2 near 3 sets the largest boost and the DC gain
Rs srcp srcn {880*rscale}

* loads, 182 mV drop at the quiescent current
Rloadp outp vdd {330*rscale}
Rloadn outn vdd {330*rscale}
.ends
