* band_filter_lp
* detector low-pass filter
.subckt band_filter_lp inp inn outp outn vdd vss

* low-pass, 20 kohm and 13 fF: 3 dB near 0.46 GHz behind the swap
Rlp inp lowp {20k*rscale}
Rln inn lown {20k*rscale}
Clp lowp vss {13f*cscale}
Cln lown vss {13f*cscale}

* AC coupling, 20 fF against the rectifier's 1 Mohm bias resistors: 8 MHz
* It is kept small so that a common-mode step at a swap dies in 20 ns.
Ccp lowp outp {20f*cscale}
Ccn lown outn {20f*cscale}

Cw_lowp lowp vss {0.15f*wire}
Cw_lown lown vss {0.15f*wire}
.ends
