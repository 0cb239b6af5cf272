* det_swap
* transmission-gate swap of the detector inputs
.subckt det_swap ap an bp bn swap oap oan obp obn vdd vss

* swap inverter, 1 fin: drives four gates of each polarity
Ninvp swapb swap vdd vdd pmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvn swapb swap vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* The signals sit near vdd - 0.15 V, where the nmos half barely conducts,
* so the pmos half carries the signal and the nmos half only helps near the top.
* straight paths, on while swap is low
* pmos 2 fins: a few kohm against the filters' 10 kohm inputs
Nsapp oap swap ap vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nsapn oap swapb ap vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsanp oan swap an vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nsann oan swapb an vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsbpp obp swap bp vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nsbpn obp swapb bp vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsbnp obn swap bn vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nsbnn obn swapb bn vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* crossed paths, on while swap is high
Nxapp obp swapb ap vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nxapn obp swap ap vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nxanp obn swapb an vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nxann obn swap an vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nxbpp oap swapb bp vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nxbpn oap swap bp vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nxbnp oan swapb bn vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nxbnn oan swap bn vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

Cw_swapb swapb vss {0.15f*wire}
.ends
