* rx_term
* 50 ohm input termination with pad load and centre tap
.subckt rx_term padp padn vdd vss

* pad and ESD load
Cpadp padp vss {150f*cscale}
Cpadn padn vss {150f*cscale}

* termination, 50 ohm a side to the centre tap
Rtermp padp tap {50*rscale}
Rtermn padn tap {50*rscale}

* tap divider, 2k over 12k puts the tap at vdd - 0.1 V for 50 uA
Rtop vdd tap {2000*rscale}
Rbottom tap vss {12000*rscale}
* 1 pF holds the tap as a common-mode ground above 100 MHz
Ctap tap vss {1000f*cscale}
Cw_tap tap vss {0.15f*wire}
.ends
