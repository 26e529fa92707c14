ladder channel and stand-in receiver input in one circuit, ac
@includes@

vdd vdd 0 {vdd}
xbias ibias ib_ctle ib_gain ib_se ib_so ib_de ib_do ib_ee ib_eo vdd 0 bias
iref vdd ibias 100u
rload_se ib_se 0 24k
rload_so ib_so 0 24k
rload_de ib_de 0 24k
rload_do ib_do 0 24k
rload_ee ib_ee 0 24k
rload_eo ib_eo 0 24k
vtx_p tx_source_p 0 dc 0 ac 0.5
vtx_n tx_source_n 0 dc 0 ac -0.5
rtx_p tx_source_p tx_p 50
rtx_n tx_source_n tx_n 50
ctx_p tx_p 0 200f
ctx_n tx_n 0 200f
xchannel tx_p tx_n rx_p rx_n ladder
ccouple_p rx_p pad_p 100n
ccouple_n rx_n pad_n 100n
xpad pad_p pad_n vdd 0 rx_pad
xterm pad_p pad_n vcm vdd 0 rx_term
xctle pad_p pad_n vcm 0 vdd 0 0 ctle_p ctle_n ib_ctle vdd 0 ctle
xgain ctle_p ctle_n gain_p gain_n ib_gain 0 vdd 0 gain_stage
cw_pad_p pad_p 0 10f
cw_pad_n pad_n 0 10f
cw_ctle_p ctle_p 0 10f
cw_ctle_n ctle_n 0 10f
cw_gain_p gain_p 0 50f
cw_gain_n gain_n 0 50f

.control
set num_threads=1
ac lin 1024 12.5meg 12.8g
let pad = v(pad_p) - v(pad_n)
write combined.raw pad
ac lin 1 1meg 1meg
let pad = v(pad_p) - v(pad_n)
write combined_low.raw pad
quit 0
.endc
.end
