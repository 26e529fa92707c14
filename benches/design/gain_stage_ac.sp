gain_stage: ac response and dc transfer, loaded by the even and odd summers
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/gain_stage.spice
.include ../../build/xschem/summer.spice

.param vdd=1.8
.param vcm='vdd-0.35'

vvdd vdd 0 {vdd}
vsum vsum 0 {vdd}
vlo lo 0 0
ibias vdd ibias 25u
ibias_e vsum ibias_e 25u
ibias_o vsum ibias_o 25u

* differential input about the ctle output level
vcm cm 0 {vcm}
vdiff diff 0 dc 0 ac 1
ein_p in_p cm diff 0 0.5
ein_n in_n cm diff 0 -0.5
xdut in_p in_n out_p out_n ibias vdd 0 gain_stage

* both summers as the load, tap off
xsum_e out_p out_n lo vsum lo lo lo lo lo lo lo sum_e_p sum_e_n ibias_e vsum 0 summer
xsum_o out_p out_n lo vsum lo lo lo lo lo lo lo sum_o_p sum_o_n ibias_o vsum 0 summer

.control
set num_threads=1
op
let current_ma = -i(vvdd) * 1e3
let cm_drop = v(vdd) - (v(out_p) + v(out_n)) / 2
print current_ma cm_drop

ac dec 40 10meg 40g
let gain = db(v(out_p) - v(out_n))
meas ac gain_db find gain at=10meg
let drop = gain - gain_db + 3
meas ac f3db_hz when drop=0 fall=1

dc vdiff -0.5 0.5 2.5m
let vout = v(out_p) - v(out_n)
let slope = deriv(vout)
meas dc gain_dc find slope at=0
let compression = db(abs(vout) / abs(gain_dc * v(diff) + 1e-9) + 1e-9)
meas dc compression_0225_db find compression at=0.225
meas dc linear_v when compression=-1 cross=last
.endc
.end
