* detector
* spectral-balance detector, CTLE output against limiter output
.subckt detector ctlep ctlen lap lan swap az clk hp lp ibias_rect_hp1 ibias_rect_lp1 ibias_rect_hp2 ibias_rect_lp2
+ ibias_cmp_hp ibias_cmp_lp vdd vss

* swap, CTLE on path a and limiter on path b while swap is low
xswap ctlep ctlen lap lan swap oap oan obp obn vdd vss det_swap

* filters
xhp1 oap oan hp1p hp1n vdd vss band_filter_hp
xlp1 oap oan lp1p lp1n vdd vss band_filter_lp
xhp2 obp obn hp2p hp2n vdd vss band_filter_hp
xlp2 obp obn lp2p lp2n vdd vss band_filter_lp

* rectifiers, pair 1 on path a and pair 2 on path b
xrhp1 hp1p hp1n rhp1 ibias_rect_hp1 vdd vss rectifier
xrlp1 lp1p lp1n rlp1 ibias_rect_lp1 vdd vss rectifier
xrhp2 hp2p hp2n rhp2 ibias_rect_hp2 vdd vss rectifier
xrlp2 lp2p lp2n rlp2 ibias_rect_lp2 vdd vss rectifier

* comparators
xchp rhp1 rhp2 az clk hp ibias_cmp_hp vdd vss det_comparator
xclp rlp1 rlp2 az clk lp ibias_cmp_lp vdd vss det_comparator

* wires between leaves
Cw_oap oap vss {1f*wire}
Cw_oan oan vss {1f*wire}
Cw_obp obp vss {1f*wire}
Cw_obn obn vss {1f*wire}
Cw_hp1p hp1p vss {1f*wire}
Cw_hp1n hp1n vss {1f*wire}
Cw_lp1p lp1p vss {1f*wire}
Cw_lp1n lp1n vss {1f*wire}
Cw_hp2p hp2p vss {1f*wire}
Cw_hp2n hp2n vss {1f*wire}
Cw_lp2p lp2p vss {1f*wire}
Cw_lp2n lp2n vss {1f*wire}
Cw_rhp1 rhp1 vss {1f*wire}
Cw_rlp1 rlp1 vss {1f*wire}
Cw_rhp2 rhp2 vss {1f*wire}
Cw_rlp2 rlp2 vss {1f*wire}
.ends
