* clk_buffer
* CML receiver for one quadrature clock
.subckt clk_buffer inp inn outp outn ibias vdd vss

* bias diode, 2 fins at 20 uA sets the tail mirror ratio
Ndiode ibias ibias vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* tail, 70 fins: 0.7 mA at 10 uA a fin keeps Vdsat near 0.1 V
Ntail tail ibias vss vss nmos_slvt l=20n nfin=5 nf=14 asej=6.426e-14 adej=6.426e-14 psej=4.732e-06 pdej=4.732e-06

* input pair, 40 fins: under 8 uA a fin at the crossing leaves the tail 0.15 V at ss
Ninp outn inp tail vss nmos_slvt l=20n nfin=4 nf=10 asej=3.672e-14 adej=3.672e-14 psej=2.84e-06 pdej=2.84e-06
Ninn outp inn tail vss nmos_slvt l=20n nfin=4 nf=10 asej=3.672e-14 adej=3.672e-14 psej=2.84e-06 pdej=2.84e-06

* loads, 590 ohm for 0.35 V a side into two interpolator slices
Rp outp vdd {590*rscale}
Rn outn vdd {590*rscale}

Cw_tail tail vss {0.15f*wire}
.ends
