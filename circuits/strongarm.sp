* strongarm
* StrongARM sampler with output latch
.subckt strongarm inp inn clk q qb vdd vss

* clocked tail
* 16 fins: sets the initial discharge rate of the input pair drains at ss
Ntail tail clk vss vss nmos_slvt l=20n nfin=8 nf=2 asej=1.469e-14 adej=1.469e-14 psej=1e-06 pdej=1e-06

* input pair
* 32 fins a side: 2.5 mV sigma a device, 2.3 mV at the input at ss 105 C. At 16 fins the whole
* sampler came to 7.2 mV sigma against the 20 mV decision, and one draw in 30 failed.
Ninp xa inp tail vss nmos_slvt l=20n nfin=8 nf=4 asej=2.938e-14 adej=2.938e-14 psej=2e-06 pdej=2e-06
Ninn xb inn tail vss nmos_slvt l=20n nfin=8 nf=4 asej=2.938e-14 adej=2.938e-14 psej=2e-06 pdej=2e-06

* cross-coupled latch
* 12 fins: 4.1 mV sigma a device, 2.2 mV at the input at ss 105 C, no more than the input pair's.
* At 6 fins each gave 3.7 mV, the largest share of the offset.
Nlatna outa outb xa vss nmos_slvt l=20n nfin=6 nf=2 asej=1.102e-14 adej=1.102e-14 psej=7.84e-07 pdej=7.84e-07
Nlatnb outb outa xb vss nmos_slvt l=20n nfin=6 nf=2 asej=1.102e-14 adej=1.102e-14 psej=7.84e-07 pdej=7.84e-07
* 4 fins: restores the losing side to vdd within the evaluate phase
Nlatpa outa outb vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nlatpb outb outa vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* precharge while clk is low
* 2 fins: outputs back at vdd within the 83 ps low phase at ss
Nprea outa clk vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npreb outb clk vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 2 fins: clears the input pair drains so no decision memory is left
Nprexa xa clk vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nprexb xb clk vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* output latch, both sides driven at once, q high when inp is above inn
* 2 fins: small load on the regenerating nodes
Ninvpa ia outa vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvna ia outa vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvpb ib outb vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvnb ib outb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 3 fins: drives the demux input and its route in a few ps
Ndrvpq q outa vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Ndrvnq q ib vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Ndrvpqb qb outb vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Ndrvnqb qb ia vss vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
* 1 fin keeper holds q and qb through precharge, overdriven by the drivers
Nkeeppq q qb vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nkeepnq q qb vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nkeeppqb qb q vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nkeepnqb qb q vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* local wiring
Cw_tail tail vss {0.15f*wire}
Cw_xa xa vss {0.15f*wire}
Cw_xb xb vss {0.15f*wire}
Cw_outa outa vss {0.15f*wire}
Cw_outb outb vss {0.15f*wire}
Cw_ia ia vss {0.15f*wire}
Cw_ib ib vss {0.15f*wire}
.ends
