rx input return loss and centre tap start-up

* supplies ramp in 1 us for the start-up transient
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vddt vddt 0 dc {vdd} pwl(0 0 1u {vdd})
ib vdd ib dc 25u pwl(0 0 1u 25u)

* bench transmitter, 50 ohm per side, then 100 nF board coupling
* its common mode sits at ground, so the capacitors charge through the whole centre-tap voltage
vtp txp 0 dc 0 ac 0.5
vtn txn 0 dc 0 ac -0.5
rtp txp bp 50
rtn txn bn 50
ccp bp pad_p 100n
ccn bn pad_n 100n

xpad pad_p pad_n vdd 0 rx_pad
xterm pad_p pad_n vcm vddt 0 rx_term
xctle pad_p pad_n vcm 0 vdd 0 0 out_p out_n ib vdd 0 ctle
* gain stage input estimate
cop out_p 0 60f
con out_n 0 60f

* pad and esd alone, biased at the centre tap
vpx padx 0 dc {0.73*vdd} ac 1 pwl(0 0 1u {0.73*vdd})
vnx padnx 0 dc {0.73*vdd} pwl(0 0 1u {0.73*vdd})
xpadx padx padnx vdd 0 rx_pad

.control
set num_threads=1

op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
let term_ma = -i(vddt) * 1000
echo "term_ma = $&term_ma"

ac dec 50 10e6 1.6e9
let zdiff = (v(pad_p) - v(pad_n)) / (-i(vtp))
let gamma = (zdiff - 100) / (zdiff + 100)
let rl = -db(gamma)
let return_loss_db = vecmin(rl)
echo "return_loss_db = $&return_loss_db"
let term_diff_ohm = real(zdiff[0])
echo "term_diff_ohm = $&term_diff_ohm"
let cpad = -imag(i(vpx)) / (2 * pi * real(frequency))
let esd_load_ff = (cpad[length(cpad) - 1] - 200e-15) * 1e15
echo "esd_load_ff = $&esd_load_ff"

* uic starts every node at zero, so the coupling capacitors start discharged
tran 0.5u 800u 0 2u uic
* the settle reference is the end of the run, not the operating point, because the kit's
* esd diode models carry a few mV of numerical offset that differs between the two
let last = length(time) - 1
let deviation = abs(v(vcm) - v(vcm)[last])
let k = last
while k > 0 and deviation[k] < 0.005
  let k = k - 1
end
if k = last
  echo "centre tap still outside 5 mV at the end of the run"
  quit 1
end
let t0 = time[k]
let t1 = time[k + 1]
let d0 = deviation[k]
let d1 = deviation[k + 1]
let vcm_settle_us = (t0 + (t1 - t0) * (d0 - 0.005) / (d0 - d1)) * 1e6
echo "vcm_settle_us = $&vcm_settle_us"
.endc

.end
