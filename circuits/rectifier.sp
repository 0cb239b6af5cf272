* rectifier
* square-law full-wave rectifier with RC integrator
.subckt rectifier inp inn out ibias vdd vss

* bias diode, 16 fins at 20 uA: 1.25 uA a fin holds the pair in weak inversion, where the even-order term is largest
Ndiode ibias ibias vss vss nmos_slvt l=20n nfin=8 nf=2 asej=1.469e-14 adej=1.469e-14 psej=1e-06 pdej=1e-06

* gate bias from the diode, 1 Mohm a side
Rgp inp ibias {1meg*rscale}
Rgn inn ibias {1meg*rscale}

* Both drains share one load, so the odd terms cancel and the output
* current rises with the mean square of the differential input.
* pair, 4 fins a side: 5 uA each at rest
Nrp out inp vss vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nrn out inn vss vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* integrator, 42 kohm and 1.49 pF: 50 ns with the pair's output resistance, 0.42 V below vdd at rest
Rint vdd out {42k*rscale}
Cint vdd out {1.49p*cscale}
.ends
