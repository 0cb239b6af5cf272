channel bench: coax14, coax17 and coax_short between 50 ohm terminations

.include channel/coax.sp
.option noinit

* 1 m cable, AC and pulse drive
* One UI of 83.333 ps between the 50% points with 20 ps edges, 1 V differential open circuit.
v14 src14p src14n dc 0 ac 1 pulse(0 1 100p 20p 20p 63.333p 1)
rs14p src14p in14p 50
rs14n src14n in14n 50
x14 in14p in14n out14p out14n coax14
rl14p out14p 0 50
rl14n out14n 0 50

* 1.213 m cable, AC drive
v17 src17p src17n dc 0 ac 1
rs17p src17p in17p 50
rs17n src17n in17n 50
x17 in17p in17n out17p out17n coax17
rl17p out17p 0 50
rl17n out17n 0 50

* Short cable, AC and pulse drive
* It rides on the 1 m cable's transient, which is long enough for its window. A transient of its
* own would cost more, because all three cables are in the circuit for every analysis.
vshort srcshortp srcshortn dc 0 ac 1 pulse(0 1 100p 20p 20p 63.333p 1)
rsshortp srcshortp inshortp 50
rsshortn srcshortn inshortn 50
xshort inshortp inshortn outshortp outshortn coax_short
rlshortp outshortp 0 50
rlshortn outshortn 0 50

.control
set wr_singlescale
set wr_vecnames

* Find the DC gain
dc v14 1 1 1
let gain = v(out14p, out14n)
set dcgain = "$&gain"

* Sweep S21 on a 10 MHz grid for the inverse FFT
ac lin 4001 0 40g
let s21 = 2*v(out14p, out14n)
let s21_17 = 2*v(out17p, out17n)
let s21_short = 2*v(outshortp, outshortn)
wrdata coax14_s21.txt s21
wrdata coax17_s21.txt s21_17
wrdata coax_short_s21.txt s21_short

* Print the loss at 6 GHz, which is point 600 of the grid
if abs(frequency[600] - 6g) gt 1
  echo "channel: 6 GHz is not on the AC grid"
  quit 1
end
let loss14 = -db(s21[600])
let loss17 = -db(s21_17[600])
let loss_short = -db(s21_short[600])
echo "loss_6g_db = $&loss14"
echo "loss17_6g_db = $&loss17"
echo "loss_short_6g_db = $&loss_short"

* Run the pulse response
tran 1p 7.5n 0 1p
let vsrc = v(src14p, src14n)
let vout = v(out14p, out14n)
wrdata coax14_pulse.txt vsrc vout

* Find the delay from the running areas of the pulses
* The running area of a one-UI pulse is a step with a one-UI ramp, so its 50% point at
* the far end, against the DC gain times the source's, gives the delay. Both areas rise
* monotonically, so the count of points below half is the index of the crossing, and
* the check below catches a ripple there.
let area = integ(vsrc)
let full = area[length(area) - 1]
let half = 0.5*full
let below = area lt half
let k = floor(mean(below)*length(below) + 0.5)
let j = k - 1
if (k lt 1) or (area[j] ge half) or (area[k] lt half)
  echo "channel: the source area does not cross half once"
  quit 1
end
let tsrc = time[j] + (half - area[j])*(time[k] - time[j])/(area[k] - area[j])
let area = integ(vout)
let half = 0.5*full*$dcgain
let below = area lt half
let k = floor(mean(below)*length(below) + 0.5)
let j = k - 1
if (k lt 1) or (k ge length(area)) or (area[j] ge half) or (area[k] lt half)
  echo "channel: the far-end area does not cross half once"
  quit 1
end
let tend = time[j] + (half - area[j])*(time[k] - time[j])/(area[k] - area[j])
let delay = (tend - tsrc)/1n
echo "delay_ns = $&delay"

* Write the short cable's pulse from the same transient
let vsrc = v(srcshortp, srcshortn)
let vout = v(outshortp, outshortn)
wrdata coax_short_pulse.txt vsrc vout
.endc
.end
