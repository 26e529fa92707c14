front end dc transfers and dfe tap table
@includes@

* every dc point of the chain needs gmin stepping at ss_cold and ff_cold, so its transfer is
* swept in 160 mV steps and the tap sweep measures sign 1 at four codes only. the slicers are
* left out, because their inputs draw no dc current and they would double every point.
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

* feedback decision +1 on every summer
vdfb_p dfb_p 0 {vdd}
vdfb_n dfb_n 0 0

xpad pad_p pad_n vdd 0 rx_pad
xterm pad_p pad_n vcm vdd 0 rx_term
xctle pad_p pad_n vcm 0 ctle_code2 ctle_code1 ctle_code0 ctle_p ctle_n ib_ctle vdd 0 ctle
xgain ctle_p ctle_n gain_p gain_n ib_gain 0 vdd 0 gain_stage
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

* output resistance probes, open except in their ac runs
iprobe_ctle ctle_p ctle_n dc 0 ac 0
iprobe_gain gain_p gain_n dc 0 ac 0

* the gain stage and the summer driven alone, each from a source at the common mode of the
* stage before it and through that stage's output resistance, both measured on the chain. the
* summers and slicers that load them in the lane are left out, because they present only gates
* and at the cold corners their idle tails and level loops need gmin stepping at every point.
* only one of the chain and the two stages is on at a time, so that none of them pays for the
* gmin stepping of another.

* gain stage at both settings. the low-gain copy shares the source, since the gates draw no
* dc current, and takes the summer's spare 25 uA mirror output of the same bias block.
vgain_supply gain_vdd 0 0
igain_reference gain_vdd gain_ibias_in 0
xbias_gain gain_ibias_in gain_ib_ctle gain_ib_gain gain_ib_sum_e gain_ib_sum_o gain_ib_slc_de
+ gain_ib_slc_do gain_ib_slc_ee gain_ib_slc_eo gain_vdd 0 bias
rgain_ib_ctle gain_ib_ctle 0 24k
rgain_ib_sum_o gain_ib_sum_o 0 24k
rgain_ib_slc_de gain_ib_slc_de 0 24k
rgain_ib_slc_do gain_ib_slc_do 0 24k
rgain_ib_slc_ee gain_ib_slc_ee 0 24k
rgain_ib_slc_eo gain_ib_slc_eo 0 24k
vgain_common gain_common 0 0
vgain_drive gain_drive 0 0
egain_source_p gain_source_p gain_common gain_drive 0 0.5
egain_source_n gain_source_n gain_common gain_drive 0 -0.5
rgain_source_p gain_source_p gain_in_p 1
rgain_source_n gain_source_n gain_in_n 1
xgain_alone gain_in_p gain_in_n gain_out_p gain_out_n gain_ib_gain 0 gain_vdd 0 gain_stage
xgain_low_alone gain_in_p gain_in_n gain_low_out_p gain_low_out_n gain_ib_sum_e gain_vdd gain_vdd 0
+ gain_stage

* summer at tap 0
vsummer_supply summer_vdd 0 0
isummer_reference summer_vdd summer_ibias_in 0
xbias_summer summer_ibias_in summer_ib_ctle summer_ib_gain summer_ib_sum_e summer_ib_sum_o
+ summer_ib_slc_de summer_ib_slc_do summer_ib_slc_ee summer_ib_slc_eo summer_vdd 0 bias
rsummer_ib_ctle summer_ib_ctle 0 24k
rsummer_ib_gain summer_ib_gain 0 24k
rsummer_ib_sum_o summer_ib_sum_o 0 24k
rsummer_ib_slc_de summer_ib_slc_de 0 24k
rsummer_ib_slc_do summer_ib_slc_do 0 24k
rsummer_ib_slc_ee summer_ib_slc_ee 0 24k
rsummer_ib_slc_eo summer_ib_slc_eo 0 24k
vsummer_common summer_common 0 0
vsummer_drive summer_drive 0 0
esummer_source_p summer_source_p summer_common summer_drive 0 0.5
esummer_source_n summer_source_n summer_common summer_drive 0 -0.5
rsummer_source_p summer_source_p summer_in_p 1
rsummer_source_n summer_source_n summer_in_n 1
xsummer_alone summer_in_p summer_in_n dfb_p dfb_n 0 0 0 0 0 0 0 summer_out_p summer_out_n
+ summer_ib_sum_e summer_vdd 0 summer

.control
set num_threads=1

* transfer of each stage from the pad, tap 0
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

* supply, common modes at zero input, and differential output resistances from a 1 A probe.
* the ctle's loads at rest give its saturated output, since Rs keeps any dc sweep from the pad
* far from switching its tails fully.
op
let supply = v(vdd) - 0
let ctle_common = (v(ctle_p) + v(ctle_n)) / 2
write ctle_rest.raw supply ctle_common
let level = v(vdd)
set supply = $&level
let level = (v(ctle_p) + v(ctle_n)) / 2
set ctle_common = $&level
let level = (v(gain_p) + v(gain_n)) / 2
set gain_common = $&level
alter iprobe_ctle acmag = 1
ac lin 1 1k 1k
let level = mag(v(ctle_p) - v(ctle_n))
set ctle_resistance = $&level
alter iprobe_ctle acmag = 0
alter iprobe_gain acmag = 1
ac lin 1 1k 1k
let level = mag(v(gain_p) - v(gain_n))
set gain_resistance = $&level
alter iprobe_gain acmag = 0

* chain off, ctle code 0 so that the idle chain converges
alter vdd dc = 0
alter iref dc = 0
alter vctle_code2 dc = 0
let half = $ctle_resistance / 2
alter rgain_source_p = $&half
alter rgain_source_n = $&half
let half = $gain_resistance / 2
alter rsummer_source_p = $&half
alter rsummer_source_n = $&half

* gain stage on at both settings, out to full saturation
alter vgain_supply dc = $supply
alter igain_reference dc = 100u
alter vgain_common dc = $ctle_common
dc vgain_drive -0.8 0.8 0.02
let input = v(gain_in_p) - v(gain_in_n)
let output = v(gain_out_p) - v(gain_out_n)
let output_low = v(gain_low_out_p) - v(gain_low_out_n)
let common = (v(gain_in_p) + v(gain_in_n)) / 2
let resistance = 0 * input + $ctle_resistance
write gain_alone.raw input output output_low common resistance

* summer on instead, out to full saturation
alter vgain_supply dc = 0
alter igain_reference dc = 0
alter vgain_common dc = 0
alter vsummer_supply dc = $supply
alter isummer_reference dc = 100u
alter vsummer_common dc = $gain_common
dc vsummer_drive -1.2 1.2 0.05
let input = v(summer_in_p) - v(summer_in_n)
let output = v(summer_out_p) - v(summer_out_n)
let common = (v(summer_in_p) + v(summer_in_n)) / 2
let resistance = 0 * input + $gain_resistance
write summer_alone.raw input output common resistance
quit 0
.endc
.end
