* demux4
* 1:4 demux of one sampler stream
.subckt demux4 d c3 c3b c1p5 c1p5_data q3 q2 q1 q0 vdd vss

* invert the clocks locally
* c3b is not used. The first stage runs on c3 alone, so the same cell serves the early and the late
* sampler, each on the divider output whose edges suit its data.
* 2 fins: five pass gates and two keepers, edge a few ps behind c3
Nkinvp kn c3 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nkinvn kn c3 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 2 fins: six pass gates, four keepers and the pd inverter
Npinvp pn c1p5 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npinvn pn c1p5 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* The second stage runs on pd, two inverters behind c1p5. In the data demuxes c1p5 and c1p5_data
* are one net, and the delay keeps af4 to br2 steady until the word latches have shut.
* 2 fins: six pass gates
Npdinvp pd pn vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npdinvn pd pn vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 2 fins: four pass gates
Nhinvp hn c1p5_data vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhinvn hn c1p5_data vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* take the even bit on c3 rising, pass it on at c3 falling
* The latches are dynamic. A storage node is rewritten at least every 333 ps, and at ss 105 C
* the 1-fin pass gate lets it drift about 25 mV in that time.
* The latches that are shut while the clocks rest low (reset and dc) have a clocked low-side
* keeper, which gives every node a defined dc level. Without them the operating point fails at -40 C.
* 1-fin pass gate and inverter: a 0.5 fF stage settles in under 10 ps at ss
Na1tn d kn a1_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na1tp d c3 a1_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na1ip a1 a1_x vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na1in a1 a1_x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1-fin pass gate and inverter, 1-fin lvt keeper
Na2tn a1 c3 a2_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na2tp a1 kn a2_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na2ip a2 a2_x vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na2in a2 a2_x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na2kq a2_x a2 a2_k vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na2kc a2_k kn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1-fin pass gate and inverter
Na3tn a2 kn a3_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na3tp a2 c3 a3_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na3ip a3 a3_x vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na3in a3 a3_x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: restores polarity, drives two pass gates
Na4ip a4 a3 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na4in a4 a3 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* take the odd bit on c3 falling
* 1-fin pass gate and inverter, 1-fin lvt keeper
Nb1tn d c3 b1_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb1tp d kn b1_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb1ip b1 b1_x vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb1in b1 b1_x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb1kq b1_x b1 b1_k vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb1kc b1_k kn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1-fin pass gate, 2-fin inverter drives two pass gates
Nb2tn b1 kn b2_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb2tp b1 c3 b2_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb2ip b2 b2_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nb2in b2 b2_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* take the earlier pair on c1p5 rising
* 1-fin pass gate and inverter
Naf1tn a4 pn af1_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf1tp a4 pd af1_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf1ip af1 af1_x vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf1in af1 af1_x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1-fin pass gate and inverter, 1-fin lvt keeper
Naf4tn af1 pd af4_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf4tp af1 pn af4_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf4ip af4 af4_x vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf4in af4 af4_x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf4kq af4_x af4 af4_k vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf4kc af4_k pn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1-fin pass gate and inverter
Nbf1tn b2 pn bf1_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf1tp b2 pd bf1_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf1ip bf1 bf1_x vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf1in bf1 bf1_x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1-fin pass gate and inverter, 1-fin lvt keeper
Nbf4tn bf1 pd bf4_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf4tp bf1 pn bf4_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf4ip bf4 bf4_x vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf4in bf4 bf4_x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf4kq bf4_x bf4 bf4_k vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf4kc bf4_k pn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* take the later pair on c1p5 falling
* In the edge demuxes c1p5 trails c1p5_data by 42 ps. Both latches of this path are then open
* together for that time after c1p5_data falls, while their input is steady.
* 1-fin pass gate and inverter, 1-fin lvt keeper
Nar2tn a4 pd ar2_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nar2tp a4 pn ar2_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nar2ip ar2 ar2_x vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nar2in ar2 ar2_x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nar2kq ar2_x ar2 ar2_k vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nar2kc ar2_k pn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1-fin pass gate and inverter, 1-fin lvt keeper
Nbr2tn b2 pd br2_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbr2tp b2 pn br2_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbr2ip br2 br2_x vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbr2in br2 br2_x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbr2kq br2_x br2 br2_k vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbr2kc br2_k pn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* hold the word while c1p5_data is high
* 1-fin pass gate and inverter, 2-fin output inverter drives the port
Nhq0tn af4 hn hq0_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq0tp af4 c1p5_data hq0_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq0ip hq0 hq0_x vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq0in hq0 hq0_x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nq0ip q0 hq0 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nq0in q0 hq0 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 1-fin pass gate and inverter, 2-fin output inverter drives the port
Nhq1tn bf4 hn hq1_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq1tp bf4 c1p5_data hq1_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq1ip hq1 hq1_x vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq1in hq1 hq1_x vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nq1ip q1 hq1 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nq1in q1 hq1 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 1-fin pass gate, 2-fin inverter drives the port
Nhq2tn ar2 hn hq2_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq2tp ar2 c1p5_data hq2_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq2ip q2 hq2_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq2in q2 hq2_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 1-fin pass gate, 2-fin inverter drives the port
Nhq3tn br2 hn hq3_x vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq3tp br2 c1p5_data hq3_x vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq3ip q3 hq3_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq3in q3 hq3_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* add local wiring
Cw_kn kn vss {0.15f*wire}
Cw_pn pn vss {0.15f*wire}
Cw_pd pd vss {0.15f*wire}
Cw_hn hn vss {0.15f*wire}
Cw_a1_x a1_x vss {0.15f*wire}
Cw_a2_x a2_x vss {0.15f*wire}
Cw_a2_k a2_k vss {0.15f*wire}
Cw_a3_x a3_x vss {0.15f*wire}
Cw_a1 a1 vss {0.15f*wire}
Cw_a2 a2 vss {0.15f*wire}
Cw_a3 a3 vss {0.15f*wire}
Cw_a4 a4 vss {0.15f*wire}
Cw_b1_x b1_x vss {0.15f*wire}
Cw_b1_k b1_k vss {0.15f*wire}
Cw_b2_x b2_x vss {0.15f*wire}
Cw_b1 b1 vss {0.15f*wire}
Cw_b2 b2 vss {0.15f*wire}
Cw_af1_x af1_x vss {0.15f*wire}
Cw_af4_x af4_x vss {0.15f*wire}
Cw_af4_k af4_k vss {0.15f*wire}
Cw_bf1_x bf1_x vss {0.15f*wire}
Cw_bf4_x bf4_x vss {0.15f*wire}
Cw_bf4_k bf4_k vss {0.15f*wire}
Cw_af1 af1 vss {0.15f*wire}
Cw_af4 af4 vss {0.15f*wire}
Cw_bf1 bf1 vss {0.15f*wire}
Cw_bf4 bf4 vss {0.15f*wire}
Cw_ar2_x ar2_x vss {0.15f*wire}
Cw_ar2_k ar2_k vss {0.15f*wire}
Cw_br2_x br2_x vss {0.15f*wire}
Cw_br2_k br2_k vss {0.15f*wire}
Cw_ar2 ar2 vss {0.15f*wire}
Cw_br2 br2 vss {0.15f*wire}
Cw_hq0_x hq0_x vss {0.15f*wire}
Cw_hq1_x hq1_x vss {0.15f*wire}
Cw_hq2_x hq2_x vss {0.15f*wire}
Cw_hq3_x hq3_x vss {0.15f*wire}
Cw_hq0 hq0 vss {0.15f*wire}
Cw_hq1 hq1 vss {0.15f*wire}
.ends
