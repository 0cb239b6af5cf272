* miller_cap
* Miller capacitor on a complementary sub-amplifier whose load is set by switched segments
.subckt miller_cap srcp srcn seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 ibias vdd vss

* bias diode, 4 fins at 20 uA
Ndiode ibias ibias vss vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* sub-amplifier, p side
* Each gate has its own coupling, with a 20 kohm bias so that the network adds little
* code-independent boost. The 30 fF cap against the gate sets a corner near 0.27 GHz. Its size sets the
* reach at code 31 in the lane's load, 12 dB at ss and 105 C. It lifts the gain without loading the outputs,
* so the top steps at ss stay over 0.2 dB, where a larger Miller capacitor would shrink them.
Ccoupnp srcp gnp {30f*cscale}
Rbiasnp gnp ibias {20k*rscale}
Ccouppp srcp gpp {30f*cscale}
Rbiaspp gpp cm {20k*rscale}
* NMOS, 320 fins: 80 times the diode, 1.6 mA at tt
Nsubnp dp gnp vss vss nmos_slvt l=20n nfin=4 nf=80 asej=2.938e-13 adej=2.938e-13 psej=2.272e-05 pdej=2.272e-05
* PMOS, 144 fins: its gate sits at the output common mode, so this density puts that mode near 0.28 V at ss
* and gives the shunt its overdrive at code 0
Nsubpp dp gpp vdd vdd pmos_slvt l=20n nfin=4 nf=36 asej=1.322e-13 adej=1.322e-13 psej=1.022e-05 pdej=1.022e-05
* common-mode sense, 1.8 kohm of load a side
Rfixp dp cm {1800*rscale}
* Miller capacitor, 22 fF: code 0 stays under 4 dB at ss and -40 C
Cmilp srcp dp {22f*cscale}
Cw_gnp gnp vss {0.15f*wire}
Cw_gpp gpp vss {0.15f*wire}
Cw_dp dp vss {0.3f*wire}

* sub-amplifier, n side, sized as the p side
Ccoupnn srcn gnn {30f*cscale}
Rbiasnn gnn ibias {20k*rscale}
Ccouppn srcn gpn {30f*cscale}
Rbiaspn gpn cm {20k*rscale}
Nsubnn dn gnn vss vss nmos_slvt l=20n nfin=4 nf=80 asej=2.938e-13 adej=2.938e-13 psej=2.272e-05 pdej=2.272e-05
Nsubpn dn gpn vdd vdd pmos_slvt l=20n nfin=4 nf=36 asej=1.322e-13 adej=1.322e-13 psej=1.022e-05 pdej=1.022e-05
Rfixn dn cm {1800*rscale}
Cmiln srcn dn {22f*cscale}
Cw_gnn gnn vss {0.15f*wire}
Cw_gpn gpn vss {0.15f*wire}
Cw_dn dn vss {0.3f*wire}

* load segments between the outputs
* Line seg<k> high closes segment k. ctle_code_driver inverts the code lines onto these, so code c leaves
* segments c to 30 closed, and every switch's gate sits at vdd or vss at every corner and code.
* Code 0 closes 597 fins, near the old shunt's 640, which keeps code 0 under 4 dB at ss and -40 C. Sizes step
* the boost by 0.2 to 0.6 dB at tt and ss, taken from the boost against closed fins at tt, ss and ff. At ff
* the closed switches swamp the sub-amplifier's gm, so the low codes there step by about 0.11 dB whatever the sizes.
* Capacitance at code 31, ss and 105 C with wire 2: every segment is a switch alone, so the open array hangs
* 597/640 of the old shunt's 28 fF on each output, about 26 fF. Each gate is held at vss by the driver and adds
* no load to the outputs.

* segment 0, 210 fins, the first step off the flat end at code 0
Nseg0 dp seg0 dn vss nmos_slvt l=20n nfin=7 nf=30 asej=1.928e-13 adej=1.928e-13 psej=1.338e-05 pdej=1.338e-05
* segment 1, 102 fins
Nseg1 dp seg1 dn vss nmos_slvt l=20n nfin=6 nf=17 asej=9.364e-14 adej=9.364e-14 psej=6.664e-06 pdej=6.664e-06
* segment 2, 60 fins
Nseg2 dp seg2 dn vss nmos_slvt l=20n nfin=6 nf=10 asej=5.508e-14 adej=5.508e-14 psej=3.92e-06 pdej=3.92e-06
* segment 3, 40 fins
Nseg3 dp seg3 dn vss nmos_slvt l=20n nfin=8 nf=5 asej=3.672e-14 adej=3.672e-14 psej=2.5e-06 pdej=2.5e-06
* segment 4, 28 fins
Nseg4 dp seg4 dn vss nmos_slvt l=20n nfin=7 nf=4 asej=2.57e-14 adej=2.57e-14 psej=1.784e-06 pdej=1.784e-06
* segment 5, 21 fins
Nseg5 dp seg5 dn vss nmos_slvt l=20n nfin=7 nf=3 asej=1.928e-14 adej=1.928e-14 psej=1.338e-06 pdej=1.338e-06
* segment 6, 16 fins
Nseg6 dp seg6 dn vss nmos_slvt l=20n nfin=8 nf=2 asej=1.469e-14 adej=1.469e-14 psej=1e-06 pdej=1e-06
* segment 7, 14 fins
Nseg7 dp seg7 dn vss nmos_slvt l=20n nfin=7 nf=2 asej=1.285e-14 adej=1.285e-14 psej=8.92e-07 pdej=8.92e-07
* segment 8, 12 fins
Nseg8 dp seg8 dn vss nmos_slvt l=20n nfin=6 nf=2 asej=1.102e-14 adej=1.102e-14 psej=7.84e-07 pdej=7.84e-07
* segment 9, 10 fins
Nseg9 dp seg9 dn vss nmos_slvt l=20n nfin=5 nf=2 asej=9.18e-15 adej=9.18e-15 psej=6.76e-07 pdej=6.76e-07
* segment 10, 8 fins
Nseg10 dp seg10 dn vss nmos_slvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
* segment 11, 7 fins
Nseg11 dp seg11 dn vss nmos_slvt l=20n nfin=7 nf=1 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
* segment 12, 6 fins
Nseg12 dp seg12 dn vss nmos_slvt l=20n nfin=6 nf=1 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
* segment 13, 6 fins
Nseg13 dp seg13 dn vss nmos_slvt l=20n nfin=6 nf=1 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
* segment 14, 5 fins
Nseg14 dp seg14 dn vss nmos_slvt l=20n nfin=5 nf=1 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
* segment 15, 4 fins
Nseg15 dp seg15 dn vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* segment 16, 4 fins
Nseg16 dp seg16 dn vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* segment 17, 4 fins
Nseg17 dp seg17 dn vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* segment 18, 4 fins
Nseg18 dp seg18 dn vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* segment 19, 3 fins
Nseg19 dp seg19 dn vss nmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
* segment 20, 3 fins
Nseg20 dp seg20 dn vss nmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
* segment 21, 5 fins: the gm-limited region starts here at tt and ss, so steps grow again
Nseg21 dp seg21 dn vss nmos_slvt l=20n nfin=5 nf=1 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
* segment 22, 4 fins
Nseg22 dp seg22 dn vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* segment 23, 4 fins
Nseg23 dp seg23 dn vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* segment 24, 3 fins
Nseg24 dp seg24 dn vss nmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
* segment 25, 3 fins
Nseg25 dp seg25 dn vss nmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
* segment 26, 3 fins
Nseg26 dp seg26 dn vss nmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
* segment 27, 2 fins
Nseg27 dp seg27 dn vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* segment 28, 2 fins
Nseg28 dp seg28 dn vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* segment 29, 2 fins
Nseg29 dp seg29 dn vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* segment 30, 2 fins: one fin steps 0.11 dB at ss, under the 0.2 dB floor
Nseg30 dp seg30 dn vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
.ends
