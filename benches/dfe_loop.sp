dfe_loop: half-rate dfe feedback, even data slicer to odd summer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/summer.spice
.include ../build/xschem/slicer.spice
.include ../build/xschem/bias.spice

.param vcm_slicer='vdd-0.37'
.param vcm_summer='vdd-0.35'
.param edge=50p

* supplies and bias
vvdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
iref vdd ibias_in 100u
xbias ibias_in ib_ctle ib_gain ib_sum_e ib_sum_o ib_slc_de ib_slc_do ib_slc_ee ib_slc_eo vdd 0 bias

* 800 MHz clock phases through 50 ohm
vcke cke_src 0 pulse(0 {vdd} {1n-edge/2} {edge} {edge} {625p-edge} 1.25n)
rcke cke_src clk_even 50
vcko cko_src 0 pulse({vdd} 0 {1n-edge/2} {edge} {edge} {625p-edge} 1.25n)
rcko cko_src clk_odd 50

* 30 mV at the even slicer, two decisions of each sign
vsp sp_src 0 pulse({vcm_slicer-15m} {vcm_slicer+15m} 0.5n {edge} {edge} {2.5n-edge} 5n)
rsp sp_src se_p 50
vsn sn_src 0 pulse({vcm_slicer+15m} {vcm_slicer-15m} 0.5n {edge} {edge} {2.5n-edge} 5n)
rsn sn_src se_n 50

* even data slicer
xslc_de se_p se_n clk_even lo lo lo lo lo lo lo lo lo lo lo lo lo ib_slc_de d_even db_even vdd 0 slicer

* demux4 input and wire estimate
cq d_even 0 5f
cqb db_even 0 5f

* odd summer, zero input, tap at full scale
vgp gp_src 0 {vcm_summer}
rgp gp_src so_p 50
vgn gn_src 0 {vcm_summer}
rgn gn_src so_n 50
xsum_o so_p so_n d_even db_even lo hi hi hi hi hi hi out_p out_n ib_sum_o vdd 0 summer

* odd data and error slicers as the summer load
xslc_do out_p out_n clk_odd lo lo lo lo lo lo lo lo lo lo lo lo lo ib_slc_do d_odd db_odd vdd 0 slicer
xslc_eo out_p out_n clk_odd lo lo lo lo lo lo hi lo lo lo lo lo lo ib_slc_eo e_odd eb_odd vdd 0 slicer

.control
set num_threads=1
tran 1p 10.5n 0 2p
let vo = v(out_p) - v(out_n)
let vhalf = v(vdd)[0] / 2

* decision at 6 ns (q rises) and at 8.5 ns (q falls)
meas tran clk_up when v(clk_even)=vhalf rise=1 td=5.8n
meas tran q_up when v(d_even)=vhalf rise=1 td=5.8n
meas tran qb_up when v(db_even)=vhalf fall=1 td=5.8n
meas tran clk_dn when v(clk_even)=vhalf rise=1 td=8.3n
meas tran q_dn when v(d_even)=vhalf fall=1 td=8.3n
meas tran qb_dn when v(db_even)=vhalf rise=1 td=8.3n

* the later of q and qb marks the latched output
let latch_up = (q_up gt qb_up) * q_up + (q_up le qb_up) * qb_up
let latch_dn = (q_dn gt qb_dn) * q_dn + (q_dn le qb_dn) * qb_dn
let ctq_up = latch_up - clk_up
let ctq_dn = latch_dn - clk_dn

* settling to 98% of the tap step
* the final value is taken one clock later, while the odd slicers reset again, and the
* window stops before they evaluate, so that their kickback is not counted as settling
meas tran vo_start_up find vo at=6n
meas tran vo_final_up find vo at=7.8n
meas tran vo_start_dn find vo at=8.5n
meas tran vo_final_dn find vo at=10.3n
let band_up = 0.02 * abs(vo_final_up - vo_start_up)
let band_dn = 0.02 * abs(vo_final_dn - vo_start_dn)
let out_up = (abs(vo - vo_final_up) gt band_up) * (time gt clk_up) * (time lt 6.6n)
let out_dn = (abs(vo - vo_final_dn) gt band_dn) * (time gt clk_dn) * (time lt 9.1n)
let settle_up = vecmax(out_up * time) - latch_up
let settle_dn = vecmax(out_dn * time) - latch_dn

let tap_step_mv = abs(vo_final_up - vo_start_up) * 1e3
let clk_to_q_ps = ((ctq_up gt ctq_dn) * ctq_up + (ctq_up le ctq_dn) * ctq_dn) * 1e12
let settle98_ps = ((settle_up gt settle_dn) * settle_up + (settle_up le settle_dn) * settle_dn) * 1e12
let loop_slack_ps = 625 - clk_to_q_ps - settle98_ps - 10 - 75
print tap_step_mv clk_to_q_ps settle98_ps loop_slack_ps
.endc
.end
