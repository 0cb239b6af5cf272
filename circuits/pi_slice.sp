* pi_slice
* quadrature CML phase interpolator
.subckt pi_slice ip in qp qn therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 sign_i sign_q outp outn ibias vdd vss

* bias diode, 2 fins at 20 uA, one unit source per diode
Ndiode ibias ibias vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* bias decoupling against kickback from the unit drains
Cbias ibias vss {50f*cscale}

* sign inverters, minimum size for static levels
Nsign_i_n sign_ib sign_i vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsign_i_p sign_ib sign_i vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsign_q_n sign_qb sign_q vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsign_q_p sign_qb sign_q vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* sign swap, 4-fin transmission gates keep the pair gate RC near 5 ps
* i pair straight when sign_i is low
Ntg_ipp_n ip sign_ib gip_t vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntg_ipp_p ip sign_i gip_t vdd pmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntg_inn_n in sign_ib gin_t vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntg_inn_p in sign_i gin_t vdd pmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* i pair crossed when sign_i is high
Ntg_inp_n in sign_i gip_t vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntg_inp_p in sign_ib gip_t vdd pmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntg_ipn_n ip sign_i gin_t vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntg_ipn_p ip sign_ib gin_t vdd pmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* q pair straight when sign_q is low
Ntg_qpp_n qp sign_qb gqp_t vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntg_qpp_p qp sign_q gqp_t vdd pmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntg_qnn_n qn sign_qb gqn_t vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntg_qnn_p qn sign_q gqn_t vdd pmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* q pair crossed when sign_q is high
Ntg_qnp_n qn sign_q gqp_t vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntg_qnp_p qn sign_qb gqp_t vdd pmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntg_qpn_n qp sign_q gqn_t vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ntg_qpn_p qp sign_qb gqn_t vdd pmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* Low-pass the pair gates so that the pair currents ramp over a good part of the
* quarter period between the I and Q edges, which keeps the phase steps even.
Rin_gip gip_t gip {3500*rscale}
Cin_gip gip vss {6f*cscale}
Rin_gin gin_t gin {3500*rscale}
Cin_gin gin vss {6f*cscale}
Rin_gqp gqp_t gqp {3500*rscale}
Cin_gqp gqp vss {6f*cscale}
Rin_gqn gqn_t gqn {3500*rscale}
Cin_gqn gqn vss {6f*cscale}

* I and Q pairs, 40 fins: 8 uA a fin at the crossing leaves the unit sources 0.15 V at ss
Nip core_n gip si vss nmos_slvt l=20n nfin=4 nf=10 asej=3.672e-14 adej=3.672e-14 psej=2.84e-06 pdej=2.84e-06
Nin core_p gin si vss nmos_slvt l=20n nfin=4 nf=10 asej=3.672e-14 adej=3.672e-14 psej=2.84e-06 pdej=2.84e-06
Nqp core_n gqp sq vss nmos_slvt l=20n nfin=4 nf=10 asej=3.672e-14 adej=3.672e-14 psej=2.84e-06 pdej=2.84e-06
Nqn core_p gqn sq vss nmos_slvt l=20n nfin=4 nf=10 asej=3.672e-14 adej=3.672e-14 psej=2.84e-06 pdej=2.84e-06

* replica pairs, 40 fins each, gates crossed to the opposite core node
* A pair that carries no weight still couples its gate into the core through its channel, and a sign
* flip at a quadrant crossing turns that over. A fixed capacitor matched the coupling at ss only, while
* a replica at the same bias cancels it at every corner.
Ndip core_p gip sdi vss nmos_slvt l=20n nfin=4 nf=10 asej=3.672e-14 adej=3.672e-14 psej=2.84e-06 pdej=2.84e-06
Ndin core_n gin sdi vss nmos_slvt l=20n nfin=4 nf=10 asej=3.672e-14 adej=3.672e-14 psej=2.84e-06 pdej=2.84e-06
Ndqp core_p gqp sdq vss nmos_slvt l=20n nfin=4 nf=10 asej=3.672e-14 adej=3.672e-14 psej=2.84e-06 pdej=2.84e-06
Ndqn core_n gqn sdq vss nmos_slvt l=20n nfin=4 nf=10 asej=3.672e-14 adej=3.672e-14 psej=2.84e-06 pdej=2.84e-06
* replica sources, 64 fins held off like the 32 idle unit sources, so that the
* replica source floats to the same level as an unweighted pair's
Nleak_i sdi vss vss vss nmos_slvt l=20n nfin=2 nf=32 asej=5.875e-14 adej=5.875e-14 psej=5.632e-06 pdej=5.632e-06
Nleak_q sdq vss vss vss nmos_slvt l=20n nfin=2 nf=32 asej=5.875e-14 adej=5.875e-14 psej=5.632e-06 pdej=5.632e-06

* core loads, 650 ohm x 0.64 mA keeps the core linear and the buffer pair above its tail
Rp core_p vdd {650*rscale}
Rn core_n vdd {650*rscale}
* core harmonic filter
Cfilter core_p core_n {5f*cscale}

* output buffer, 60-fin tail (0.6 mA, ratio 30) and 48-fin pair restore the swing
* after the filtered core, 820 ohm for 0.4 V a side at tt and 0.28 V at ss
Nbtail btail ibias vss vss nmos_slvt l=20n nfin=4 nf=15 asej=5.508e-14 adej=5.508e-14 psej=4.26e-06 pdej=4.26e-06
Nbp outn core_p btail vss nmos_slvt l=20n nfin=4 nf=12 asej=4.406e-14 adej=4.406e-14 psej=3.408e-06 pdej=3.408e-06
Nbn outp core_n btail vss nmos_slvt l=20n nfin=4 nf=12 asej=4.406e-14 adej=4.406e-14 psej=3.408e-06 pdej=3.408e-06
Rbp outp vdd {820*rscale}
Rbn outn vdd {820*rscale}

* thermometer units
* Each unit gates one of two 2-fin sources (20 uA, ratio 1) by its gate, which
* avoids a series steering switch in the 0.15 V left under the pairs at ss.
* The gate drivers run from the bias node and draw no static current.
Ngi0_p gi0 therm0 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi0_n gi0 therm0 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq0_p gq0 gi0 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq0_n gq0 gi0 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui0 si gi0 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq0 sq gq0 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi1_p gi1 therm1 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi1_n gi1 therm1 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq1_p gq1 gi1 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq1_n gq1 gi1 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui1 si gi1 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq1 sq gq1 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi2_p gi2 therm2 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi2_n gi2 therm2 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq2_p gq2 gi2 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq2_n gq2 gi2 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui2 si gi2 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq2 sq gq2 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi3_p gi3 therm3 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi3_n gi3 therm3 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq3_p gq3 gi3 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq3_n gq3 gi3 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui3 si gi3 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq3 sq gq3 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi4_p gi4 therm4 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi4_n gi4 therm4 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq4_p gq4 gi4 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq4_n gq4 gi4 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui4 si gi4 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq4 sq gq4 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi5_p gi5 therm5 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi5_n gi5 therm5 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq5_p gq5 gi5 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq5_n gq5 gi5 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui5 si gi5 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq5 sq gq5 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi6_p gi6 therm6 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi6_n gi6 therm6 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq6_p gq6 gi6 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq6_n gq6 gi6 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui6 si gi6 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq6 sq gq6 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi7_p gi7 therm7 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi7_n gi7 therm7 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq7_p gq7 gi7 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq7_n gq7 gi7 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui7 si gi7 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq7 sq gq7 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi8_p gi8 therm8 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi8_n gi8 therm8 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq8_p gq8 gi8 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq8_n gq8 gi8 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui8 si gi8 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq8 sq gq8 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi9_p gi9 therm9 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi9_n gi9 therm9 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq9_p gq9 gi9 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq9_n gq9 gi9 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui9 si gi9 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq9 sq gq9 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi10_p gi10 therm10 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi10_n gi10 therm10 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq10_p gq10 gi10 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq10_n gq10 gi10 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui10 si gi10 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq10 sq gq10 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi11_p gi11 therm11 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi11_n gi11 therm11 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq11_p gq11 gi11 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq11_n gq11 gi11 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui11 si gi11 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq11 sq gq11 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi12_p gi12 therm12 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi12_n gi12 therm12 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq12_p gq12 gi12 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq12_n gq12 gi12 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui12 si gi12 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq12 sq gq12 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi13_p gi13 therm13 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi13_n gi13 therm13 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq13_p gq13 gi13 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq13_n gq13 gi13 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui13 si gi13 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq13 sq gq13 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi14_p gi14 therm14 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi14_n gi14 therm14 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq14_p gq14 gi14 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq14_n gq14 gi14 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui14 si gi14 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq14 sq gq14 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi15_p gi15 therm15 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi15_n gi15 therm15 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq15_p gq15 gi15 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq15_n gq15 gi15 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui15 si gi15 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq15 sq gq15 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi16_p gi16 therm16 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi16_n gi16 therm16 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq16_p gq16 gi16 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq16_n gq16 gi16 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui16 si gi16 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq16 sq gq16 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi17_p gi17 therm17 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi17_n gi17 therm17 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq17_p gq17 gi17 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq17_n gq17 gi17 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui17 si gi17 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq17 sq gq17 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi18_p gi18 therm18 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi18_n gi18 therm18 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq18_p gq18 gi18 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq18_n gq18 gi18 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui18 si gi18 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq18 sq gq18 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi19_p gi19 therm19 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi19_n gi19 therm19 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq19_p gq19 gi19 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq19_n gq19 gi19 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui19 si gi19 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq19 sq gq19 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi20_p gi20 therm20 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi20_n gi20 therm20 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq20_p gq20 gi20 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq20_n gq20 gi20 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui20 si gi20 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq20 sq gq20 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi21_p gi21 therm21 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi21_n gi21 therm21 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq21_p gq21 gi21 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq21_n gq21 gi21 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui21 si gi21 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq21 sq gq21 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi22_p gi22 therm22 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi22_n gi22 therm22 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq22_p gq22 gi22 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq22_n gq22 gi22 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui22 si gi22 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq22 sq gq22 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi23_p gi23 therm23 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi23_n gi23 therm23 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq23_p gq23 gi23 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq23_n gq23 gi23 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui23 si gi23 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq23 sq gq23 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi24_p gi24 therm24 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi24_n gi24 therm24 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq24_p gq24 gi24 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq24_n gq24 gi24 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui24 si gi24 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq24 sq gq24 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi25_p gi25 therm25 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi25_n gi25 therm25 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq25_p gq25 gi25 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq25_n gq25 gi25 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui25 si gi25 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq25 sq gq25 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi26_p gi26 therm26 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi26_n gi26 therm26 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq26_p gq26 gi26 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq26_n gq26 gi26 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui26 si gi26 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq26 sq gq26 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi27_p gi27 therm27 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi27_n gi27 therm27 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq27_p gq27 gi27 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq27_n gq27 gi27 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui27 si gi27 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq27 sq gq27 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi28_p gi28 therm28 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi28_n gi28 therm28 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq28_p gq28 gi28 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq28_n gq28 gi28 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui28 si gi28 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq28 sq gq28 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi29_p gi29 therm29 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi29_n gi29 therm29 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq29_p gq29 gi29 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq29_n gq29 gi29 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui29 si gi29 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq29 sq gq29 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi30_p gi30 therm30 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi30_n gi30 therm30 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq30_p gq30 gi30 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq30_n gq30 gi30 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui30 si gi30 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq30 sq gq30 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngi31_p gi31 therm31 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngi31_n gi31 therm31 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq31_p gq31 gi31 ibias vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngq31_n gq31 gi31 vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nui31 si gi31 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nuq31 sq gq31 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* wire load
Cw_si si vss {0.15f*wire}
Cw_sq sq vss {0.15f*wire}
Cw_sdi sdi vss {0.15f*wire}
Cw_sdq sdq vss {0.15f*wire}
Cw_gip gip vss {0.15f*wire}
Cw_gin gin vss {0.15f*wire}
Cw_gqp gqp vss {0.15f*wire}
Cw_gqn gqn vss {0.15f*wire}
Cw_sign_ib sign_ib vss {0.15f*wire}
Cw_sign_qb sign_qb vss {0.15f*wire}
Cw_core_p core_p vss {0.15f*wire}
Cw_core_n core_n vss {0.15f*wire}
Cw_btail btail vss {0.15f*wire}
Cw_gip_t gip_t vss {0.15f*wire}
Cw_gin_t gin_t vss {0.15f*wire}
Cw_gqp_t gqp_t vss {0.15f*wire}
Cw_gqn_t gqn_t vss {0.15f*wire}
Cw_gi0 gi0 vss {0.15f*wire}
Cw_gi1 gi1 vss {0.15f*wire}
Cw_gi2 gi2 vss {0.15f*wire}
Cw_gi3 gi3 vss {0.15f*wire}
Cw_gi4 gi4 vss {0.15f*wire}
Cw_gi5 gi5 vss {0.15f*wire}
Cw_gi6 gi6 vss {0.15f*wire}
Cw_gi7 gi7 vss {0.15f*wire}
Cw_gi8 gi8 vss {0.15f*wire}
Cw_gi9 gi9 vss {0.15f*wire}
Cw_gi10 gi10 vss {0.15f*wire}
Cw_gi11 gi11 vss {0.15f*wire}
Cw_gi12 gi12 vss {0.15f*wire}
Cw_gi13 gi13 vss {0.15f*wire}
Cw_gi14 gi14 vss {0.15f*wire}
Cw_gi15 gi15 vss {0.15f*wire}
Cw_gi16 gi16 vss {0.15f*wire}
Cw_gi17 gi17 vss {0.15f*wire}
Cw_gi18 gi18 vss {0.15f*wire}
Cw_gi19 gi19 vss {0.15f*wire}
Cw_gi20 gi20 vss {0.15f*wire}
Cw_gi21 gi21 vss {0.15f*wire}
Cw_gi22 gi22 vss {0.15f*wire}
Cw_gi23 gi23 vss {0.15f*wire}
Cw_gi24 gi24 vss {0.15f*wire}
Cw_gi25 gi25 vss {0.15f*wire}
Cw_gi26 gi26 vss {0.15f*wire}
Cw_gi27 gi27 vss {0.15f*wire}
Cw_gi28 gi28 vss {0.15f*wire}
Cw_gi29 gi29 vss {0.15f*wire}
Cw_gi30 gi30 vss {0.15f*wire}
Cw_gi31 gi31 vss {0.15f*wire}
Cw_gq0 gq0 vss {0.15f*wire}
Cw_gq1 gq1 vss {0.15f*wire}
Cw_gq2 gq2 vss {0.15f*wire}
Cw_gq3 gq3 vss {0.15f*wire}
Cw_gq4 gq4 vss {0.15f*wire}
Cw_gq5 gq5 vss {0.15f*wire}
Cw_gq6 gq6 vss {0.15f*wire}
Cw_gq7 gq7 vss {0.15f*wire}
Cw_gq8 gq8 vss {0.15f*wire}
Cw_gq9 gq9 vss {0.15f*wire}
Cw_gq10 gq10 vss {0.15f*wire}
Cw_gq11 gq11 vss {0.15f*wire}
Cw_gq12 gq12 vss {0.15f*wire}
Cw_gq13 gq13 vss {0.15f*wire}
Cw_gq14 gq14 vss {0.15f*wire}
Cw_gq15 gq15 vss {0.15f*wire}
Cw_gq16 gq16 vss {0.15f*wire}
Cw_gq17 gq17 vss {0.15f*wire}
Cw_gq18 gq18 vss {0.15f*wire}
Cw_gq19 gq19 vss {0.15f*wire}
Cw_gq20 gq20 vss {0.15f*wire}
Cw_gq21 gq21 vss {0.15f*wire}
Cw_gq22 gq22 vss {0.15f*wire}
Cw_gq23 gq23 vss {0.15f*wire}
Cw_gq24 gq24 vss {0.15f*wire}
Cw_gq25 gq25 vss {0.15f*wire}
Cw_gq26 gq26 vss {0.15f*wire}
Cw_gq27 gq27 vss {0.15f*wire}
Cw_gq28 gq28 vss {0.15f*wire}
Cw_gq29 gq29 vss {0.15f*wire}
Cw_gq30 gq30 vss {0.15f*wire}
Cw_gq31 gq31 vss {0.15f*wire}
.ends
