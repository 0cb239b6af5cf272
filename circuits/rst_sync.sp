* rst_sync
* reset release retimed onto clk rising
.subckt rst_sync rst clk rsts vdd vss

* local clock and reset complements
* 2 fins: four pass gates and keepers
Nclkinvp clkn clk vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nclkinvn clkn clk vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 1 fin: static after start-up
Nrstinvp rstn rst vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nrstinvn rstn rst vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* two flops, set at once by rst and cleared on clk rising
* The second flop gives a metastable first flop a full clock period to settle.
* 2-fin pass gate and NOR with 3-fin series pull-up, 1-fin keeper off while transparent
Nl1tn vss clkn l1_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nl1tp vss clk l1_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nl1fpr l1_m rst vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nl1fp q1 l1_x l1_m vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nl1fn q1 l1_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nl1fnr q1 rst vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl1kp l1_k1 q1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl1kpc l1_x clkn l1_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl1knc l1_x clk l1_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl1kn l1_k2 q1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and NAND with 3-fin series pull-down, 1-fin keeper off while transparent
Nl2tn q1 clk l2_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nl2tp q1 clkn l2_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nl2fp q2 l2_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nl2fpr q2 rstn vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl2fn q2 l2_x l2_m vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nl2fnr l2_m rstn vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nl2kp l2_k1 q2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl2kpc l2_x clk l2_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl2knc l2_x clkn l2_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl2kn l2_k2 q2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and NOR with 3-fin series pull-up, 1-fin keeper off while transparent
Nl3tn q2 clkn l3_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nl3tp q2 clk l3_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nl3fpr l3_m rst vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nl3fp q3 l3_x l3_m vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nl3fn q3 l3_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nl3fnr q3 rst vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl3kp l3_k1 q3 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl3kpc l3_x clkn l3_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl3knc l3_x clk l3_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl3kn l3_k2 q3 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and NAND with 3-fin series pull-down, 1-fin keeper off while transparent
Nl4tn q3 clk l4_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nl4tp q3 clkn l4_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nl4fp q4 l4_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nl4fpr q4 rstn vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl4fn q4 l4_x l4_m vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nl4fnr l4_m rstn vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nl4kp l4_k1 q4 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl4kpc l4_x clk l4_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl4knc l4_x clkn l4_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nl4kn l4_k2 q4 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* output buffer
* 2 fins: light load on the flop
Nbuf1p rsts_n q4 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbuf1n rsts_n q4 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 4 fins: reset gates of both dividers and the routes
Nbuf2p rsts rsts_n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nbuf2n rsts rsts_n vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* local wiring
Cw_clkn clkn vss {0.15f*wire}
Cw_rstn rstn vss {0.15f*wire}
Cw_l1_x l1_x vss {0.15f*wire}
Cw_l1_m l1_m vss {0.15f*wire}
Cw_q1 q1 vss {0.15f*wire}
Cw_l1_k1 l1_k1 vss {0.15f*wire}
Cw_l1_k2 l1_k2 vss {0.15f*wire}
Cw_l2_x l2_x vss {0.15f*wire}
Cw_q2 q2 vss {0.15f*wire}
Cw_l2_m l2_m vss {0.15f*wire}
Cw_l2_k1 l2_k1 vss {0.15f*wire}
Cw_l2_k2 l2_k2 vss {0.15f*wire}
Cw_l3_x l3_x vss {0.15f*wire}
Cw_l3_m l3_m vss {0.15f*wire}
Cw_q3 q3 vss {0.15f*wire}
Cw_l3_k1 l3_k1 vss {0.15f*wire}
Cw_l3_k2 l3_k2 vss {0.15f*wire}
Cw_l4_x l4_x vss {0.15f*wire}
Cw_q4 q4 vss {0.15f*wire}
Cw_l4_m l4_m vss {0.15f*wire}
Cw_l4_k1 l4_k1 vss {0.15f*wire}
Cw_l4_k2 l4_k2 vss {0.15f*wire}
Cw_rsts_n rsts_n vss {0.15f*wire}
.ends
