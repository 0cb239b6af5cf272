* ctle bench: boost at every code, Ceff, output poles and large-signal boost through the cable
.include circuits/ctle.sp
.include circuits/la.sp
.include circuits/detector.sp
.include circuits/ctle_code_table.sp
.include channel/coax.sp

* supplies, the CTLE on its own rail to read its current
vdd vdd 0 {vdd}
vddctle vddctle 0 {vdd}
vss vss 0 0

* bias cell from the 20 uA reference, as in the lane
iref_src vdd iref 20u
riref_src vdd iref 100k
xbias iref ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_laoff
+ ibias_clki ibias_clkq ibias_pid ibias_pie ibias_rect_hp1 ibias_rect_lp1 ibias_rect_hp2 ibias_rect_lp2 ibias_cmp_hp
+ ibias_cmp_lp vdd vss bias

* outputs that no block here sinks go into a diode like a block's own
nload_clki ibias_clki ibias_clki vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-7 pdej=1.76e-7
nload_clkq ibias_clkq ibias_clkq vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-7 pdej=1.76e-7
nload_pid ibias_pid ibias_pid vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-7 pdej=1.76e-7
nload_pie ibias_pie ibias_pie vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-7 pdej=1.76e-7

* transmitter, 800 mVppd EMF into 50 ohm a side, 20 ps edges, starts at 0 V differential
* The pattern is 16 zeros, an isolated one, 24 zeros, a 7-bit run and 6 zeros, one bit every 83.33 ps from 100 ps.
* The AC source in series carries the small-signal drive and nothing in transient.
vamp amp 0 dc 0.4
vtxacp txp_a 0 dc 0 ac 0.5
vtxacn txn_a 0 dc 0 ac 0.5 180
btxp txp_s txp_a v = v(amp)*pwl(time, 0, 0, 90e-12, 0, 110e-12, -1, 1423.33e-12, -1, 1443.33e-12, 1,
+ 1506.67e-12, 1, 1526.67e-12, -1, 3506.67e-12, -1, 3526.67e-12, 1, 4090e-12, 1, 4110e-12, -1, 5266.67e-12, -1)
btxn txn_s txn_a v = -v(amp)*pwl(time, 0, 0, 90e-12, 0, 110e-12, -1, 1423.33e-12, -1, 1443.33e-12, 1,
+ 1506.67e-12, 1, 1526.67e-12, -1, 3506.67e-12, -1, 3526.67e-12, 1, 4090e-12, 1, 4110e-12, -1, 5266.67e-12, -1)
rtxp txp_s txp 50
rtxn txn_s txn 50
ctxp txp 0 150f
ctxn txn 0 150f
cacp txp chp 100n
cacn txn chn 100n
xcable chp chn padp padn coax14

* termination, CTLE, and its load in the lane: the whole limiter and the detector with their wires
xterm padp padn vdd vss rx_term
xctle padp padn ctlep ctlen
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 vddctle vss ctle
xla ctlep ctlen lap lan swing2 swing1 swing0 ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_laoff vdd vss la
xdet ctlep ctlen lap lan swap az dclk hp lp ibias_rect_hp1 ibias_rect_lp1 ibias_rect_hp2 ibias_rect_lp2 ibias_cmp_hp ibias_cmp_lp vdd vss detector
cw_padp padp vss {1f*wire}
cw_padn padn vss {1f*wire}
cw_ctlep ctlep vss {1f*wire}
cw_ctlen ctlen vss {1f*wire}
cw_lap lap vss {1f*wire}
cw_lan lan vss {1f*wire}
cw_swap swap vss {1f*wire}
cw_az az vss {1f*wire}
cw_dclk dclk vss {1f*wire}
cw_hp hp vss {1f*wire}
cw_lp lp vss {1f*wire}

* swing code 0, and the detector held in auto-zero with swap low and no clock, as in the lane deck
vk_swing2 k_swing2_s 0 dc 0
rk_swing2 k_swing2_s swing2 100
vk_swing1 k_swing1_s 0 dc 0
rk_swing1 k_swing1_s swing1 100
vk_swing0 k_swing0_s 0 dc 0
rk_swing0 k_swing0_s swing0 100
vk_swap k_swap_s 0 dc 0
rk_swap k_swap_s swap 100
vk_az k_az_s 0 dc {vdd}
rk_az k_az_s az 100
vk_dclk k_dclk_s 0 dc 0
rk_dclk k_dclk_s dclk 100

* code lines through 1 kohm, set from the code table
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

* AC current into the nodes whose poles are read, off but for the pole sweeps
isub1p vss xctle.xmiller1.dp dc 0 ac 0
isub1n vss xctle.xmiller1.dn dc 0 ac 0
isub2p vss xctle.xmiller2.dp dc 0 ac 0
isub2n vss xctle.xmiller2.dn dc 0 ac 0
istage1p vss xctle.mid_p dc 0 ac 0
istage1n vss xctle.mid_n dc 0 ac 0
istage2p vss ctlep dc 0 ac 0
istage2n vss ctlen dc 0 ac 0

* sub-amplifier gates, held at AC ground for the pole sweeps so that each output shows its own load and capacitance
chold1gnp xctle.xmiller1.gnp 0 1e-21
chold1gnn xctle.xmiller1.gnn 0 1e-21
chold1gpp xctle.xmiller1.gpp 0 1e-21
chold1gpn xctle.xmiller1.gpn 0 1e-21
chold2gnp xctle.xmiller2.gnp 0 1e-21
chold2gnn xctle.xmiller2.gnn 0 1e-21
chold2gpp xctle.xmiller2.gpp 0 1e-21
chold2gpn xctle.xmiller2.gpn 0 1e-21

* Sparse, because KLU lost the operating point at ss and -40 C once the bias cell was in
* Gmin stepping stays on. With the limiter and the detector as the load, source stepping alone found no
* operating point at ss and -40 C, while gmin stepping finds it at every code.
.option sparse

.control
* check the code table before any figure
* A vector that the table lacks leaves its length at 0, so a missing code shows as a row of no lines. A row ends
* with therm0, so a row of more than 31 values sets therm31 and up.
set table_faults = 0
set code = 0
dowhile $code < 32
  let row_lines = 0
  let row_lines = length(therm_code$code)
  let row_faults = 0
  if row_lines = 0
    echo "ctle: code $code in circuits/ctle_code_table.sp has no row, so no line has a level"
    let row_faults = 1
  else
    let row = therm_code$code

    * compare each value with the code's thermometer
    * These loops use while, because dowhile runs its body once before the first test.
    let row_position = 0
    while row_position < row_lines
      let row_line = row_lines - 1 - row_position
      set line = "$&row_line"
      let row_level = row[row_position]
      let row_expected = row_line lt $code
      if row_line > 30
        echo "ctle: code $code sets therm$line, a line the CTLE does not have"
        let row_faults = row_faults + 1
      else
        if (row_level ne 0) & (row_level ne 1)
          echo "ctle: code $code sets therm$line to $&row_level, neither 0 (vss) nor 1 (vdd)"
          let row_faults = row_faults + 1
        else
          if row_level ne row_expected
            echo "ctle: code $code sets therm$line to $&row_level where a thermometer of $code lines sets $&row_expected"
            let row_faults = row_faults + 1
          end
        end
      end
      let row_position = row_position + 1
    end

    * name the lines that a short row leaves out
    let row_line = row_lines
    while row_line < 31
      set line = "$&row_line"
      echo "ctle: code $code gives therm$line no level"
      let row_faults = row_faults + 1
      let row_line = row_line + 1
    end
  end
  if row_faults > 0
    echo "ctle: code $code in circuits/ctle_code_table.sp is not a thermometer of $code lines out of 31"
    set table_faults = 1
  end
  let next = $code + 1
  set code = "$&next"
end
if $table_faults = 1
  echo "ctle: circuits/ctle_code_table.sp is faulty, no figure printed"
  quit 1
end

* read the supply and the CTLE current from the operating point
op
let supply = v(vdd)
set supply = "$&supply"
let ctle_ma = -i(vddctle) * 1000
echo "ctle_supply_ma = $&ctle_ma"
set suffix = _db
set boosts = ( )
set lows = ( )
set highs = ( )
set code = 0
dowhile $code < 32
  * set the code lines from the table, therm30 first
  let levels = therm_code$code * $supply
  foreach line 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    let value = levels[30 - $line]
    alter vk$line dc = $&value
  end

  * take the pad-to-output response at 1 MHz and 6 GHz
  * Three points, because ac lin 2 returns only the first.
  ac lin 3 1e6 6e9
  let gain = db((v(ctlep) - v(ctlen)) / (v(padp) - v(padn)))
  let hlow = gain[0]
  let hhigh = gain[2]
  let boost = hhigh - hlow
  if $code = 31
    * Ceff of the first miller_cap from the currents of its three capacitors at srcp
    let vsrc = v(xctle.src1p)[2]
    let imil = @c.xctle.xmiller1.cmilp[capacitance] * (vsrc - v(xctle.xmiller1.dp)[2])
    let icoupn = @c.xctle.xmiller1.ccoupnp[capacitance] * (vsrc - v(xctle.xmiller1.gnp)[2])
    let icoupp = @c.xctle.xmiller1.ccouppp[capacitance] * (vsrc - v(xctle.xmiller1.gpp)[2])
    let ceff = real((imil + icoupn + icoupp) / vsrc) * 1e15
    set ceff31 = "$&ceff"

    * rise from 3 to 6 GHz at code 31, beside the cable's loss over the same octave
    let rise = gain[2] - gain[1]
    let cable = db((v(padp) - v(padn)) / (v(txp) - v(txn)))
    let cable_octave = cable[1] - cable[2]
    set rise31 = "$&rise"
    set cable_octave = "$&cable_octave"
  end
  echo code $code boost $&boost dB, DC $&hlow dB
  * keep the lists positive, since compose reads a leading minus sign as an option
  let boostshift = boost + 100
  let lowshift = hlow + 100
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

echo "ceff_code31_ff = $ceff31"
echo "rise_3g_6g_code31_db = $rise31"
echo "cable_loss_3g_6g_db = $cable_octave"

* output poles at code 31: the half-power point of each node's impedance to a differential AC current, with the
* sub-amplifiers' gates held at AC ground
alter vtxacp acmag = 0
alter vtxacn acmag = 0
alter chold1gnp capacitance = 1e-6
alter chold1gnn capacitance = 1e-6
alter chold1gpp capacitance = 1e-6
alter chold1gpn capacitance = 1e-6
alter chold2gnp capacitance = 1e-6
alter chold2gnn capacitance = 1e-6
alter chold2gpp capacitance = 1e-6
alter chold2gpn capacitance = 1e-6
alter isub1p acmag = 0.5
alter isub1n acmag = 0.5
alter isub1n acphase = 180
ac dec 100 1e8 1e11
let z = mag(v(xctle.xmiller1.dp) - v(xctle.xmiller1.dn))
let zhalf = vecmax(z) / sqrt(2)
meas ac pole_sub1 when z=zhalf fall=1
let pole_sub1_ghz = pole_sub1 / 1e9
set pole_sub1 = "$&pole_sub1_ghz"
alter isub1p acmag = 0
alter isub1n acmag = 0
destroy all
alter isub2p acmag = 0.5
alter isub2n acmag = 0.5
alter isub2n acphase = 180
ac dec 100 1e8 1e11
let z = mag(v(xctle.xmiller2.dp) - v(xctle.xmiller2.dn))
let zhalf = vecmax(z) / sqrt(2)
meas ac pole_sub2 when z=zhalf fall=1
let pole_sub2_ghz = pole_sub2 / 1e9
set pole_sub2 = "$&pole_sub2_ghz"
alter isub2p acmag = 0
alter isub2n acmag = 0
destroy all
alter istage1p acmag = 0.5
alter istage1n acmag = 0.5
alter istage1n acphase = 180
ac dec 100 1e8 1e11
let z = mag(v(xctle.mid_p) - v(xctle.mid_n))
let zhalf = vecmax(z) / sqrt(2)
meas ac pole_stage1 when z=zhalf fall=1
let pole_stage1_ghz = pole_stage1 / 1e9
set pole_stage1 = "$&pole_stage1_ghz"
alter istage1p acmag = 0
alter istage1n acmag = 0
destroy all
alter istage2p acmag = 0.5
alter istage2n acmag = 0.5
alter istage2n acphase = 180
ac dec 100 1e8 1e11
let z = mag(v(ctlep) - v(ctlen))
let zhalf = vecmax(z) / sqrt(2)
meas ac pole_stage2 when z=zhalf fall=1
let pole_stage2_ghz = pole_stage2 / 1e9
set pole_stage2 = "$&pole_stage2_ghz"
alter istage2p acmag = 0
alter istage2n acmag = 0
destroy all
compose subpoles values $pole_sub1 $pole_sub2
compose stagepoles values $pole_stage1 $pole_stage2
let subamp = vecmin(subpoles)
let stage = vecmin(stagepoles)
echo "subamp1_pole_ghz = $pole_sub1"
echo "subamp2_pole_ghz = $pole_sub2"
echo "stage1_pole_ghz = $pole_stage1"
echo "stage2_pole_ghz = $pole_stage2"
echo "subamp_pole_ghz = $&subamp"
echo "stage_pole_ghz = $&stage"

* large-signal boost at code 31, the code that its row judges
* The figure is the isolated bit's peak over the level of the run's last bit, each from the zero level
* before it. A launch of 1/16 gives the linear figure. The cable's 4.6 ns puts the isolated bit at the
* output near 6.05 ns and the run near 8.1 ns.
* ngspice 45's T line keeps the history count of the last transient when the next one sets it up, and
* reads past its new delay table at the first time point, so every transient starts from a reset. The
* reset drops earlier alters, so the code and the launch are set after it.
set code = 31
foreach amp 0.4 0.025
  reset
  let levels = therm_code$code * $supply
  foreach line 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    let value = levels[30 - $line]
    alter vk$line dc = $&value
  end
  alter vamp dc = $amp
  tran 1p 9.4n 0 3p
  let out = v(ctlep) - v(ctlen)
  meas tran base1 avg out from=5.6n to=5.95n
  meas tran peak max out from=5.95n to=6.6n

  * time the peak just before its top, then step to the last bit of the run 2.5833 ns later
  let threshold = peak - 0.002 * (peak - base1)
  meas tran tpeak when out=$&threshold rise=1 td=5.95n
  let at_end = tpeak + 2.5833n
  let from_end = at_end - 10p
  let to_end = at_end + 10p
  meas tran base2 avg out from=7.5n to=8.0n
  meas tran level avg out from=$&from_end to=$&to_end
  let ratio = db((peak - base1) / (level - base2))
  if $amp = 0.4
    echo "ls_boost_code31$suffix = $&ratio"
    set ls_boost = "$&ratio"
    let swing1 = abs(v(xctle.xmiller1.dp) - v(xctle.xmiller1.dn))
    let swing2 = abs(v(xctle.xmiller2.dp) - v(xctle.xmiller2.dn))
    let peak1_mv = vecmax(swing1) * 1000
    let peak2_mv = vecmax(swing2) * 1000
    let peak_mv = max(peak1_mv, peak2_mv)
    echo "subamp1_peak_mv = $&peak1_mv"
    echo "subamp2_peak_mv = $&peak2_mv"
    echo "subamp_peak_mv = $&peak_mv"
  else
    echo "lin_boost_code31$suffix = $&ratio"
    * the large-signal run comes first, so its figure is set
    let drop = ratio - $ls_boost
    echo "ls_boost_drop_code31_db = $&drop"
  end
  destroy all
end
.endc
.end
