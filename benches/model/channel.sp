channel pulse responses: bench transmitter, channel, coupling and the receiver input, ac
@includes@

vdd vdd 0 {vdd}

* each channel ends in its own receiver input, with the ctle at code 4 and cal off
* the gain stage outputs carry 20 fF of wire and the two summer inputs as a 30 fF estimate,
* and the bias outputs of the blocks left out see a diode-like 24k load

* 14db channel
xbias_14db ibias_14db ib_ctle_14db ib_gain_14db ib_se_14db ib_so_14db ib_de_14db ib_do_14db ib_ee_14db
+ ib_eo_14db vdd 0 bias
iref_14db vdd ibias_14db 100u
rload_se_14db ib_se_14db 0 24k
rload_so_14db ib_so_14db 0 24k
rload_de_14db ib_de_14db 0 24k
rload_do_14db ib_do_14db 0 24k
rload_ee_14db ib_ee_14db 0 24k
rload_eo_14db ib_eo_14db 0 24k
vtx_p_14db tx_source_p_14db 0 dc 0 ac 0.5
vtx_n_14db tx_source_n_14db 0 dc 0 ac -0.5
rtx_p_14db tx_source_p_14db tx_p_14db 50
rtx_n_14db tx_source_n_14db tx_n_14db 50
ctx_p_14db tx_p_14db 0 200f
ctx_n_14db tx_n_14db 0 200f
xchannel_14db tx_p_14db tx_n_14db rx_p_14db rx_n_14db chan_14db
ccouple_p_14db rx_p_14db pad_p_14db 100n
ccouple_n_14db rx_n_14db pad_n_14db 100n
xpad_14db pad_p_14db pad_n_14db vdd 0 rx_pad
xterm_14db pad_p_14db pad_n_14db vcm_14db vdd 0 rx_term
xctle_14db pad_p_14db pad_n_14db vcm_14db 0 vdd 0 0 ctle_p_14db ctle_n_14db ib_ctle_14db vdd 0 ctle
xgain_14db ctle_p_14db ctle_n_14db gain_p_14db gain_n_14db ib_gain_14db vdd 0 gain_stage
cw_pad_p_14db pad_p_14db 0 10f
cw_pad_n_14db pad_n_14db 0 10f
cw_ctle_p_14db ctle_p_14db 0 10f
cw_ctle_n_14db ctle_n_14db 0 10f
cw_gain_p_14db gain_p_14db 0 50f
cw_gain_n_14db gain_n_14db 0 50f

* 17db channel
xbias_17db ibias_17db ib_ctle_17db ib_gain_17db ib_se_17db ib_so_17db ib_de_17db ib_do_17db ib_ee_17db
+ ib_eo_17db vdd 0 bias
iref_17db vdd ibias_17db 100u
rload_se_17db ib_se_17db 0 24k
rload_so_17db ib_so_17db 0 24k
rload_de_17db ib_de_17db 0 24k
rload_do_17db ib_do_17db 0 24k
rload_ee_17db ib_ee_17db 0 24k
rload_eo_17db ib_eo_17db 0 24k
vtx_p_17db tx_source_p_17db 0 dc 0 ac 0.5
vtx_n_17db tx_source_n_17db 0 dc 0 ac -0.5
rtx_p_17db tx_source_p_17db tx_p_17db 50
rtx_n_17db tx_source_n_17db tx_n_17db 50
ctx_p_17db tx_p_17db 0 200f
ctx_n_17db tx_n_17db 0 200f
xchannel_17db tx_p_17db tx_n_17db rx_p_17db rx_n_17db chan_17db
ccouple_p_17db rx_p_17db pad_p_17db 100n
ccouple_n_17db rx_n_17db pad_n_17db 100n
xpad_17db pad_p_17db pad_n_17db vdd 0 rx_pad
xterm_17db pad_p_17db pad_n_17db vcm_17db vdd 0 rx_term
xctle_17db pad_p_17db pad_n_17db vcm_17db 0 vdd 0 0 ctle_p_17db ctle_n_17db ib_ctle_17db vdd 0 ctle
xgain_17db ctle_p_17db ctle_n_17db gain_p_17db gain_n_17db ib_gain_17db vdd 0 gain_stage
cw_pad_p_17db pad_p_17db 0 10f
cw_pad_n_17db pad_n_17db 0 10f
cw_ctle_p_17db ctle_p_17db 0 10f
cw_ctle_n_17db ctle_n_17db 0 10f
cw_gain_p_17db gain_p_17db 0 50f
cw_gain_n_17db gain_n_17db 0 50f

* 30db channel
xbias_30db ibias_30db ib_ctle_30db ib_gain_30db ib_se_30db ib_so_30db ib_de_30db ib_do_30db ib_ee_30db
+ ib_eo_30db vdd 0 bias
iref_30db vdd ibias_30db 100u
rload_se_30db ib_se_30db 0 24k
rload_so_30db ib_so_30db 0 24k
rload_de_30db ib_de_30db 0 24k
rload_do_30db ib_do_30db 0 24k
rload_ee_30db ib_ee_30db 0 24k
rload_eo_30db ib_eo_30db 0 24k
vtx_p_30db tx_source_p_30db 0 dc 0 ac 0.5
vtx_n_30db tx_source_n_30db 0 dc 0 ac -0.5
rtx_p_30db tx_source_p_30db tx_p_30db 50
rtx_n_30db tx_source_n_30db tx_n_30db 50
ctx_p_30db tx_p_30db 0 200f
ctx_n_30db tx_n_30db 0 200f
xchannel_30db tx_p_30db tx_n_30db rx_p_30db rx_n_30db chan_30db
ccouple_p_30db rx_p_30db pad_p_30db 100n
ccouple_n_30db rx_n_30db pad_n_30db 100n
xpad_30db pad_p_30db pad_n_30db vdd 0 rx_pad
xterm_30db pad_p_30db pad_n_30db vcm_30db vdd 0 rx_term
xctle_30db pad_p_30db pad_n_30db vcm_30db 0 vdd 0 0 ctle_p_30db ctle_n_30db ib_ctle_30db vdd 0 ctle
xgain_30db ctle_p_30db ctle_n_30db gain_p_30db gain_n_30db ib_gain_30db vdd 0 gain_stage
cw_pad_p_30db pad_p_30db 0 10f
cw_pad_n_30db pad_n_30db 0 10f
cw_ctle_p_30db ctle_p_30db 0 10f
cw_ctle_n_30db ctle_n_30db 0 10f
cw_gain_p_30db gain_p_30db 0 50f
cw_gain_n_30db gain_n_30db 0 50f

* exactly the grid of a 2048-point transform at 16 samples a UI (12.5 MHz steps to 12.8 GHz)
.control
set num_threads=1
ac lin 1024 12.5meg 12.8g
let pad_14db = v(pad_p_14db) - v(pad_n_14db)
let pad_17db = v(pad_p_17db) - v(pad_n_17db)
let pad_30db = v(pad_p_30db) - v(pad_n_30db)
write channel.raw pad_14db pad_17db pad_30db

* the gain near dc for the zero bin
ac lin 1 1meg 1meg
let pad_14db = v(pad_p_14db) - v(pad_n_14db)
let pad_17db = v(pad_p_17db) - v(pad_n_17db)
let pad_30db = v(pad_p_30db) - v(pad_n_30db)
write channel_low.raw pad_14db pad_17db pad_30db
quit 0
.endc
.end
