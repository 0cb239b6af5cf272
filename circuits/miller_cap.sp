* miller_cap
* Miller active degeneration capacitor with 5-bit gain code
.subckt miller_cap srcp srcn code4 code3 code2 code1 code0 ibias vdd vss

* bias diode, 6 fins at 20 uA, also the gate bias of the sub-amplifier
Ndiode ibias ibias vss vss nmos_slvt l=20n nfin=6 nf=1 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* input coupling, corner near a quarter of the code-31 zero
Ccoupp srcp gp {80f*cscale}
Ccoupn srcn gn {80f*cscale}
Rbiasp gp ibias {3300*rscale}
Rbiasn gn ibias {3300*rscale}

* sub-amplifier, 128 fins a side: 128/6 mirror gives 0.43 mA, gm/Id near 17
Nsubp dp gp vss vss nmos_slvt l=20n nfin=4 nf=32 asej=1.175e-13 adej=1.175e-13 psej=9.088e-06 pdej=9.088e-06
Nsubn dn gn vss vss nmos_slvt l=20n nfin=4 nf=32 asej=1.175e-13 adej=1.175e-13 psej=9.088e-06 pdej=9.088e-06

* loads, 329 mV drop: the gain at code 31
Rfixp dp vdd {770*rscale}
Rfixn dn vdd {770*rscale}

* Miller capacitors, each source node to the inverted output of its own side
Cmilp srcp dp {24f*cscale}
Cmiln srcn dn {24f*cscale}

* load array between the outputs, binary conductances; a high code bit opens its branch
* bit 0: 1860 ohm branch, 8 fins give about 1412 ohm of it
Rarrp0 dp armp0 {223.8*rscale}
Nsw0 armp0 code0 armn0 vdd pmos_slvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Rarrn0 armn0 dn {223.8*rscale}
Cw_armp0 armp0 vss {0.15f*wire}
Cw_armn0 armn0 vss {0.15f*wire}

* bit 1: 930 ohm branch, 16 fins give about 706 ohm of it
Rarrp1 dp armp1 {111.9*rscale}
Nsw1 armp1 code1 armn1 vdd pmos_slvt l=20n nfin=8 nf=2 asej=1.469e-14 adej=1.469e-14 psej=1e-06 pdej=1e-06
Rarrn1 armn1 dn {111.9*rscale}
Cw_armp1 armp1 vss {0.15f*wire}
Cw_armn1 armn1 vss {0.15f*wire}

* bit 2: 465 ohm branch, 32 fins give about 353 ohm of it
Rarrp2 dp armp2 {55.9*rscale}
Nsw2 armp2 code2 armn2 vdd pmos_slvt l=20n nfin=8 nf=4 asej=2.938e-14 adej=2.938e-14 psej=2e-06 pdej=2e-06
Rarrn2 armn2 dn {55.9*rscale}
Cw_armp2 armp2 vss {0.15f*wire}
Cw_armn2 armn2 vss {0.15f*wire}

* bit 3: 232 ohm branch, 64 fins give about 177 ohm of it
Rarrp3 dp armp3 {28.0*rscale}
Nsw3 armp3 code3 armn3 vdd pmos_slvt l=20n nfin=8 nf=8 asej=5.875e-14 adej=5.875e-14 psej=4e-06 pdej=4e-06
Rarrn3 armn3 dn {28.0*rscale}
Cw_armp3 armp3 vss {0.15f*wire}
Cw_armn3 armn3 vss {0.15f*wire}

* bit 4: 116 ohm branch, 128 fins give about 88 ohm of it
Rarrp4 dp armp4 {14.0*rscale}
Nsw4 armp4 code4 armn4 vdd pmos_slvt l=20n nfin=8 nf=16 asej=1.175e-13 adej=1.175e-13 psej=8e-06 pdej=8e-06
Rarrn4 armn4 dn {14.0*rscale}
Cw_armp4 armp4 vss {0.15f*wire}
Cw_armn4 armn4 vss {0.15f*wire}

Cw_gp gp vss {0.15f*wire}
Cw_gn gn vss {0.15f*wire}
Cw_dp dp vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}
.ends
