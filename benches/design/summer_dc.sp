summer: dc transfer, tap dac, ac response, loaded by two slicers
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/summer.spice
.include ../../build/xschem/slicer.spice

.param vdd=1.8
.param vcm='vdd-0.35'

vvdd vdd 0 {vdd}
vslc vslc 0 {vdd}
vlo lo 0 0
ibias vdd ibias 25u
ibias_d vslc ibias_d 25u
ibias_e vslc ibias_e 25u

* differential input about the gain stage output level
vcm cm 0 {vcm}
vdiff diff 0 dc 0 ac 1
ein_p in_p cm diff 0 0.5
ein_n in_n cm diff 0 -0.5

* d = +1, tap code from dc sources
vdfb_p dfb_p 0 {vdd}
vdfb_n dfb_n 0 0
vtap6 tap6 0 0
vtap5 tap5 0 0
vtap4 tap4 0 0
vtap3 tap3 0 0
vtap2 tap2 0 0
vtap1 tap1 0 0
vtap0 tap0 0 0
xdut in_p in_n dfb_p dfb_n tap6 tap5 tap4 tap3 tap2 tap1 tap0 out_p out_n ibias vdd 0 summer

* data and error slicers as the load, clock held low
xslc_d out_p out_n lo lo lo lo lo lo lo lo lo lo lo lo lo lo ibias_d q_d qb_d vslc 0 slicer
xslc_e out_p out_n lo lo lo lo lo lo lo lo lo lo lo lo lo lo ibias_e q_e qb_e vslc 0 slicer

.control
set num_threads=1

* operating point at tap 0
op
let current_ma = -i(vvdd) * 1e3
let cm_drop = v(vdd) - (v(out_p) + v(out_n)) / 2
print current_ma cm_drop

* tap lsb and full scale of each sign
alter vtap0 dc=$&vdd
op
let lsb_mv = -(v(out_p) - v(out_n)) * 1e3
print lsb_mv
alter vtap5 dc=$&vdd
alter vtap4 dc=$&vdd
alter vtap3 dc=$&vdd
alter vtap2 dc=$&vdd
alter vtap1 dc=$&vdd
op
let tap_full_mv = -(v(out_p) - v(out_n)) * 1e3
let cm_drop_full = v(vdd) - (v(out_p) + v(out_n)) / 2
print tap_full_mv cm_drop_full
alter vtap6 dc=$&vdd
op
let tap_neg_full_mv = -(v(out_p) - v(out_n)) * 1e3
print tap_neg_full_mv
alter vtap6 dc=0
alter vtap5 dc=0
alter vtap4 dc=0
alter vtap3 dc=0
alter vtap2 dc=0
alter vtap1 dc=0
alter vtap0 dc=0

* small-signal response
ac dec 40 10meg 40g
let gain = db(v(out_p) - v(out_n))
meas ac gain_db find gain at=10meg
let drop = gain - gain_db + 3
meas ac f3db_hz when drop=0 fall=1

* large-signal transfer, 1 dB compression point
dc vdiff -0.8 0.8 5m
let vout = v(out_p) - v(out_n)
let slope = deriv(vout)
meas dc gain_dc find slope at=0
let compression = db(abs(vout) / abs(gain_dc * v(diff) + 1e-9) + 1e-9)
meas dc compression_045_db find compression at=0.45
meas dc linear_v when compression=-1 cross=last
.endc
.end
