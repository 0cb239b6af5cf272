* det_comparator
* auto-zeroed switched-capacitor comparator for the detector
.subckt det_comparator inp inn az clk out ibias vdd vss

* input capacitors, 100 fF: kT/C near 0.2 mV and about 1% of loss to the preamplifier gates
Cip inp xp {100f*cscale}
Cin inn xn {100f*cscale}

* bias diode and tail, 2 fins each: 20 uA
Ndiode ibias ibias vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ntail tail ibias vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* preamplifier pair, 16 fins a side at 10 uA: weak inversion for gain, and 3.5 mV sigma before auto-zero
Npa on xp tail vss nmos_slvt l=20n nfin=8 nf=2 asej=1.469e-14 adej=1.469e-14 psej=1e-06 pdej=1e-06
Npb op xn tail vss nmos_slvt l=20n nfin=8 nf=2 asej=1.469e-14 adej=1.469e-14 psej=1e-06 pdej=1e-06
Rla on vdd {40k*rscale}
Rlb op vdd {40k*rscale}

* While az is high each input device is diode-connected, so the input
* capacitors store the rectifier difference plus the pair's own offset.
* auto-zero switches, lvt 1 fin: low leakage over a 360 ns hold at 105 C
Nza xp az on vss nmos_lvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nzb xn az op vss nmos_lvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* latch, clocked by clk, decides on op against on
* tail 4 fins, pair 16 fins a side: the latch offset is only divided by the preamplifier gain
Nltail ltail clk vss vss nmos_slvt l=20n nfin=4 nf=1 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nlinp xa op ltail vss nmos_slvt l=20n nfin=8 nf=2 asej=1.469e-14 adej=1.469e-14 psej=1e-06 pdej=1e-06
Nlinn xb on ltail vss nmos_slvt l=20n nfin=8 nf=2 asej=1.469e-14 adej=1.469e-14 psej=1e-06 pdej=1e-06
Nlatna outa outb xa vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nlatnb outb outa xb vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nlatpa outa outb vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nlatpb outb outa vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* precharge while clk is low
Nprea outa clk vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npreb outb clk vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nprexa xa clk vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nprexb xb clk vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* output latch, q high when op is above on, held through precharge
Ninvpa ia outa vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvna ia outa vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvpb ib outb vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvnb ib outb vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: overdrives the 1-fin keepers
Ndrvpq out outa vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndrvnq out ib vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndrvpqb outb_q outb vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndrvnqb outb_q ia vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nkeeppq out outb_q vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nkeepnq out outb_q vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nkeeppqb outb_q out vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nkeepnqb outb_q out vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

Cw_xp xp vss {0.15f*wire}
Cw_xn xn vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_op op vss {0.15f*wire}
Cw_on on vss {0.15f*wire}
Cw_ltail ltail vss {0.15f*wire}
Cw_xa xa vss {0.15f*wire}
Cw_xb xb vss {0.15f*wire}
Cw_outa outa vss {0.15f*wire}
Cw_outb outb vss {0.15f*wire}
Cw_ia ia vss {0.15f*wire}
Cw_ib ib vss {0.15f*wire}
Cw_outb_q outb_q vss {0.15f*wire}
.ends
