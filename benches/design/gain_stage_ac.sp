gain_stage: both gain settings, ac response and dc transfer, loaded by the even and odd summers
* run from benches/design, with another slicer_corner_*.spice included for another corner
.include slicer_corner_tt.spice
.include ../../build/xschem/gain_stage.spice
.include ../../build/xschem/summer.spice

.param vcm='vdd-0.35'

vvdd vdd 0 {vdd}
vsum vsum 0 {vdd}
vlo lo 0 0
vgain_low gain_low 0 0
ibias vdd ibias 25u
ibias_e vsum ibias_e 25u
ibias_o vsum ibias_o 25u

* differential input about the ctle output level
vcm cm 0 {vcm}
vdiff diff 0 dc 0 ac 1
ein_p in_p cm diff 0 0.5
ein_n in_n cm diff 0 -0.5
xdut in_p in_n out_p out_n ibias gain_low vdd 0 gain_stage

* both summers as the load, tap off
xsum_e out_p out_n lo vsum lo lo lo lo lo lo lo sum_e_p sum_e_n ibias_e vsum 0 summer
xsum_o out_p out_n lo vsum lo lo lo lo lo lo lo sum_o_p sum_o_n ibias_o vsum 0 summer

.control
set num_threads=1

* high gain
op
let supply_v = v(vdd)
set supply = $&supply_v
let current_high_ma = -i(vvdd) * 1e3
let out_cm_high_v = (v(out_p) + v(out_n)) / 2
echo "current_high_ma = $&current_high_ma"
echo "out_cm_high_v = $&out_cm_high_v"

ac dec 40 10meg 40g
let gain = db(v(out_p) - v(out_n))
meas ac gain_high_db find gain at=10meg
let drop = gain - gain_high_db + 3
meas ac f3db_high_hz when drop=0 fall=1

dc vdiff -0.5 0.5 2.5m
let vout = v(out_p) - v(out_n)
let slope = deriv(vout)
meas dc gain_dc_high find slope at=0
let compression = db(abs(vout) / abs(gain_dc_high * v(diff) + 1e-9) + 1e-9)
meas dc input_1db_high_v when compression=-1 cross=last
meas dc output_1db_high_v find vout when compression=-1 cross=last

* low gain
alter vgain_low dc = $supply
op
let current_low_ma = -i(vvdd) * 1e3
let out_cm_low_v = (v(out_p) + v(out_n)) / 2
echo "current_low_ma = $&current_low_ma"
echo "out_cm_low_v = $&out_cm_low_v"

ac dec 40 10meg 40g
let gain = db(v(out_p) - v(out_n))
meas ac gain_low_db find gain at=10meg
let drop = gain - gain_low_db + 3
meas ac f3db_low_hz when drop=0 fall=1

dc vdiff -0.5 0.5 2.5m
let vout = v(out_p) - v(out_n)
let slope = deriv(vout)
meas dc gain_dc_low find slope at=0
let compression = db(abs(vout) / abs(gain_dc_low * v(diff) + 1e-9) + 1e-9)
meas dc input_1db_low_v when compression=-1 cross=last
meas dc output_1db_low_v find vout when compression=-1 cross=last

.endc
.end
