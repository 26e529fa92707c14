front end dc transfer and dfe tap table
@includes@

* every dc point of this deck needs gmin stepping at ff_cold, so the transfer is swept in
* 160 mV steps and the tap sweep measures sign 1 at four codes only. the slicers are left
* out, because their inputs draw no dc current and they would double every point.
vdd vdd 0 {vdd}
iref vdd ibias_in 100u
xbias ibias_in ib_ctle ib_gain ib_sum_e ib_sum_o ib_slc_de ib_slc_do ib_slc_ee ib_slc_eo vdd 0 bias

* floating source, 50 ohm a side, so the termination sets the common mode
vsource source_p source_n dc 0
rsource_p source_p pad_p 50
rsource_n source_n pad_n 50

* ctle code 4
vctle_code2 ctle_code2 0 {vdd}
vctle_code1 ctle_code1 0 0
vctle_code0 ctle_code0 0 0

* tap code word
vtap_code tap_code 0 0
btap6 tap6 0 v = {vdd} * (floor((v(tap_code) + 0.5) / 64) - 2 * floor((v(tap_code) + 0.5) / 128))
btap5 tap5 0 v = {vdd} * (floor((v(tap_code) + 0.5) / 32) - 2 * floor((v(tap_code) + 0.5) / 64))
btap4 tap4 0 v = {vdd} * (floor((v(tap_code) + 0.5) / 16) - 2 * floor((v(tap_code) + 0.5) / 32))
btap3 tap3 0 v = {vdd} * (floor((v(tap_code) + 0.5) / 8) - 2 * floor((v(tap_code) + 0.5) / 16))
btap2 tap2 0 v = {vdd} * (floor((v(tap_code) + 0.5) / 4) - 2 * floor((v(tap_code) + 0.5) / 8))
btap1 tap1 0 v = {vdd} * (floor((v(tap_code) + 0.5) / 2) - 2 * floor((v(tap_code) + 0.5) / 4))
btap0 tap0 0 v = {vdd} * (floor((v(tap_code) + 0.5) / 1) - 2 * floor((v(tap_code) + 0.5) / 2))

* feedback decision +1 on both summers
vdfb_p dfb_p 0 {vdd}
vdfb_n dfb_n 0 0

xpad pad_p pad_n vdd 0 rx_pad
xterm pad_p pad_n vcm vdd 0 rx_term
xctle pad_p pad_n vcm 0 ctle_code2 ctle_code1 ctle_code0 ctle_p ctle_n ib_ctle vdd 0 ctle
xgain ctle_p ctle_n gain_p gain_n ib_gain vdd 0 gain_stage
xsum_even gain_p gain_n dfb_p dfb_n tap6 tap5 tap4 tap3 tap2 tap1 tap0 sum_even_p sum_even_n ib_sum_e
+ vdd 0 summer
xsum_odd gain_p gain_n dfb_p dfb_n tap6 tap5 tap4 tap3 tap2 tap1 tap0 sum_odd_p sum_odd_n ib_sum_o
+ vdd 0 summer

* wire estimates
cw_pad_p pad_p 0 10f
cw_pad_n pad_n 0 10f
cw_ctle_p ctle_p 0 10f
cw_ctle_n ctle_n 0 10f
cw_gain_p gain_p 0 20f
cw_gain_n gain_n 0 20f
cw_sum_even_p sum_even_p 0 10f
cw_sum_even_n sum_even_n 0 10f
cw_sum_odd_p sum_odd_p 0 10f
cw_sum_odd_n sum_odd_n 0 10f

.control
set num_threads=1

* transfer of each stage, tap 0
dc vsource -1.6 1.6 0.16
let pad = v(pad_p) - v(pad_n)
let ctle = v(ctle_p) - v(ctle_n)
let gain = v(gain_p) - v(gain_n)
let summer = v(sum_even_p) - v(sum_even_n)
write transfer.raw pad ctle gain summer

* summer output against the tap code at zero input, every magnitude of sign 0 and four
* codes of sign 1
dc vtap_code 0 63 1
let code = v(tap_code) - 0
let summer = v(sum_even_p) - v(sum_even_n)
write tap_positive.raw code summer
dc vtap_code 64 127 21
let code = v(tap_code) - 0
let summer = v(sum_even_p) - v(sum_even_n)
write tap_negative.raw code summer
quit 0
.endc
.end
