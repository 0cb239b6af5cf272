* beicap-rx lane: PRBS7 through the bench cable into the transistor lane

* corner header, cells, composite levels and cables
.include lane_setup.spice

* code levels, transmitter sources, cable and stop time
.include lane_stimulus.spice

* headroom nodes and saturation voltages of the CTLE and limiter
.include lane_headroom.spice

* supply and reference current
* The supply net is not called vdd: ngspice 45 rewrites a node named like a parameter into that
* parameter's value inside an instance of more than 100 nodes, and the header defines vdd.
vdd supply 0 dc {vdd}
vss vss 0 dc 0
iref_src supply iref 20u
riref_src supply iref 100k

* I and Q clocks at 6 GHz, 0.15 V a side around vdd - 0.15 V
* Smooth square waves, because pulse corners would each force a time-step break.
bcip cip_s 0 v = {vdd-0.15} + 0.15*tanh(2.2*sin(2*pi*6G*(time - 7.5p)))/tanh(2.2)
rcip cip_s cip 50
bcin cin_s 0 v = {vdd-0.15} + 0.15*tanh(2.2*sin(2*pi*6G*(time - 90.83333p)))/tanh(2.2)
rcin cin_s cin 50
bcqp cqp_s 0 v = {vdd-0.15} + 0.15*tanh(2.2*sin(2*pi*6G*(time - 49.16667p)))/tanh(2.2)
rcqp cqp_s cqp 50
bcqn cqn_s 0 v = {vdd-0.15} + 0.15*tanh(2.2*sin(2*pi*6G*(time - 132.5p)))/tanh(2.2)
rcqn cqn_s cqn 50

* transmitter network and cable
rtxp txp_s txp 50
rtxn txn_s txn 50
ctxp txp 0 150f
ctxn txn 0 150f
cacp txp chp 100n
cacn txn chn 100n
xcable chp chn padp padn lane_cable

* reset, released at 1 ns while the dividers' clocks run
vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
rrst rst_s rst 100

* detector held in auto-zero, swap low, no clock
vk_swap k_swap_s 0 dc 0
rk_swap k_swap_s swap 100
vk_az k_az_s 0 dc {vdd}
rk_az k_az_s az 100
vk_dclk k_dclk_s 0 dc 0
rk_dclk k_dclk_s dclk 100

* lane
xlane padp padn cip cin cqp cqn iref
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ swing2 swing1 swing0 td31 td30 td29 td28
+ td27 td26 td25 td24 td23 td22 td21 td20 td19 td18 td17 td16 td15 td14 td13 td12 td11 td10 td9 td8 td7 td6 td5
+ td4 td3 td2 td1 td0 sid sqd te31 te30 te29 te28 te27 te26 te25 te24 te23 te22 te21 te20 te19 te18 te17 te16
+ te15 te14 te13 te12 te11 te10 te9 te8 te7 te6 te5 te4 te3 te2 te1 te0 sie sqe rst qd0_3 qd0_2 qd0_1 qd0_0
+ qd180_3 qd180_2 qd180_1 qd180_0 qe90_3 qe90_2 qe90_1 qe90_0 qe270_3 qe270_2 qe270_1 qe270_0 c1p5d swap az dclk
+ hp lp supply vss rx_lane

* output loads
cload_qd0_3 qd0_3 vss 2f
cload_qd0_2 qd0_2 vss 2f
cload_qd0_1 qd0_1 vss 2f
cload_qd0_0 qd0_0 vss 2f
cload_qd180_3 qd180_3 vss 2f
cload_qd180_2 qd180_2 vss 2f
cload_qd180_1 qd180_1 vss 2f
cload_qd180_0 qd180_0 vss 2f
cload_qe90_3 qe90_3 vss 2f
cload_qe90_2 qe90_2 vss 2f
cload_qe90_1 qe90_1 vss 2f
cload_qe90_0 qe90_0 vss 2f
cload_qe270_3 qe270_3 vss 2f
cload_qe270_2 qe270_2 vss 2f
cload_qe270_1 qe270_1 vss 2f
cload_qe270_0 qe270_0 vss 2f
cload_c1p5d c1p5d vss 2f
cload_hp hp vss 2f
cload_lp lp vss 2f

* transient: print step, stop time, largest step, step control and solver
* Against a 1.5 ps largest step, 3 ps at the default trtol of 7 moved the margins at tt by up to 3.2 ps (one demux
* setup margin; 0.5 ps at the samplers). 3.5 ps with trtol 3 moved them by up to 1.3 ps (0.6 ps at the samplers)
* in 8 % fewer iterations at tt and 5 % at ff, since the truncation error then sets the step on the edges. 4 ps
* stalled at ff at 0.56 ns at trtol 2, 3 and 4, and on Sparse at trtol 3 (hand runs of copies of the bench's decks).
.option noinit klu
.option trtol=3
.tran 1p {lane_stop} 0 3.5p

* signals that the bench reads
.save v(xlane.ctlep) v(xlane.ctlen) v(xlane.lap) v(xlane.lan) v(xlane.clkd) v(xlane.clkdb) v(c1p5d) i(vdd)
+ i(v.xlane.vmon_term) i(v.xlane.vmon_ctle) i(v.xlane.vmon_la) i(v.xlane.vmon_det) i(v.xlane.vmon_clk)
+ i(v.xlane.vmon_samp) i(v.xlane.vmon_div) i(v.xlane.vmon_bias) v(qd0_3) v(qd0_2) v(qd0_1) v(qd0_0) v(qd180_3)
+ v(qd180_2) v(qd180_1) v(qd180_0) v(xlane.sd0) v(xlane.c3d) v(xlane.xdmd0.a4) v(xlane.xdmd0.b2)
+ v(xlane.xdmd0.pd) v(xlane.xdmd0.af4) v(xlane.xdmd0.bf4) v(xlane.xdmd0.ar2) v(xlane.xdmd0.br2) v(xlane.sd180)
+ v(xlane.c3db) v(xlane.xdmd180.a4) v(xlane.xdmd180.b2) v(xlane.xdmd180.pd) v(xlane.xdmd180.af4)
+ v(xlane.xdmd180.bf4) v(xlane.xdmd180.ar2) v(xlane.xdmd180.br2) v(xlane.se90) v(xlane.c3e) v(xlane.xdme90.a4)
+ v(xlane.xdme90.b2) v(xlane.xdme90.pd) v(xlane.xdme90.af4) v(xlane.xdme90.bf4) v(xlane.xdme90.ar2)
+ v(xlane.xdme90.br2) v(xlane.se270) v(xlane.c3eb) v(xlane.xdme270.a4) v(xlane.xdme270.b2) v(xlane.xdme270.pd)
+ v(xlane.xdme270.af4) v(xlane.xdme270.bf4) v(xlane.xdme270.ar2) v(xlane.xdme270.br2)

.control
set wr_singlescale
option numdgt=8
run

* headroom vectors at every time point, less any that the simulator did not report
remzerovec
set wr_vecnames
wrdata lane_headroom.txt all
unset wr_vecnames

* differential outputs, clocks, data outputs and supply currents
let ctle = v(xlane.ctlep)-v(xlane.ctlen)
let limiter = v(xlane.lap)-v(xlane.lan)
let clkd = v(xlane.clkd)
let clkdb = v(xlane.clkdb)
let c1p5d = v(c1p5d)
let idd = i(vdd)
let i_term = i(v.xlane.vmon_term)
let i_ctle = i(v.xlane.vmon_ctle)
let i_la = i(v.xlane.vmon_la)
let i_det = i(v.xlane.vmon_det)
let i_clk = i(v.xlane.vmon_clk)
let i_samp = i(v.xlane.vmon_samp)
let i_div = i(v.xlane.vmon_div)
let i_bias = i(v.xlane.vmon_bias)
let qd0_3 = v(qd0_3)
let qd0_2 = v(qd0_2)
let qd0_1 = v(qd0_1)
let qd0_0 = v(qd0_0)
let qd180_3 = v(qd180_3)
let qd180_2 = v(qd180_2)
let qd180_1 = v(qd180_1)
let qd180_0 = v(qd180_0)

* demultiplexer handovers: data and clock of each stage
let d0_d = v(xlane.sd0)
let d0_c3 = v(xlane.c3d)
let d0_a4 = v(xlane.xdmd0.a4)
let d0_b2 = v(xlane.xdmd0.b2)
let d0_pd = v(xlane.xdmd0.pd)
let d0_af4 = v(xlane.xdmd0.af4)
let d0_bf4 = v(xlane.xdmd0.bf4)
let d0_ar2 = v(xlane.xdmd0.ar2)
let d0_br2 = v(xlane.xdmd0.br2)
let d180_d = v(xlane.sd180)
let d180_c3 = v(xlane.c3db)
let d180_a4 = v(xlane.xdmd180.a4)
let d180_b2 = v(xlane.xdmd180.b2)
let d180_pd = v(xlane.xdmd180.pd)
let d180_af4 = v(xlane.xdmd180.af4)
let d180_bf4 = v(xlane.xdmd180.bf4)
let d180_ar2 = v(xlane.xdmd180.ar2)
let d180_br2 = v(xlane.xdmd180.br2)
let e90_d = v(xlane.se90)
let e90_c3 = v(xlane.c3e)
let e90_a4 = v(xlane.xdme90.a4)
let e90_b2 = v(xlane.xdme90.b2)
let e90_pd = v(xlane.xdme90.pd)
let e90_af4 = v(xlane.xdme90.af4)
let e90_bf4 = v(xlane.xdme90.bf4)
let e90_ar2 = v(xlane.xdme90.ar2)
let e90_br2 = v(xlane.xdme90.br2)
let e270_d = v(xlane.se270)
let e270_c3 = v(xlane.c3eb)
let e270_a4 = v(xlane.xdme270.a4)
let e270_b2 = v(xlane.xdme270.b2)
let e270_pd = v(xlane.xdme270.pd)
let e270_af4 = v(xlane.xdme270.af4)
let e270_bf4 = v(xlane.xdme270.bf4)
let e270_ar2 = v(xlane.xdme270.ar2)
let e270_br2 = v(xlane.xdme270.br2)

* resample on the print step
linearize ctle limiter clkd clkdb c1p5d idd i_term i_ctle i_la i_det i_clk i_samp i_div i_bias qd0_3 qd0_2
+ qd0_1 qd0_0 qd180_3 qd180_2 qd180_1 qd180_0 d0_d d0_c3 d0_a4 d0_b2 d0_pd d0_af4 d0_bf4 d0_ar2 d0_br2 d180_d
+ d180_c3 d180_a4 d180_b2 d180_pd d180_af4 d180_bf4 d180_ar2 d180_br2 e90_d e90_c3 e90_a4 e90_b2 e90_pd e90_af4
+ e90_bf4 e90_ar2 e90_br2 e270_d e270_c3 e270_a4 e270_b2 e270_pd e270_af4 e270_bf4 e270_ar2 e270_br2
wrdata lane.txt ctle limiter clkd clkdb c1p5d idd i_term i_ctle i_la i_det i_clk i_samp i_div i_bias qd0_3
+ qd0_2 qd0_1 qd0_0 qd180_3 qd180_2 qd180_1 qd180_0 d0_d d0_c3 d0_a4 d0_b2 d0_pd d0_af4 d0_bf4 d0_ar2 d0_br2
+ d180_d d180_c3 d180_a4 d180_b2 d180_pd d180_af4 d180_bf4 d180_ar2 d180_br2 e90_d e90_c3 e90_a4 e90_b2 e90_pd
+ e90_af4 e90_bf4 e90_ar2 e90_br2 e270_d e270_c3 e270_a4 e270_b2 e270_pd e270_af4 e270_bf4 e270_ar2 e270_br2
rusage all
echo lane-done
.endc
.end
