bias: output currents against the consumer pin voltage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/bias.spice

.param vdd=1.8

vvdd vdd 0 {vdd}
iref vdd ibias_in 100u

* consumer pins held at 0.75 V, ib_ctle swept
vctle ib_ctle 0 0.75
vgain ib_gain 0 0.75
vsum_e ib_sum_e 0 0.75
vsum_o ib_sum_o 0 0.75
vslc_de ib_slc_de 0 0.75
vslc_do ib_slc_do 0 0.75
vslc_ee ib_slc_ee 0 0.75
vslc_eo ib_slc_eo 0 0.75
xdut ibias_in ib_ctle ib_gain ib_sum_e ib_sum_o ib_slc_de ib_slc_do ib_slc_ee ib_slc_eo vdd 0 bias

.control
set num_threads=1
op
let current_ma = -i(vvdd) * 1e3
print current_ma

dc vctle 0.5 1.0 0.05
let iout = i(vctle) * 1e6
let iout_min_ua = vecmin(iout)
let iout_max_ua = vecmax(iout)
let spread_pct = 100 * (iout_max_ua - iout_min_ua) / 25
print iout_min_ua iout_max_ua spread_pct
.endc
.end
