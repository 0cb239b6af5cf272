* rst_sync
* reset release retimed onto clk rising
.subckt rst_sync rst clk rsts vdd vss

* set both flops at once with rst, clear them on clk rising
* Each node moves once after release, so every stage clocks only that move and lets the set
* ripple through unclocked. All nodes are driven while rst is high. The flops do not regenerate,
* but n3, n4 and the buffer add gain. A release right at clk rising leaves n2 part way, and
* in simulation rsts then still falls cleanly, at most 2 ps late or one cycle later.
* raise n1 while clk is low
* 1-fin stacks: n1 has a whole low phase to rise
Nn1r n1 rst vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np1r s1 rst vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np1c n1 clk s1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* drop n2 on clk rising
* 1-fin pull-up, 2-fin pull-down stack of two
Np2 n2 n1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2c n2 clk s2 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nn2d s2 n1 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* raise n3 while clk is low
* 2-fin pull-up stack of two, 1-fin pull-down
Np3d s3 n2 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Np3c n3 clk s3 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nn3 n3 n2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* drop n4 on clk rising
* 1-fin pull-up, 2-fin pull-down stack of two
Np4 n4 n3 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn4c n4 clk s4 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nn4d s4 n3 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* buffer the output
* rsts falls while the data divider's first latch is open, and that divider's xb and c3 must
* follow before the phase ends, so the release edge is driven hard.
* 3 fins: the rsts driver
Nb1p rsts_n n4 vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nb1n rsts_n n4 vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
* 8 fins: reset gates of both dividers and the routes
Nb2p rsts rsts_n vdd vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nb2n rsts rsts_n vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07

* add local wiring
Cw_n1 n1 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_n3 n3 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_n4 n4 vss {0.15f*wire}
Cw_s4 s4 vss {0.15f*wire}
Cw_rsts_n rsts_n vss {0.15f*wire}
.ends
