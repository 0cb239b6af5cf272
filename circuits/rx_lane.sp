* rx_lane
* beicap-rx receive lane, pad to 1.5 GHz demux outputs

.subckt rx_lane padp padn cip cin cqp cqn iref
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ swing2 swing1 swing0
+ td31 td30 td29 td28 td27 td26 td25 td24 td23 td22 td21 td20 td19 td18 td17 td16 td15 td14 td13 td12
+ td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0 sid sqd
+ te31 te30 te29 te28 te27 te26 te25 te24 te23 te22 te21 te20 te19 te18 te17 te16 te15 te14 te13 te12
+ te11 te10 te9 te8 te7 te6 te5 te4 te3 te2 te1 te0 sie sqe
+ rst qd0_3 qd0_2 qd0_1 qd0_0 qd180_3 qd180_2 qd180_1 qd180_0 qe90_3 qe90_2 qe90_1 qe90_0
+ qe270_3 qe270_2 qe270_1 qe270_0 c1p5d swap az dclk hp lp vdd vss

* supply monitors, one a block group
vmon_term vdd vdd_term 0
vmon_ctle vdd vdd_ctle 0
vmon_la vdd vdd_la 0
vmon_det vdd vdd_det 0
vmon_clk vdd vdd_clk 0
vmon_samp vdd vdd_samp 0
vmon_div vdd vdd_div 0
vmon_bias vdd vdd_bias 0

* input and equaliser
xterm padp padn vdd_term vss rx_term
xctle padp padn ctlep ctlen
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 vdd_ctle vss ctle
xla ctlep ctlen lap lan swing2 swing1 swing0 ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_laoff vdd_la vss la

* spectral-balance detector
xdet ctlep ctlen lap lan swap az dclk hp lp ibias_rect_hp1 ibias_rect_lp1 ibias_rect_hp2 ibias_rect_lp2
+ ibias_cmp_hp ibias_cmp_lp vdd_det vss detector

* clock path
xpi cip cin cqp cqn
+ td31 td30 td29 td28 td27 td26 td25 td24 td23 td22 td21 td20 td19 td18 td17 td16 td15 td14 td13 td12
+ td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0 sid sqd
+ te31 te30 te29 te28 te27 te26 te25 te24 te23 te22 te21 te20 te19 te18 te17 te16 te15 te14 te13 te12
+ te11 te10 te9 te8 te7 te6 te5 te4 te3 te2 te1 te0 sie sqe
+ clkd clkdb clke clkeb ibias_clki ibias_clkq ibias_pid ibias_pie vdd_clk vss pi

* samplers
xsd0 lap lan clkd sd0 sd0b vdd_samp vss strongarm
xsd180 lap lan clkdb sd180 sd180b vdd_samp vss strongarm
xse90 lap lan clke se90 se90b vdd_samp vss strongarm
xse270 lap lan clkeb se270 se270b vdd_samp vss strongarm

* dividers, released together from one retimed reset
xrsync rst clkdb rsts vdd_div vss rst_sync
xdivd clkd clkdb rsts c3d c3db c1p5d vdd_div vss clk_div
xdive clke clkeb rsts c3e c3eb c1p5e vdd_div vss clk_div

* demultiplexers, each first stage on its own sampler's divider
xdmd0 sd0 c3d c3db c1p5d c1p5d qd0_3 qd0_2 qd0_1 qd0_0 vdd_div vss demux4
xdmd180 sd180 c3db c3d c1p5d c1p5d qd180_3 qd180_2 qd180_1 qd180_0 vdd_div vss demux4
xdme90 se90 c3e c3eb c1p5e c1p5d qe90_3 qe90_2 qe90_1 qe90_0 vdd_div vss demux4
xdme270 se270 c3eb c3e c1p5e c1p5d qe270_3 qe270_2 qe270_1 qe270_0 vdd_div vss demux4

* bias
xbias iref ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_laoff
+ ibias_clki ibias_clkq ibias_pid ibias_pie ibias_rect_hp1 ibias_rect_lp1 ibias_rect_hp2 ibias_rect_lp2
+ ibias_cmp_hp ibias_cmp_lp vdd_bias vss bias

* wire between leaves
cw_padp padp vss {1f*wire}
cw_padn padn vss {1f*wire}
cw_ctlep ctlep vss {1f*wire}
cw_ctlen ctlen vss {1f*wire}
cw_lap lap vss {1f*wire}
cw_lan lan vss {1f*wire}
cw_sd0 sd0 vss {1f*wire}
cw_sd180 sd180 vss {1f*wire}
cw_se90 se90 vss {1f*wire}
cw_se270 se270 vss {1f*wire}
cw_rsts rsts vss {1f*wire}
cw_c3d c3d vss {1f*wire}
cw_c3db c3db vss {1f*wire}
cw_c1p5d c1p5d vss {1f*wire}
cw_c3e c3e vss {1f*wire}
cw_c3eb c3eb vss {1f*wire}
cw_c1p5e c1p5e vss {1f*wire}
cw_ictle1 ibias_ctle1 vss {1f*wire}
cw_ictle2 ibias_ctle2 vss {1f*wire}
cw_imil1 ibias_mil1 vss {1f*wire}
cw_imil2 ibias_mil2 vss {1f*wire}
cw_ila1 ibias_la1 vss {1f*wire}
cw_ila2 ibias_la2 vss {1f*wire}
cw_ila3 ibias_la3 vss {1f*wire}
cw_ila4 ibias_la4 vss {1f*wire}
cw_ilaoff ibias_laoff vss {1f*wire}
cw_iclki ibias_clki vss {1f*wire}
cw_iclkq ibias_clkq vss {1f*wire}
cw_ipid ibias_pid vss {1f*wire}
cw_ipie ibias_pie vss {1f*wire}
cw_irhp1 ibias_rect_hp1 vss {1f*wire}
cw_irlp1 ibias_rect_lp1 vss {1f*wire}
cw_irhp2 ibias_rect_hp2 vss {1f*wire}
cw_irlp2 ibias_rect_lp2 vss {1f*wire}
cw_icmphp ibias_cmp_hp vss {1f*wire}
cw_icmplp ibias_cmp_lp vss {1f*wire}
cw_swap swap vss {1f*wire}
cw_az az vss {1f*wire}
cw_dclk dclk vss {1f*wire}
cw_hp hp vss {1f*wire}
cw_lp lp vss {1f*wire}
.ends rx_lane
