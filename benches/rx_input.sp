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
xctle padp padn ctlep ctlen code4 code3 code2 code1 code0 ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 vdd vss ctle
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
set losses = ( )

* run code 0, then code 31
foreach level 0 1
  let value = $level * $supply
  foreach bit 4 3 2 1 0
    alter vk$bit dc = $&value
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
