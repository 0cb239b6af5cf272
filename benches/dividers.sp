dividers: data and edge divider release against rst phase

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* 6 GHz clocks, edge pair 41.7 ps after the data pair
.param tck=166.67p
.param tedge=41.67p
.param trise=12p
vclkd clkd_src 0 pulse(0 {vdd} 50p {trise} {trise} {tck/2-trise} {tck})
vclkdb clkdb_src 0 pulse({vdd} 0 50p {trise} {trise} {tck/2-trise} {tck})
vclke clke_src 0 pulse(0 {vdd} {50p+tedge} {trise} {trise} {tck/2-trise} {tck})
vclkeb clkeb_src 0 pulse({vdd} 0 {50p+tedge} {trise} {trise} {tck/2-trise} {tck})
rclkd clkd_src clkd 100
rclkdb clkdb_src clkdb 100
rclke clke_src clke 100
rclkeb clkeb_src clkeb 100

* clock routes, each with one sampler clock input
cclkd clkd vss {7f*wire}
cclkdb clkdb vss {7f*wire}
cclke clke vss {7f*wire}
cclkeb clkeb vss {7f*wire}

* logic reset, released at trel through a small driver resistance
.param step=0
.param trel={1n+step*tck/8}
vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
rrst rst_src rst 1k
crst rst vss {1f*wire}

* reset retimed on the data clock falling edge
xsync rst clkdb rsts vdd vss rst_sync
crsts rsts vss {2f*wire}

* data and edge dividers
xdivd clkd clkdb rsts c3d c3db c1p5d vdd vss clk_div
xdive clke clkeb rsts c3e c3eb c1p5e vdd vss clk_div

* demux clock loads and routes
cc3d c3d vss {3f*wire}
cc3db c3db vss {3f*wire}
cc1p5d c1p5d vss {6f*wire}
cc3e c3e vss {3f*wire}
cc3eb c3eb vss {3f*wire}
cc1p5e c1p5e vss {3f*wire}

.tran 1p 2.2n 0 1p

.control

* step the release over one clock cycle
let miss = 0
let lagmin = 1e3
let lagmax = -1e3
let k = 0
while k < 8
  alterparam step = $&k
  reset
  run
  meas tran vsupply find v(vdd) at=1n
  let half = vsupply/2
  meas tran td1 when v(c1p5d)=half rise=1
  meas tran te1 when v(c1p5e)=half rise=1
  let lag = (te1 - td1)*1e12
  let tdata = td1*1e12
  echo "release $&k: data_c1p5_ps = $&tdata edge_lag_ps = $&lag"
  * A misaligned start is a whole 6 GHz cycle off, so 40 ps either side of 41.7 ps tells them apart.
  if abs(lag - 41.67) > 40
    let miss = miss + 1
  end
  if lag < lagmin
    let lagmin = lag
  end
  if lag > lagmax
    let lagmax = lag
  end
  let k = k + 1
end

* report
meas tran iavg avg i(vdd) from=1.5n to=2.1667n
let idd = -iavg*1e3
echo "misaligned_releases = $&miss"
echo "releases = 8"
echo "edge_lag_ps_min = $&lagmin"
echo "edge_lag_ps_max = $&lagmax"
echo "dividers_idd_ma = $&idd"
.endc
.end
