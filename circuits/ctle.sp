* ctle
* two-stage CTLE with Miller active degeneration, its code on 31 thermometer lines
.subckt ctle inp inn outp outn
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 vdd vss

* code driver, one inverter a line for both stages
xdriver
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20
+ seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10
+ seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ vdd vss ctle_code_driver

* first stage
xstage1 inp inn mid_p mid_n src1p src1n ibias_ctle1 vdd vss ctle_stage
xmiller1 src1p src1n
+ seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20
+ seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10
+ seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ ibias_mil1 vdd vss miller_cap

* second stage
xstage2 mid_p mid_n outp outn src2p src2n ibias_ctle2 vdd vss ctle_stage
xmiller2 src2p src2n
+ seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20
+ seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10
+ seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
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
cw_seg30 seg30 vss {1f*wire}
cw_seg29 seg29 vss {1f*wire}
cw_seg28 seg28 vss {1f*wire}
cw_seg27 seg27 vss {1f*wire}
cw_seg26 seg26 vss {1f*wire}
cw_seg25 seg25 vss {1f*wire}
cw_seg24 seg24 vss {1f*wire}
cw_seg23 seg23 vss {1f*wire}
cw_seg22 seg22 vss {1f*wire}
cw_seg21 seg21 vss {1f*wire}
cw_seg20 seg20 vss {1f*wire}
cw_seg19 seg19 vss {1f*wire}
cw_seg18 seg18 vss {1f*wire}
cw_seg17 seg17 vss {1f*wire}
cw_seg16 seg16 vss {1f*wire}
cw_seg15 seg15 vss {1f*wire}
cw_seg14 seg14 vss {1f*wire}
cw_seg13 seg13 vss {1f*wire}
cw_seg12 seg12 vss {1f*wire}
cw_seg11 seg11 vss {1f*wire}
cw_seg10 seg10 vss {1f*wire}
cw_seg9 seg9 vss {1f*wire}
cw_seg8 seg8 vss {1f*wire}
cw_seg7 seg7 vss {1f*wire}
cw_seg6 seg6 vss {1f*wire}
cw_seg5 seg5 vss {1f*wire}
cw_seg4 seg4 vss {1f*wire}
cw_seg3 seg3 vss {1f*wire}
cw_seg2 seg2 vss {1f*wire}
cw_seg1 seg1 vss {1f*wire}
cw_seg0 seg0 vss {1f*wire}
.ends
