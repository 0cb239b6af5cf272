* cml2cmos
* CML-to-CMOS converter and sampler clock driver
.subckt cml2cmos inp inn clk clkb vdd vss

* AC coupling, 10 fF against about 1 fF of input gate
Ccp inp ap {10f*cscale}
Ccn inn an {10f*cscale}

* self-biased input inverters, 3 fins a side
* 30k feedback holds each input at its own trip point, so the duty cycle
* stays near 50%. It also sets the start-up of the coupling, about 0.2 ns, because
* the cross-coupled pair below lowers the loop gain for a differential offset.
N1p_n bp ap vss vss nmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
N1p_p bp ap vdd vdd pmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Rfp bp ap {30k*rscale}
N1n_n bn an vss vss nmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
N1n_p bn an vdd vdd pmos_slvt l=20n nfin=3 nf=1 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Rfn bn an {30k*rscale}

* cross-coupled 1-fin inverters keep the two sides complementary
Nxp_n bn bp vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nxp_p bn bp vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nxn_n bp bn vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nxn_p bp bn vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* second stage, 6 fins, fanout near 3
N2p_n cp bp vss vss nmos_slvt l=20n nfin=6 nf=1 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
N2p_p cp bp vdd vdd pmos_slvt l=20n nfin=6 nf=1 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
N2n_n cn bn vss vss nmos_slvt l=20n nfin=6 nf=1 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
N2n_p cn bn vdd vdd pmos_slvt l=20n nfin=6 nf=1 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* drivers, 16 fins: under 15 ps 20-80% into about 10 fF of sampler clocks and route
N3p_n clkb cp vss vss nmos_slvt l=20n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.136e-06 pdej=1.136e-06
N3p_p clkb cp vdd vdd pmos_slvt l=20n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.136e-06 pdej=1.136e-06
N3n_n clk cn vss vss nmos_slvt l=20n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.136e-06 pdej=1.136e-06
N3n_p clk cn vdd vdd pmos_slvt l=20n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.136e-06 pdej=1.136e-06

* wire load
Cw_ap ap vss {0.15f*wire}
Cw_an an vss {0.15f*wire}
Cw_bp bp vss {0.15f*wire}
Cw_bn bn vss {0.15f*wire}
Cw_cp cp vss {0.15f*wire}
Cw_cn cn vss {0.15f*wire}
.ends
