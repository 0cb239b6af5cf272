pi_phase bench

.include circuits/pi.sp

* phase code, data slice at code and edge slice at code + 32
.param code=0
.param code_edge={code+32-128*floor((code+32)/128)}

* encoder, the same mapping as rx_pi_encode
.func quadrant(c) {floor(c/32)}
.func even(q) {1-(q-2*floor(q/2))}
.func on_q(c) {even(quadrant(c))*(c-32*quadrant(c))+(1-even(quadrant(c)))*(32-c+32*quadrant(c))}
.func therm(c,j) {min(max(on_q(c)-j,0),1)}
.func sign_i(c) {floor((quadrant(c)+1-4*floor((quadrant(c)+1)/4))/2)}
.func sign_q(c) {floor(quadrant(c)/2)}

* supply and bias currents
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias_clki vdd ibias_clki {20u/rscale}
Ibias_clkq vdd ibias_clkq {20u/rscale}
Ibias_pid vdd ibias_pid {20u/rscale}
Ibias_pie vdd ibias_pie {20u/rscale}

* quadrature clocks, 6 GHz, 0.3 V a side, 18 ps edges, Q lags I by 90 degrees
.param period={1/6g}
.param edge=18p
.param vcm={vdd-0.15}
.param low={vcm-0.15}
.param high={vcm+0.15}
Vip sip 0 PULSE({low} {high} 0 {edge} {edge} {period/2-edge} {period})
Vin sin 0 PULSE({high} {low} 0 {edge} {edge} {period/2-edge} {period})
Vqp sqp 0 PULSE({low} {high} {period/4} {edge} {edge} {period/2-edge} {period})
Vqn sqn 0 PULSE({high} {low} {period/4} {edge} {edge} {period/2-edge} {period})
Rip sip cip 50
Rin sin cin 50
Rqp sqp cqp 50
Rqn sqn cqn 50

* phase code sources
Vtd0 td0_src 0 {vdd*therm(code,0)}
Rtd0 td0_src td0 1k
Vtd1 td1_src 0 {vdd*therm(code,1)}
Rtd1 td1_src td1 1k
Vtd2 td2_src 0 {vdd*therm(code,2)}
Rtd2 td2_src td2 1k
Vtd3 td3_src 0 {vdd*therm(code,3)}
Rtd3 td3_src td3 1k
Vtd4 td4_src 0 {vdd*therm(code,4)}
Rtd4 td4_src td4 1k
Vtd5 td5_src 0 {vdd*therm(code,5)}
Rtd5 td5_src td5 1k
Vtd6 td6_src 0 {vdd*therm(code,6)}
Rtd6 td6_src td6 1k
Vtd7 td7_src 0 {vdd*therm(code,7)}
Rtd7 td7_src td7 1k
Vtd8 td8_src 0 {vdd*therm(code,8)}
Rtd8 td8_src td8 1k
Vtd9 td9_src 0 {vdd*therm(code,9)}
Rtd9 td9_src td9 1k
Vtd10 td10_src 0 {vdd*therm(code,10)}
Rtd10 td10_src td10 1k
Vtd11 td11_src 0 {vdd*therm(code,11)}
Rtd11 td11_src td11 1k
Vtd12 td12_src 0 {vdd*therm(code,12)}
Rtd12 td12_src td12 1k
Vtd13 td13_src 0 {vdd*therm(code,13)}
Rtd13 td13_src td13 1k
Vtd14 td14_src 0 {vdd*therm(code,14)}
Rtd14 td14_src td14 1k
Vtd15 td15_src 0 {vdd*therm(code,15)}
Rtd15 td15_src td15 1k
Vtd16 td16_src 0 {vdd*therm(code,16)}
Rtd16 td16_src td16 1k
Vtd17 td17_src 0 {vdd*therm(code,17)}
Rtd17 td17_src td17 1k
Vtd18 td18_src 0 {vdd*therm(code,18)}
Rtd18 td18_src td18 1k
Vtd19 td19_src 0 {vdd*therm(code,19)}
Rtd19 td19_src td19 1k
Vtd20 td20_src 0 {vdd*therm(code,20)}
Rtd20 td20_src td20 1k
Vtd21 td21_src 0 {vdd*therm(code,21)}
Rtd21 td21_src td21 1k
Vtd22 td22_src 0 {vdd*therm(code,22)}
Rtd22 td22_src td22 1k
Vtd23 td23_src 0 {vdd*therm(code,23)}
Rtd23 td23_src td23 1k
Vtd24 td24_src 0 {vdd*therm(code,24)}
Rtd24 td24_src td24 1k
Vtd25 td25_src 0 {vdd*therm(code,25)}
Rtd25 td25_src td25 1k
Vtd26 td26_src 0 {vdd*therm(code,26)}
Rtd26 td26_src td26 1k
Vtd27 td27_src 0 {vdd*therm(code,27)}
Rtd27 td27_src td27 1k
Vtd28 td28_src 0 {vdd*therm(code,28)}
Rtd28 td28_src td28 1k
Vtd29 td29_src 0 {vdd*therm(code,29)}
Rtd29 td29_src td29 1k
Vtd30 td30_src 0 {vdd*therm(code,30)}
Rtd30 td30_src td30 1k
Vtd31 td31_src 0 {vdd*therm(code,31)}
Rtd31 td31_src td31 1k
Vsid sid_src 0 {vdd*sign_i(code)}
Rsid sid_src sid 1k
Vsqd sqd_src 0 {vdd*sign_q(code)}
Rsqd sqd_src sqd 1k
Vte0 te0_src 0 {vdd*therm(code_edge,0)}
Rte0 te0_src te0 1k
Vte1 te1_src 0 {vdd*therm(code_edge,1)}
Rte1 te1_src te1 1k
Vte2 te2_src 0 {vdd*therm(code_edge,2)}
Rte2 te2_src te2 1k
Vte3 te3_src 0 {vdd*therm(code_edge,3)}
Rte3 te3_src te3 1k
Vte4 te4_src 0 {vdd*therm(code_edge,4)}
Rte4 te4_src te4 1k
Vte5 te5_src 0 {vdd*therm(code_edge,5)}
Rte5 te5_src te5 1k
Vte6 te6_src 0 {vdd*therm(code_edge,6)}
Rte6 te6_src te6 1k
Vte7 te7_src 0 {vdd*therm(code_edge,7)}
Rte7 te7_src te7 1k
Vte8 te8_src 0 {vdd*therm(code_edge,8)}
Rte8 te8_src te8 1k
Vte9 te9_src 0 {vdd*therm(code_edge,9)}
Rte9 te9_src te9 1k
Vte10 te10_src 0 {vdd*therm(code_edge,10)}
Rte10 te10_src te10 1k
Vte11 te11_src 0 {vdd*therm(code_edge,11)}
Rte11 te11_src te11 1k
Vte12 te12_src 0 {vdd*therm(code_edge,12)}
Rte12 te12_src te12 1k
Vte13 te13_src 0 {vdd*therm(code_edge,13)}
Rte13 te13_src te13 1k
Vte14 te14_src 0 {vdd*therm(code_edge,14)}
Rte14 te14_src te14 1k
Vte15 te15_src 0 {vdd*therm(code_edge,15)}
Rte15 te15_src te15 1k
Vte16 te16_src 0 {vdd*therm(code_edge,16)}
Rte16 te16_src te16 1k
Vte17 te17_src 0 {vdd*therm(code_edge,17)}
Rte17 te17_src te17 1k
Vte18 te18_src 0 {vdd*therm(code_edge,18)}
Rte18 te18_src te18 1k
Vte19 te19_src 0 {vdd*therm(code_edge,19)}
Rte19 te19_src te19 1k
Vte20 te20_src 0 {vdd*therm(code_edge,20)}
Rte20 te20_src te20 1k
Vte21 te21_src 0 {vdd*therm(code_edge,21)}
Rte21 te21_src te21 1k
Vte22 te22_src 0 {vdd*therm(code_edge,22)}
Rte22 te22_src te22 1k
Vte23 te23_src 0 {vdd*therm(code_edge,23)}
Rte23 te23_src te23 1k
Vte24 te24_src 0 {vdd*therm(code_edge,24)}
Rte24 te24_src te24 1k
Vte25 te25_src 0 {vdd*therm(code_edge,25)}
Rte25 te25_src te25 1k
Vte26 te26_src 0 {vdd*therm(code_edge,26)}
Rte26 te26_src te26 1k
Vte27 te27_src 0 {vdd*therm(code_edge,27)}
Rte27 te27_src te27 1k
Vte28 te28_src 0 {vdd*therm(code_edge,28)}
Rte28 te28_src te28 1k
Vte29 te29_src 0 {vdd*therm(code_edge,29)}
Rte29 te29_src te29 1k
Vte30 te30_src 0 {vdd*therm(code_edge,30)}
Rte30 te30_src te30 1k
Vte31 te31_src 0 {vdd*therm(code_edge,31)}
Rte31 te31_src te31 1k
Vsie sie_src 0 {vdd*sign_i(code_edge)}
Rsie sie_src sie 1k
Vsqe sqe_src 0 {vdd*sign_q(code_edge)}
Rsqe sqe_src sqe 1k

* clock path
xdut cip cin cqp cqn td31 td30 td29 td28 td27 td26 td25 td24 td23 td22 td21 td20 td19 td18 td17 td16 td15 td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0 sid sqd te31 te30 te29 te28 te27 te26 te25 te24 te23 te22 te21 te20 te19 te18 te17 te16 te15 te14 te13 te12 te11 te10 te9 te8 te7 te6 te5 te4 te3 te2 te1 te0 sie sqe
+ clkd clkdb clke clkeb ibias_clki ibias_clkq ibias_pid ibias_pie vdd vss pi

* two sampler clock inputs and a divider on clk, the divider on clkb
Cload_clkd clkd vss 4f
Cload_clkdb clkdb vss 1f
Cload_clke clke vss 4f
Cload_clkeb clkeb vss 1f

.control
let period = 1/6e9
tran 0.5p 1.3n
let half = mean(v(vdd))/2
let low_level = 0.2*mean(v(vdd))
let high_level = 0.8*mean(v(vdd))

* chain the delay from the I pins through each stage
let in_i = v(cip)-v(cin)
let buffer_i = v(xdut.ci_p)-v(xdut.ci_n)
let slice_d = v(xdut.pd_p)-v(xdut.pd_n)
let clk_diff = v(clkd)-v(clkdb)
meas tran t_i when in_i=0 rise=1 td=0.8n
meas tran t_buf when buffer_i=0 rise=1 td=$&t_i
meas tran t_slice when slice_d=0 rise=1 td=$&t_buf
meas tran t_clk when v(clkd)=$&half rise=1 td=$&t_slice
meas tran t_clk_fall when v(clkd)=$&half fall=1 td=$&t_clk
let edge_d = v(xdut.pe_p)-v(xdut.pe_n)
meas tran t_slice_e when edge_d=0 rise=1 td=$&t_buf
meas tran t_clk_e when v(clke)=$&half rise=1 td=$&t_slice_e
let delay_ps = (t_clk - t_i)*1e12
let edge_delay_ps = (t_clk_e - t_i)*1e12
let edge_phase_deg = 360*(t_clk_e - t_i)/period
let phase_deg = 360*(t_clk - t_i)/period
let buffer_ps = (t_buf - t_i)*1e12
let slice_ps = (t_slice - t_buf)*1e12
let driver_ps = (t_clk - t_slice)*1e12
let duty_pct = 100*(t_clk_fall - t_clk)/period

* measure clkd edges and the crossing with clkdb
meas tran t_r20 when v(clkd)=$&low_level rise=1 td=$&t_i
meas tran t_r80 when v(clkd)=$&high_level rise=1 td=$&t_r20
meas tran t_f80 when v(clkd)=$&high_level fall=1 td=$&t_i
meas tran t_f20 when v(clkd)=$&low_level fall=1 td=$&t_f80
let rise_ps = (t_r80 - t_r20)*1e12
let fall_ps = (t_f20 - t_f80)*1e12
meas tran t_cross when clk_diff=0 rise=1 td=$&t_i
meas tran v_cross find v(clkd) at=$&t_cross

* measure swings and supply current over two periods
let stop = t_i + 2*period
meas tran buf_max max v(xdut.ci_p) from=$&t_i to=$&stop
meas tran buf_min min v(xdut.ci_p) from=$&t_i to=$&stop
meas tran slice_max max v(xdut.pd_p) from=$&t_i to=$&stop
meas tran slice_min min v(xdut.pd_p) from=$&t_i to=$&stop
meas tran i_vdd avg i(vdd) from=$&t_i to=$&stop
let buffer_swing = buf_max - buf_min
let slice_swing = slice_max - slice_min
let supply_ma = -i_vdd*1e3

echo "phase_deg = $&phase_deg"
echo "delay_ps = $&delay_ps"
echo "edge_phase_deg = $&edge_phase_deg"
echo "edge_delay_ps = $&edge_delay_ps"
echo "buffer_ps = $&buffer_ps"
echo "slice_ps = $&slice_ps"
echo "driver_ps = $&driver_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "cross_v = $&v_cross"
echo "buffer_swing_v = $&buffer_swing"
echo "slice_swing_v = $&slice_swing"
echo "supply_ma = $&supply_ma"
.endc
.end
