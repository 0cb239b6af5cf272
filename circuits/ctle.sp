* ctle
* two-stage CTLE with Miller active degeneration, its code on 31 thermometer lines
.subckt ctle inp inn outp outn
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 vdd vss

* first stage
xstage1 inp inn mid_p mid_n src1p src1n ibias_ctle1 vdd vss ctle_stage
xmiller1 src1p src1n
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ibias_mil1 vdd vss miller_cap

* second stage
xstage2 mid_p mid_n outp outn src2p src2n ibias_ctle2 vdd vss ctle_stage
xmiller2 src2p src2n
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ibias_mil2 vdd vss miller_cap

* wire between leaves
cw_mid_p mid_p vss {1f*wire}
cw_mid_n mid_n vss {1f*wire}
cw_src1p src1p vss {1f*wire}
cw_src1n src1n vss {1f*wire}
cw_src2p src2p vss {1f*wire}
cw_src2n src2n vss {1f*wire}
cw_therm30 therm30 vss {1f*wire}
cw_therm29 therm29 vss {1f*wire}
cw_therm28 therm28 vss {1f*wire}
cw_therm27 therm27 vss {1f*wire}
cw_therm26 therm26 vss {1f*wire}
cw_therm25 therm25 vss {1f*wire}
cw_therm24 therm24 vss {1f*wire}
cw_therm23 therm23 vss {1f*wire}
cw_therm22 therm22 vss {1f*wire}
cw_therm21 therm21 vss {1f*wire}
cw_therm20 therm20 vss {1f*wire}
cw_therm19 therm19 vss {1f*wire}
cw_therm18 therm18 vss {1f*wire}
cw_therm17 therm17 vss {1f*wire}
cw_therm16 therm16 vss {1f*wire}
cw_therm15 therm15 vss {1f*wire}
cw_therm14 therm14 vss {1f*wire}
cw_therm13 therm13 vss {1f*wire}
cw_therm12 therm12 vss {1f*wire}
cw_therm11 therm11 vss {1f*wire}
cw_therm10 therm10 vss {1f*wire}
cw_therm9 therm9 vss {1f*wire}
cw_therm8 therm8 vss {1f*wire}
cw_therm7 therm7 vss {1f*wire}
cw_therm6 therm6 vss {1f*wire}
cw_therm5 therm5 vss {1f*wire}
cw_therm4 therm4 vss {1f*wire}
cw_therm3 therm3 vss {1f*wire}
cw_therm2 therm2 vss {1f*wire}
cw_therm1 therm1 vss {1f*wire}
cw_therm0 therm0 vss {1f*wire}
.ends
