* ctle bench: small-signal boost at every code
.include circuits/ctle.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias stand-ins, 20 uA held at I*R by the bias cell
ictle1 vdd ibias_ctle1 {20u/rscale}
ictle2 vdd ibias_ctle2 {20u/rscale}
imil1 vdd ibias_mil1 {20u/rscale}
imil2 vdd ibias_mil2 {20u/rscale}
iload vdd ibias_load {20u/rscale}

* transmitter, 50 ohm a side, AC-coupled
vtxp txp_s 0 dc 0 ac 0.5
vtxn txn_s 0 dc 0 ac 0.5 180
rtxp txp_s txp 50
rtxn txn_s txn 50
cacp txp padp 100n
cacn txn padn 100n

* termination, CTLE, first limiter stage as the load
xterm padp padn vdd vss rx_term
xctle padp padn ctlep ctlen code4 code3 code2 code1 code0 ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 vdd vss ctle
xload ctlep ctlen loadp loadn ibias_load vdd vss la_stage
cw_padp padp vss {1f*wire}
cw_padn padn vss {1f*wire}
cw_ctlep ctlep vss {1f*wire}
cw_ctlen ctlen vss {1f*wire}

* code levels through 1 kohm
vk4 k4 0 dc 0
vk3 k3 0 dc 0
vk2 k2 0 dc 0
vk1 k1 0 dc 0
vk0 k0 0 dc 0
rk4 k4 code4 1k
rk3 k3 code3 1k
rk2 k2 code2 1k
rk1 k1 code1 1k
rk0 k0 code0 1k

.control
* read the supply from the operating point
op
let supply = v(vdd)
set supply = "$&supply"
set boosts = ( )
set lows = ( )
set highs = ( )
set code = 0
dowhile $code < 32
  * set the code bits
  let rest = $code
  let weight = 16
  foreach bit 4 3 2 1 0
    let level = floor(rest / weight)
    let rest = rest - level * weight
    let weight = weight / 2
    let value = level * $supply
    alter vk$bit dc = $&value
  end

  * take the pad-to-output response at 1 MHz and at 6 GHz
  ac lin 1 1e6 1e6
  let hlow = db((v(ctlep) - v(ctlen)) / (v(padp) - v(padn)))
  ac lin 1 6e9 6e9
  let hhigh = db((v(ctlep) - v(ctlen)) / (v(padp) - v(padn)))
  let boost = hhigh - ac1.hlow
  echo code $code boost $&boost dB, DC $&ac1.hlow dB
  * keep the lists positive, since compose reads a leading minus sign as an option
  let boostshift = boost + 100
  let lowshift = ac1.hlow + 100
  let highshift = hhigh + 100
  set boosts = ( $boosts $&boostshift )
  set lows = ( $lows $&lowshift )
  set highs = ( $highs $&highshift )
  let next = $code + 1
  set code = "$&next"
  destroy all
end

* report the end codes and the step range
compose boostlist values $boosts
compose dclist values $lows
compose hflist values $highs
let boost = boostlist - 100
let dcgain = dclist - 100
let hfgain = hflist - 100
let steps = boost[1,31] - boost[0,30]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let boost0 = boost[0]
let boost31 = boost[31]
let dcgain0 = dcgain[0]
let dcgain31 = dcgain[31]
let hfgain31 = hfgain[31]
echo "boost_code0_db = $&boost0"
echo "boost_code31_db = $&boost31"
echo "boost_step_min_db = $&step_min"
echo "boost_step_max_db = $&step_max"
echo "dc_gain_code0_db = $&dcgain0"
echo "dc_gain_code31_db = $&dcgain31"
echo "gain6g_code31_db = $&hfgain31"
.endc
.end
