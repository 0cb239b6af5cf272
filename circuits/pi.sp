* pi
* clock path: quadrature receivers, data and edge interpolators, CMOS drivers
.subckt pi cip cin cqp cqn td31 td30 td29 td28 td27 td26 td25 td24 td23 td22 td21 td20 td19 td18 td17 td16 td15 td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0 sid sqd te31 te30 te29 te28 te27 te26 te25 te24 te23 te22 te21 te20 te19 te18 te17 te16 te15 te14 te13 te12 te11 te10 te9 te8 te7 te6 te5 te4 te3 te2 te1 te0 sie sqe
+ clkd clkdb clke clkeb ibias_clki ibias_clkq ibias_pid ibias_pie vdd vss

* quadrature receivers
xbuf_i cip cin ci_p ci_n ibias_clki vdd vss clk_buffer
xbuf_q cqp cqn cq_p cq_n ibias_clkq vdd vss clk_buffer

* data and edge interpolators
xpi_d ci_p ci_n cq_p cq_n td31 td30 td29 td28 td27 td26 td25 td24 td23 td22 td21 td20 td19 td18 td17 td16 td15 td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0 sid sqd pd_p pd_n ibias_pid vdd vss pi_slice
xpi_e ci_p ci_n cq_p cq_n te31 te30 te29 te28 te27 te26 te25 te24 te23 te22 te21 te20 te19 te18 te17 te16 te15 te14 te13 te12 te11 te10 te9 te8 te7 te6 te5 te4 te3 te2 te1 te0 sie sqe pe_p pe_n ibias_pie vdd vss pi_slice

* CMOS sampler clocks
xc2c_d pd_p pd_n clkd clkdb vdd vss cml2cmos
xc2c_e pe_p pe_n clke clkeb vdd vss cml2cmos

* wires between blocks
Cw_ci_p ci_p vss {1f*wire}
Cw_ci_n ci_n vss {1f*wire}
Cw_cq_p cq_p vss {1f*wire}
Cw_cq_n cq_n vss {1f*wire}
Cw_pd_p pd_p vss {1f*wire}
Cw_pd_n pd_n vss {1f*wire}
Cw_pe_p pe_p vss {1f*wire}
Cw_pe_n pe_n vss {1f*wire}

* sampler clock routes
Croute_clkd clkd vss {5f*wire}
Croute_clkdb clkdb vss {5f*wire}
Croute_clke clke vss {5f*wire}
Croute_clkeb clkeb vss {5f*wire}
.ends
