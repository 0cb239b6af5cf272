* ctle
* two-stage CTLE with Miller active degeneration
.subckt ctle inp inn outp outn code4 code3 code2 code1 code0 ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 vdd vss

* first stage
xstage1 inp inn mid_p mid_n src1p src1n ibias_ctle1 vdd vss ctle_stage
xmiller1 src1p src1n code4 code3 code2 code1 code0 ibias_mil1 vdd vss miller_cap

* second stage
xstage2 mid_p mid_n outp outn src2p src2n ibias_ctle2 vdd vss ctle_stage
xmiller2 src2p src2n code4 code3 code2 code1 code0 ibias_mil2 vdd vss miller_cap

* wire between leaves
cw_mid_p mid_p vss {1f*wire}
cw_mid_n mid_n vss {1f*wire}
cw_src1p src1p vss {1f*wire}
cw_src1n src1n vss {1f*wire}
cw_src2p src2p vss {1f*wire}
cw_src2n src2n vss {1f*wire}
cw_code4 code4 vss {1f*wire}
cw_code3 code3 vss {1f*wire}
cw_code2 code2 vss {1f*wire}
cw_code1 code1 vss {1f*wire}
cw_code0 code0 vss {1f*wire}
.ends
