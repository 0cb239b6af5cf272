* behavioural stand-ins
* Used only to close the lane before the transistor blocks exist. Never listed as cells.

* termination
.subckt rx_term padp padn vdd vss
rp padp vcm {50*rscale}
rn padn vcm {50*rscale}
rt vdd vcm {1k*rscale}
rb vcm vss {6k*rscale}
cd vcm vss 10p
cpp padp vss {150f*cscale}
cpn padn vss {150f*cscale}
.ends rx_term

* linear two-stage CTLE, boost set by the code
.subckt ctle inp inn outp outn
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 vdd vss
bk k 0 v = (v(therm30)+v(therm29)+v(therm28)+v(therm27)+v(therm26)+v(therm25)+v(therm24)+v(therm23)
+ +v(therm22)+v(therm21)+v(therm20)+v(therm19)+v(therm18)+v(therm17)+v(therm16)+v(therm15)
+ +v(therm14)+v(therm13)+v(therm12)+v(therm11)+v(therm10)+v(therm9)+v(therm8)+v(therm7)
+ +v(therm6)+v(therm5)+v(therm4)+v(therm3)+v(therm2)+v(therm1)+v(therm0))/v(vdd)/31
bin x1 0 v = v(inp)-v(inn)
* first stage
ch1 x1 h1 0.1p
rh1 h1 0 {1k}
bs1 0 y1 i = 1m*(0.35*v(x1) + (0.35*(1.5+9*v(k)))*v(h1))
ry1 y1 0 1k
cy1 y1 0 10f
* second stage
ch2 y1 h2 0.1p
rh2 h2 0 {1k}
bs2 0 y2 i = 1m*(0.9*v(y1) + (0.9*(1.5+9*v(k)))*v(h2))
ry2 y2 0 1k
cy2 y2 0 10f
bop outp 0 v = v(vdd)-0.15+0.5*v(y2)
bon outn 0 v = v(vdd)-0.15-0.5*v(y2)
.ends ctle

* limiter: tanh with one pole, swing 250 mVppd
.subckt la inp inn outp outn swing2 swing1 swing0 ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_laoff vdd vss
bl 0 y i = 1m*0.125*tanh(v(inp,inn)*30/0.125)
ry y 0 1k
cy y 0 15f
bop outp 0 v = v(vdd)-0.15+0.5*v(y)
bon outn 0 v = v(vdd)-0.15-0.5*v(y)
.ends la

* interpolator and CML-to-CMOS: weighted sum of I and Q, then a hard limiter
.subckt pi cip cin cqp cqn
+ td31 td30 td29 td28 td27 td26 td25 td24 td23 td22 td21 td20 td19 td18 td17 td16 td15 td14 td13 td12
+ td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0 sid sqd
+ te31 te30 te29 te28 te27 te26 te25 te24 te23 te22 te21 te20 te19 te18 te17 te16 te15 te14 te13 te12
+ te11 te10 te9 te8 te7 te6 te5 te4 te3 te2 te1 te0 sie sqe
+ clkd clkdb clke clkeb ibias_clki ibias_clkq ibias_pid ibias_pie vdd vss
bwd wd 0 v = (v(td31)+v(td30)+v(td29)+v(td28)+v(td27)+v(td26)+v(td25)+v(td24)+v(td23)+v(td22)+v(td21)+v(td20)
+ +v(td19)+v(td18)+v(td17)+v(td16)+v(td15)+v(td14)+v(td13)+v(td12)+v(td11)+v(td10)+v(td9)+v(td8)+v(td7)+v(td6)
+ +v(td5)+v(td4)+v(td3)+v(td2)+v(td1)+v(td0))/v(vdd)/32
bwe we 0 v = (v(te31)+v(te30)+v(te29)+v(te28)+v(te27)+v(te26)+v(te25)+v(te24)+v(te23)+v(te22)+v(te21)+v(te20)
+ +v(te19)+v(te18)+v(te17)+v(te16)+v(te15)+v(te14)+v(te13)+v(te12)+v(te11)+v(te10)+v(te9)+v(te8)+v(te7)+v(te6)
+ +v(te5)+v(te4)+v(te3)+v(te2)+v(te1)+v(te0))/v(vdd)/32
bmd md 0 v = (1-v(wd))*(1-2*v(sid)/v(vdd))*v(cip,cin) + v(wd)*(1-2*v(sqd)/v(vdd))*v(cqp,cqn)
bme me 0 v = (1-v(we))*(1-2*v(sie)/v(vdd))*v(cip,cin) + v(we)*(1-2*v(sqe)/v(vdd))*v(cqp,cqn)
bcd xd 0 v = v(vdd)*0.5*(1+tanh(v(md)*40))
bce xe 0 v = v(vdd)*0.5*(1+tanh(v(me)*40))
rd xd clkd 100
cd clkd 0 50f
rdb xdb clkdb 100
cdb clkdb 0 50f
bcdb xdb 0 v = v(vdd)-v(xd)
re xe clke 100
ce clke 0 50f
reb xeb clkeb 100
ceb clkeb 0 50f
bceb xeb 0 v = v(vdd)-v(xe)
.ends pi

* sampler: a flop on the sign of the input
.subckt strongarm inp inn clk q qb vdd vss
bd dl 0 v = v(inp)-v(inn)
bc cl 0 v = v(clk)-0.5*v(vdd)
aad [dl cl] [dd dc] sa_adc
aff dd dc NULL NULL qd qbd sa_ff
aq [qd qbd] [q qb] sa_dac
.model sa_adc adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model sa_ff d_dff(clk_delay=40e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model sa_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends strongarm

* divider: 6 to 3 to 1.5 GHz
.subckt clk_div clk clkb rst c3 c3b c1p5 vdd vss
bc cl 0 v = v(clk)-0.5*v(vdd)
br rl 0 v = v(rst)-0.5*v(vdd)
aad [cl rl] [dc dr] dv_adc
af1 d3b dc NULL dr d3 d3b dv_ff
af2 d15b d3 NULL dr d15 d15b dv_ff
aq [d3 d3b d15] [c3 c3b c1p5] dv_dac
.model dv_adc adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model dv_ff d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model dv_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends clk_div

* reset retimed on one clock edge
.subckt rst_sync rst clk rsts vdd vss
bc cl 0 v = v(clk)-0.5*v(vdd)
br rl 0 v = v(rst)-0.5*v(vdd)
aad [cl rl] [dc dr] rs_adc
af dr dc NULL NULL dq dqb rs_ff
aq [dq] [rsts] rs_dac
.model rs_adc adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model rs_ff d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 ic=1)
.model rs_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends rst_sync

* demultiplexer 1:4, q0 is the oldest bit
.subckt demux4 d c3 c3b c1p5 c1p5_data q3 q2 q1 q0 vdd vss
bd dl 0 v = v(d)-0.5*v(vdd)
ba c3l 0 v = v(c3)-0.5*v(vdd)
bb c3bl 0 v = v(c3b)-0.5*v(vdd)
bc c15l 0 v = v(c1p5)-0.5*v(vdd)
be c15dl 0 v = v(c1p5_data)-0.5*v(vdd)
aad [dl c3l c3bl c15l c15dl] [dd a3 a3b a15 a15d] dm_adc
* first stage on c3 and c3b
afa dd a3 NULL NULL sa sab dm_ff
afb dd a3b NULL NULL sb sbb dm_ff
* second stage on both edges of c1p5
afp0 sa a15 NULL NULL p0 p0b dm_ff
afp1 sb a15 NULL NULL p1 p1b dm_ff
ainv a15 a15n dm_inv
afp2 sa a15n NULL NULL p2 p2b dm_ff
afp3 sb a15n NULL NULL p3 p3b dm_ff
* handover to the data divider on c1p5_data falling, q0 oldest
ainvd a15d a15dn dm_inv
afq0 p0 a15dn NULL NULL r0 r0b dm_ff
afq1 p1 a15dn NULL NULL r1 r1b dm_ff
afq2 p2 a15dn NULL NULL r2 r2b dm_ff
afq3 p3 a15dn NULL NULL r3 r3b dm_ff
aq [r3 r2 r1 r0] [q3 q2 q1 q0] dm_dac
.model dm_adc adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model dm_ff d_dff(clk_delay=30e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model dm_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dm_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends demux4

* bias: ideal mirrors into a resistor where no block sinks the current
.subckt bias iref ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_laoff ibias_clki
+ ibias_clkq ibias_pid ibias_pie vdd vss
riref iref 0 10k
i_ibias_ctle1 vdd ibias_ctle1 20u
r_ibias_ctle1 ibias_ctle1 vss 15k
i_ibias_ctle2 vdd ibias_ctle2 20u
r_ibias_ctle2 ibias_ctle2 vss 15k
i_ibias_mil1 vdd ibias_mil1 20u
r_ibias_mil1 ibias_mil1 vss 15k
i_ibias_mil2 vdd ibias_mil2 20u
r_ibias_mil2 ibias_mil2 vss 15k
i_ibias_la1 vdd ibias_la1 20u
r_ibias_la1 ibias_la1 vss 15k
i_ibias_la2 vdd ibias_la2 20u
r_ibias_la2 ibias_la2 vss 15k
i_ibias_la3 vdd ibias_la3 20u
r_ibias_la3 ibias_la3 vss 15k
i_ibias_la4 vdd ibias_la4 20u
r_ibias_la4 ibias_la4 vss 15k
i_ibias_laoff vdd ibias_laoff 20u
r_ibias_laoff ibias_laoff vss 15k
i_ibias_clki vdd ibias_clki 20u
r_ibias_clki ibias_clki vss 15k
i_ibias_clkq vdd ibias_clkq 20u
r_ibias_clkq ibias_clkq vss 15k
i_ibias_pid vdd ibias_pid 20u
r_ibias_pid ibias_pid vss 15k
i_ibias_pie vdd ibias_pie 20u
r_ibias_pie ibias_pie vss 15k
.ends bias
