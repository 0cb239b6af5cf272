* clk_div
* divide-by-two chain, 6 to 3 to 1.5 GHz
.subckt clk_div clk clkb rst c3 c3b c1p5 vdd vss

* divide clk by two, late latch open while clk is low
* rst holds xb low with the pull-up cut, which keeps c3 low, and xb keeps that level while clk is high.
* Whatever the clk phase at release, the loop first moves when this latch opens, and c3b first
* rises on the next clk rising edge.
* In the data divider rst falls inside this low phase, and xb and c3 must both rise before it
* ends, or the first c3b edge comes late. The reset pull-up is placed next to xb, so the nodes above
* it are already charged when rst falls.
* 3-fin pull-up stack of three, 2-fin pull-down stack of two, 1-fin reset
Nbpd b_p1 c3b vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nbpc b_p2 clk b_p1 vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nbpr xb rst b_p2 vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nbnc xb clkb b_n1 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbnd b_n1 c3b vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbnr xb rst vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 3 fins: the c3 driver
Nc3nip c3n xb vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nc3nin c3n xb vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
* 6 fins: one demux first stage, a pass gate and the route, within the release phase
Nc3ip c3 c3n vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
Nc3in c3 c3n vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* latch c3 into c3b while clk is high
* 2-fin pass gate, 1-fin lvt pull-down holds xa low through the reset and at dc
Natn c3 clk xa vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Natp c3 clkb xa vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nar xa rst vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 3 fins: the c3b driver and two clocked gates of the second divider
Nc3bnip c3bn xa vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nc3bnin c3bn xa vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
* 4 fins: one demux first stage, the second divider and the route
Nc3bip c3b c3bn vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nc3bin c3b c3bn vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* divide c3b by two
* latch open while c3b is low
* 2-fin stacks: one clocked gate load in a 167 ps phase
Ndpd d_p1 c1p5n vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndpc xd c3b d_p1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndnc xd c3bn d_n1 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndnd d_n1 c1p5n vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* latch open while c3b is high, held low by rst
* c3b stays low through the reset, so this latch is closed at release and c1p5 first rises
* on the first c3b rising edge.
* 3-fin pull-up stack of three, 2-fin pull-down stack of two, 1-fin reset
Ncpr c_p1 rst vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Ncpd c_p2 xd c_p1 vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Ncpc xc c3bn c_p2 vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Ncnc xc c3b c_n1 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ncnd c_n1 xd vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ncnr xc rst vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: two gates of the open-low latch and the c1p5 driver
Nc1p5nip c1p5n xc vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nc1p5nin c1p5n xc vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 4 fins: four demuxes and the route
Nc1p5ip c1p5 c1p5n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nc1p5in c1p5 c1p5n vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* add local wiring
Cw_b_p1 b_p1 vss {0.15f*wire}
Cw_b_p2 b_p2 vss {0.15f*wire}
Cw_b_n1 b_n1 vss {0.15f*wire}
Cw_xb xb vss {0.15f*wire}
Cw_c3n c3n vss {0.15f*wire}
Cw_xa xa vss {0.15f*wire}
Cw_c3bn c3bn vss {0.15f*wire}
Cw_d_p1 d_p1 vss {0.15f*wire}
Cw_d_n1 d_n1 vss {0.15f*wire}
Cw_xd xd vss {0.15f*wire}
Cw_c_p1 c_p1 vss {0.15f*wire}
Cw_c_p2 c_p2 vss {0.15f*wire}
Cw_c_n1 c_n1 vss {0.15f*wire}
Cw_xc xc vss {0.15f*wire}
Cw_c1p5n c1p5n vss {0.15f*wire}
.ends
