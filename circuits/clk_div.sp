* clk_div
* divide-by-two chain, 6 to 3 to 1.5 GHz
.subckt clk_div clk clkb rst c3 c3b c1p5 vdd vss

* first divider, late latch transparent while clk is high
* Reset forces both latch outputs low, a state that is stable while clk is high, so
* c3b first rises on the first clk rising edge after rst falls.
* 2-fin pass gate and NOR with 3-fin series pull-up, 1-fin keeper off while transparent
Nlatn c3n clk la_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nlatp c3n clkb la_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nlafpr la_m rst vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nlafp outa la_x la_m vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nlafn outa la_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nlafnr outa rst vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlakp la_k1 outa vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlakpc la_x clk la_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlaknc la_x clkb la_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlakn la_k2 outa vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* early latch transparent while clk is low
* 2-fin pass gate and NOR with 3-fin series pull-up, 1-fin keeper off while transparent
Nlbtn outa clkb lb_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nlbtp outa clk lb_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nlbfpr lb_m rst vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nlbfp outb lb_x lb_m vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nlbfn outb lb_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nlbfnr outb rst vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlbkp lb_k1 outb vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlbkpc lb_x clkb lb_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlbknc lb_x clk lb_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlbkn lb_k2 outb vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* 3 GHz buffers, c3 moves on clk falling and c3b on clk rising
* The outputs are a quarter of the 3 GHz period apart, not complements. A demux fed with data
* that changes after clk rising captures on c3, and one fed after clkb rising on c3b.
* 2 fins: light load on the divider loop
Nbufa1p c3bn outa vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbufa1n c3bn outa vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 4 fins: one demux first stage, the next divider and the route
Nbufa2p c3b c3bn vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nbufa2n c3b c3bn vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* 2 fins: light load, also the loop inversion
Nbufb1p c3n outb vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbufb1n c3n outb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 4 fins: one demux first stage and the route
Nbufb2p c3 c3n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nbufb2n c3 c3n vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* second divider on c3b, local complement
* 2 fins: four pass gates and keepers
Nc3invp c3c c3b vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nc3invn c3c c3b vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 2-fin pass gate and NOR with 3-fin series pull-up, 1-fin keeper off while transparent
Nlctn outdn c3b lc_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nlctp outdn c3c lc_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nlcfpr lc_m rst vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nlcfp outc lc_x lc_m vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nlcfn outc lc_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nlcfnr outc rst vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlckp lc_k1 outc vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlckpc lc_x c3b lc_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlcknc lc_x c3c lc_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlckn lc_k2 outc vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and NOR with 3-fin series pull-up, 1-fin keeper off while transparent
Nldtn outc c3c ld_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nldtp outc c3b ld_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nldfpr ld_m rst vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nldfp outd ld_x ld_m vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nldfn outd ld_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nldfnr outd rst vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nldkp ld_k1 outd vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nldkpc ld_x c3c ld_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nldknc ld_x c3b ld_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nldkn ld_k2 outd vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: loop inversion
Nldinvp outdn outd vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nldinvn outdn outd vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* 1.5 GHz buffer, moves on c3b rising
* 2 fins: light load on the loop
Nbufc1p c1p5n outc vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbufc1n c1p5n outc vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 4 fins: two demux second stages, four handover stages and the route
Nbufc2p c1p5 c1p5n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nbufc2n c1p5 c1p5n vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* local wiring
Cw_c3n c3n vss {0.15f*wire}
Cw_la_x la_x vss {0.15f*wire}
Cw_la_m la_m vss {0.15f*wire}
Cw_outa outa vss {0.15f*wire}
Cw_la_k1 la_k1 vss {0.15f*wire}
Cw_la_k2 la_k2 vss {0.15f*wire}
Cw_lb_x lb_x vss {0.15f*wire}
Cw_lb_m lb_m vss {0.15f*wire}
Cw_outb outb vss {0.15f*wire}
Cw_lb_k1 lb_k1 vss {0.15f*wire}
Cw_lb_k2 lb_k2 vss {0.15f*wire}
Cw_c3bn c3bn vss {0.15f*wire}
Cw_c3c c3c vss {0.15f*wire}
Cw_outdn outdn vss {0.15f*wire}
Cw_lc_x lc_x vss {0.15f*wire}
Cw_lc_m lc_m vss {0.15f*wire}
Cw_outc outc vss {0.15f*wire}
Cw_lc_k1 lc_k1 vss {0.15f*wire}
Cw_lc_k2 lc_k2 vss {0.15f*wire}
Cw_ld_x ld_x vss {0.15f*wire}
Cw_ld_m ld_m vss {0.15f*wire}
Cw_outd outd vss {0.15f*wire}
Cw_ld_k1 ld_k1 vss {0.15f*wire}
Cw_ld_k2 ld_k2 vss {0.15f*wire}
Cw_c1p5n c1p5n vss {0.15f*wire}
.ends
