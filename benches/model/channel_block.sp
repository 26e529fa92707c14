
* @name@ channel
xbias_@name@ ibias_@name@ ib_ctle_@name@ ib_gain_@name@ ib_se_@name@ ib_so_@name@ ib_de_@name@ ib_do_@name@ ib_ee_@name@
+ ib_eo_@name@ vdd 0 bias
iref_@name@ vdd ibias_@name@ 100u
rload_se_@name@ ib_se_@name@ 0 24k
rload_so_@name@ ib_so_@name@ 0 24k
rload_de_@name@ ib_de_@name@ 0 24k
rload_do_@name@ ib_do_@name@ 0 24k
rload_ee_@name@ ib_ee_@name@ 0 24k
rload_eo_@name@ ib_eo_@name@ 0 24k
vtx_p_@name@ tx_source_p_@name@ 0 dc 0 ac 0.5
vtx_n_@name@ tx_source_n_@name@ 0 dc 0 ac -0.5
rtx_p_@name@ tx_source_p_@name@ tx_p_@name@ 50
rtx_n_@name@ tx_source_n_@name@ tx_n_@name@ 50
ctx_p_@name@ tx_p_@name@ 0 200f
ctx_n_@name@ tx_n_@name@ 0 200f
xchannel_@name@ tx_p_@name@ tx_n_@name@ rx_p_@name@ rx_n_@name@ @subckt@
ccouple_p_@name@ rx_p_@name@ pad_p_@name@ 100n
ccouple_n_@name@ rx_n_@name@ pad_n_@name@ 100n
xpad_@name@ pad_p_@name@ pad_n_@name@ vdd 0 rx_pad
xterm_@name@ pad_p_@name@ pad_n_@name@ vcm_@name@ vdd 0 rx_term
xctle_@name@ pad_p_@name@ pad_n_@name@ vcm_@name@ 0 vdd 0 0 ctle_p_@name@ ctle_n_@name@ ib_ctle_@name@ vdd 0 ctle
xgain_@name@ ctle_p_@name@ ctle_n_@name@ gain_p_@name@ gain_n_@name@ ib_gain_@name@ 0 vdd 0 gain_stage
cw_pad_p_@name@ pad_p_@name@ 0 10f
cw_pad_n_@name@ pad_n_@name@ 0 10f
cw_ctle_p_@name@ ctle_p_@name@ 0 10f
cw_ctle_n_@name@ ctle_n_@name@ 0 10f
cw_gain_p_@name@ gain_p_@name@ 0 50f
cw_gain_n_@name@ gain_n_@name@ 0 50f
