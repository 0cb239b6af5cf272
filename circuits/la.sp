* la
* four-stage limiter with offset loop
.subckt la inp inn outp outn swing2 swing1 swing0 ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_laoff vdd vss

* gain stages
xstage1 inp inn s1p s1n ibias_la1 vdd vss la_stage
xstage2 s1p s1n s2p s2n ibias_la2 vdd vss la_stage
xstage3 s2p s2n s3p s3n ibias_la3 vdd vss la_stage

* output stage
xlast s3p s3n outp outn swing2 swing1 swing0 ibias_la4 vdd vss la_last

* offset loop, sensed at the output and injected at the first stage
xoffset outp outn s1p s1n ibias_laoff vdd vss la_offset

* wires between leaves
Cw_s1p s1p vss {1f*wire}
Cw_s1n s1n vss {1f*wire}
Cw_s2p s2p vss {1f*wire}
Cw_s2n s2n vss {1f*wire}
Cw_s3p s3p vss {1f*wire}
Cw_s3n s3n vss {1f*wire}
Cw_outp outp vss {1f*wire}
Cw_outn outn vss {1f*wire}
.ends
