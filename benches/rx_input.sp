* rx_input bench: differential return loss at the pads
.include circuits/ctle.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias stand-ins, 20 uA held at I*R by the bias cell
ictle1 vdd ibias_ctle1 {20u/rscale}
ictle2 vdd ibias_ctle2 {20u/rscale}
imil1 vdd ibias_mil1 {20u/rscale}
imil2 vdd ibias_mil2 {20u/rscale}

* 100 ohm differential port, AC-coupled
vportp portp_s 0 dc 0 ac 0.5
vportn portn_s 0 dc 0 ac 0.5 180
rportp portp_s portp 50
rportn portn_s portn 50
cacp portp padp 100n
cacn portn padn 100n

* termination and CTLE
xterm padp padn vdd vss rx_term
xctle padp padn ctlep ctlen
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 vdd vss ctle
cw_padp padp vss {1f*wire}
cw_padn padn vss {1f*wire}
cw_ctlep ctlep vss {1f*wire}
cw_ctlen ctlen vss {1f*wire}

* code lines through 1 kohm
vk30 k30 0 dc 0
vk29 k29 0 dc 0
vk28 k28 0 dc 0
vk27 k27 0 dc 0
vk26 k26 0 dc 0
vk25 k25 0 dc 0
vk24 k24 0 dc 0
vk23 k23 0 dc 0
vk22 k22 0 dc 0
vk21 k21 0 dc 0
vk20 k20 0 dc 0
vk19 k19 0 dc 0
vk18 k18 0 dc 0
vk17 k17 0 dc 0
vk16 k16 0 dc 0
vk15 k15 0 dc 0
vk14 k14 0 dc 0
vk13 k13 0 dc 0
vk12 k12 0 dc 0
vk11 k11 0 dc 0
vk10 k10 0 dc 0
vk9 k9 0 dc 0
vk8 k8 0 dc 0
vk7 k7 0 dc 0
vk6 k6 0 dc 0
vk5 k5 0 dc 0
vk4 k4 0 dc 0
vk3 k3 0 dc 0
vk2 k2 0 dc 0
vk1 k1 0 dc 0
vk0 k0 0 dc 0
rk30 k30 therm30 1k
rk29 k29 therm29 1k
rk28 k28 therm28 1k
rk27 k27 therm27 1k
rk26 k26 therm26 1k
rk25 k25 therm25 1k
rk24 k24 therm24 1k
rk23 k23 therm23 1k
rk22 k22 therm22 1k
rk21 k21 therm21 1k
rk20 k20 therm20 1k
rk19 k19 therm19 1k
rk18 k18 therm18 1k
rk17 k17 therm17 1k
rk16 k16 therm16 1k
rk15 k15 therm15 1k
rk14 k14 therm14 1k
rk13 k13 therm13 1k
rk12 k12 therm12 1k
rk11 k11 therm11 1k
rk10 k10 therm10 1k
rk9 k9 therm9 1k
rk8 k8 therm8 1k
rk7 k7 therm7 1k
rk6 k6 therm6 1k
rk5 k5 therm5 1k
rk4 k4 therm4 1k
rk3 k3 therm3 1k
rk2 k2 therm2 1k
rk1 k1 therm1 1k
rk0 k0 therm0 1k

.control
* read the supply from the operating point
op
let supply = v(vdd)
set supply = "$&supply"
set losses = ( )

* run code 0, then code 31
foreach level 0 1
  let value = $level * $supply
  foreach line 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    alter vk$line dc = $&value
  end
  ac dec 50 10e6 6e9
  let zdiff = (v(padp) - v(padn)) / i(vportn)
  let gamma = (zdiff - 100) / (zdiff + 100)
  let loss = -db(gamma)
  let worst = vecmin(loss)
  echo code level $level worst return loss $&worst dB
  set losses = ( $losses $&worst )
  destroy all
end

* report the worse of the two codes
compose losslist values $losses
let return_loss = vecmin(losslist)
echo "return_loss_db = $&return_loss"
.endc
.end
