front end small-signal responses: ctle at every code, gain stage and summer
@includes@

vdd vdd 0 {vdd}
iref vdd ibias_in 100u
xbias ibias_in ib_ctle ib_gain ib_sum_e ib_sum_o ib_slc_de ib_slc_do ib_slc_ee ib_slc_eo vdd 0 bias

* gain stage and summers in the chain of the lane at ctle code 4, from a floating source of
* 50 ohm a side, so the termination sets the common mode
vsource source_p source_n dc 0 ac 1
rsource_p source_p pad_p 50
rsource_n source_n pad_n 50

* feedback decision +1 on both summers
vdfb_p dfb_p 0 {vdd}
vdfb_n dfb_n 0 0

xpad pad_p pad_n vdd 0 rx_pad
xterm pad_p pad_n vcm vdd 0 rx_term
xctle pad_p pad_n vcm 0 vdd 0 0 ctle_p ctle_n ib_ctle vdd 0 ctle
xgain ctle_p ctle_n gain_p gain_n ib_gain vdd 0 gain_stage
xsum_even gain_p gain_n dfb_p dfb_n 0 0 0 0 0 0 0 sum_even_p sum_even_n ib_sum_e vdd 0 summer
xsum_odd gain_p gain_n dfb_p dfb_n 0 0 0 0 0 0 0 sum_odd_p sum_odd_n ib_sum_o vdd 0 summer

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

* slicers in reset, clock held low through 50 ohm
vclock clock_source 0 0
rclock clock_source clock 50
xslice_data_even sum_even_p sum_even_n clock 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_slc_de data_even data_even_b
+ vdd 0 slicer
xslice_error_even sum_even_p sum_even_n clock 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_slc_ee error_even
+ error_even_b vdd 0 slicer
xslice_data_odd sum_odd_p sum_odd_n clock 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_slc_do data_odd data_odd_b
+ vdd 0 slicer
xslice_error_odd sum_odd_p sum_odd_n clock 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_slc_eo error_odd error_odd_b
+ vdd 0 slicer
cw_data_even data_even 0 15f
cw_data_even_b data_even_b 0 15f
cw_data_odd data_odd 0 15f
cw_data_odd_b data_odd_b 0 15f
cw_error_even error_even 0 5f
cw_error_odd error_odd 0 5f

* start the level dac regulation loops near their level, so each op skips gmin stepping
.nodeset v(xslice_data_even.vg)=0.56 v(xslice_error_even.vg)=0.56 v(xslice_data_odd.vg)=0.56
+ v(xslice_error_odd.vg)=0.56

* one ctle a code, driven through 25 ohm (50 ohm source into its termination) and loaded
* by a gain stage, whose outputs carry 20 fF of wire and the summer inputs as 30 fF

* ctle at code 0
xbias_0 ibias_0 ib_ctle_0 ib_gain_0 ib_se_0 ib_so_0 ib_de_0 ib_do_0
+ ib_ee_0 ib_eo_0 vdd 0 bias
iref_0 vdd ibias_0 100u
rload_se_0 ib_se_0 0 24k
rload_so_0 ib_so_0 0 24k
rload_de_0 ib_de_0 0 24k
rload_do_0 ib_do_0 0 24k
rload_ee_0 ib_ee_0 0 24k
rload_eo_0 ib_eo_0 0 24k
vdrive_p_0 drive_p_0 vcm_0 dc 0 ac 0.5
vdrive_n_0 drive_n_0 vcm_0 dc 0 ac -0.5
rdrive_p_0 drive_p_0 in_p_0 25
rdrive_n_0 drive_n_0 in_n_0 25
vcm_0 vcm_0 0 {0.73*vdd}
xctle_0 in_p_0 in_n_0 vcm_0 0 0 0 0 out_p_0 out_n_0 ib_ctle_0 vdd 0 ctle
xgain_0 out_p_0 out_n_0 gain_p_0 gain_n_0 ib_gain_0 vdd 0 gain_stage
cw_out_p_0 out_p_0 0 10f
cw_out_n_0 out_n_0 0 10f
cw_gain_p_0 gain_p_0 0 50f
cw_gain_n_0 gain_n_0 0 50f

* ctle at code 1
xbias_1 ibias_1 ib_ctle_1 ib_gain_1 ib_se_1 ib_so_1 ib_de_1 ib_do_1
+ ib_ee_1 ib_eo_1 vdd 0 bias
iref_1 vdd ibias_1 100u
rload_se_1 ib_se_1 0 24k
rload_so_1 ib_so_1 0 24k
rload_de_1 ib_de_1 0 24k
rload_do_1 ib_do_1 0 24k
rload_ee_1 ib_ee_1 0 24k
rload_eo_1 ib_eo_1 0 24k
vdrive_p_1 drive_p_1 vcm_1 dc 0 ac 0.5
vdrive_n_1 drive_n_1 vcm_1 dc 0 ac -0.5
rdrive_p_1 drive_p_1 in_p_1 25
rdrive_n_1 drive_n_1 in_n_1 25
vcm_1 vcm_1 0 {0.73*vdd}
xctle_1 in_p_1 in_n_1 vcm_1 0 0 0 vdd out_p_1 out_n_1 ib_ctle_1 vdd 0 ctle
xgain_1 out_p_1 out_n_1 gain_p_1 gain_n_1 ib_gain_1 vdd 0 gain_stage
cw_out_p_1 out_p_1 0 10f
cw_out_n_1 out_n_1 0 10f
cw_gain_p_1 gain_p_1 0 50f
cw_gain_n_1 gain_n_1 0 50f

* ctle at code 2
xbias_2 ibias_2 ib_ctle_2 ib_gain_2 ib_se_2 ib_so_2 ib_de_2 ib_do_2
+ ib_ee_2 ib_eo_2 vdd 0 bias
iref_2 vdd ibias_2 100u
rload_se_2 ib_se_2 0 24k
rload_so_2 ib_so_2 0 24k
rload_de_2 ib_de_2 0 24k
rload_do_2 ib_do_2 0 24k
rload_ee_2 ib_ee_2 0 24k
rload_eo_2 ib_eo_2 0 24k
vdrive_p_2 drive_p_2 vcm_2 dc 0 ac 0.5
vdrive_n_2 drive_n_2 vcm_2 dc 0 ac -0.5
rdrive_p_2 drive_p_2 in_p_2 25
rdrive_n_2 drive_n_2 in_n_2 25
vcm_2 vcm_2 0 {0.73*vdd}
xctle_2 in_p_2 in_n_2 vcm_2 0 0 vdd 0 out_p_2 out_n_2 ib_ctle_2 vdd 0 ctle
xgain_2 out_p_2 out_n_2 gain_p_2 gain_n_2 ib_gain_2 vdd 0 gain_stage
cw_out_p_2 out_p_2 0 10f
cw_out_n_2 out_n_2 0 10f
cw_gain_p_2 gain_p_2 0 50f
cw_gain_n_2 gain_n_2 0 50f

* ctle at code 3
xbias_3 ibias_3 ib_ctle_3 ib_gain_3 ib_se_3 ib_so_3 ib_de_3 ib_do_3
+ ib_ee_3 ib_eo_3 vdd 0 bias
iref_3 vdd ibias_3 100u
rload_se_3 ib_se_3 0 24k
rload_so_3 ib_so_3 0 24k
rload_de_3 ib_de_3 0 24k
rload_do_3 ib_do_3 0 24k
rload_ee_3 ib_ee_3 0 24k
rload_eo_3 ib_eo_3 0 24k
vdrive_p_3 drive_p_3 vcm_3 dc 0 ac 0.5
vdrive_n_3 drive_n_3 vcm_3 dc 0 ac -0.5
rdrive_p_3 drive_p_3 in_p_3 25
rdrive_n_3 drive_n_3 in_n_3 25
vcm_3 vcm_3 0 {0.73*vdd}
xctle_3 in_p_3 in_n_3 vcm_3 0 0 vdd vdd out_p_3 out_n_3 ib_ctle_3 vdd 0 ctle
xgain_3 out_p_3 out_n_3 gain_p_3 gain_n_3 ib_gain_3 vdd 0 gain_stage
cw_out_p_3 out_p_3 0 10f
cw_out_n_3 out_n_3 0 10f
cw_gain_p_3 gain_p_3 0 50f
cw_gain_n_3 gain_n_3 0 50f

* ctle at code 4
xbias_4 ibias_4 ib_ctle_4 ib_gain_4 ib_se_4 ib_so_4 ib_de_4 ib_do_4
+ ib_ee_4 ib_eo_4 vdd 0 bias
iref_4 vdd ibias_4 100u
rload_se_4 ib_se_4 0 24k
rload_so_4 ib_so_4 0 24k
rload_de_4 ib_de_4 0 24k
rload_do_4 ib_do_4 0 24k
rload_ee_4 ib_ee_4 0 24k
rload_eo_4 ib_eo_4 0 24k
vdrive_p_4 drive_p_4 vcm_4 dc 0 ac 0.5
vdrive_n_4 drive_n_4 vcm_4 dc 0 ac -0.5
rdrive_p_4 drive_p_4 in_p_4 25
rdrive_n_4 drive_n_4 in_n_4 25
vcm_4 vcm_4 0 {0.73*vdd}
xctle_4 in_p_4 in_n_4 vcm_4 0 vdd 0 0 out_p_4 out_n_4 ib_ctle_4 vdd 0 ctle
xgain_4 out_p_4 out_n_4 gain_p_4 gain_n_4 ib_gain_4 vdd 0 gain_stage
cw_out_p_4 out_p_4 0 10f
cw_out_n_4 out_n_4 0 10f
cw_gain_p_4 gain_p_4 0 50f
cw_gain_n_4 gain_n_4 0 50f

* ctle at code 5
xbias_5 ibias_5 ib_ctle_5 ib_gain_5 ib_se_5 ib_so_5 ib_de_5 ib_do_5
+ ib_ee_5 ib_eo_5 vdd 0 bias
iref_5 vdd ibias_5 100u
rload_se_5 ib_se_5 0 24k
rload_so_5 ib_so_5 0 24k
rload_de_5 ib_de_5 0 24k
rload_do_5 ib_do_5 0 24k
rload_ee_5 ib_ee_5 0 24k
rload_eo_5 ib_eo_5 0 24k
vdrive_p_5 drive_p_5 vcm_5 dc 0 ac 0.5
vdrive_n_5 drive_n_5 vcm_5 dc 0 ac -0.5
rdrive_p_5 drive_p_5 in_p_5 25
rdrive_n_5 drive_n_5 in_n_5 25
vcm_5 vcm_5 0 {0.73*vdd}
xctle_5 in_p_5 in_n_5 vcm_5 0 vdd 0 vdd out_p_5 out_n_5 ib_ctle_5 vdd 0 ctle
xgain_5 out_p_5 out_n_5 gain_p_5 gain_n_5 ib_gain_5 vdd 0 gain_stage
cw_out_p_5 out_p_5 0 10f
cw_out_n_5 out_n_5 0 10f
cw_gain_p_5 gain_p_5 0 50f
cw_gain_n_5 gain_n_5 0 50f

* ctle at code 6
xbias_6 ibias_6 ib_ctle_6 ib_gain_6 ib_se_6 ib_so_6 ib_de_6 ib_do_6
+ ib_ee_6 ib_eo_6 vdd 0 bias
iref_6 vdd ibias_6 100u
rload_se_6 ib_se_6 0 24k
rload_so_6 ib_so_6 0 24k
rload_de_6 ib_de_6 0 24k
rload_do_6 ib_do_6 0 24k
rload_ee_6 ib_ee_6 0 24k
rload_eo_6 ib_eo_6 0 24k
vdrive_p_6 drive_p_6 vcm_6 dc 0 ac 0.5
vdrive_n_6 drive_n_6 vcm_6 dc 0 ac -0.5
rdrive_p_6 drive_p_6 in_p_6 25
rdrive_n_6 drive_n_6 in_n_6 25
vcm_6 vcm_6 0 {0.73*vdd}
xctle_6 in_p_6 in_n_6 vcm_6 0 vdd vdd 0 out_p_6 out_n_6 ib_ctle_6 vdd 0 ctle
xgain_6 out_p_6 out_n_6 gain_p_6 gain_n_6 ib_gain_6 vdd 0 gain_stage
cw_out_p_6 out_p_6 0 10f
cw_out_n_6 out_n_6 0 10f
cw_gain_p_6 gain_p_6 0 50f
cw_gain_n_6 gain_n_6 0 50f

* ctle at code 7
xbias_7 ibias_7 ib_ctle_7 ib_gain_7 ib_se_7 ib_so_7 ib_de_7 ib_do_7
+ ib_ee_7 ib_eo_7 vdd 0 bias
iref_7 vdd ibias_7 100u
rload_se_7 ib_se_7 0 24k
rload_so_7 ib_so_7 0 24k
rload_de_7 ib_de_7 0 24k
rload_do_7 ib_do_7 0 24k
rload_ee_7 ib_ee_7 0 24k
rload_eo_7 ib_eo_7 0 24k
vdrive_p_7 drive_p_7 vcm_7 dc 0 ac 0.5
vdrive_n_7 drive_n_7 vcm_7 dc 0 ac -0.5
rdrive_p_7 drive_p_7 in_p_7 25
rdrive_n_7 drive_n_7 in_n_7 25
vcm_7 vcm_7 0 {0.73*vdd}
xctle_7 in_p_7 in_n_7 vcm_7 0 vdd vdd vdd out_p_7 out_n_7 ib_ctle_7 vdd 0 ctle
xgain_7 out_p_7 out_n_7 gain_p_7 gain_n_7 ib_gain_7 vdd 0 gain_stage
cw_out_p_7 out_p_7 0 10f
cw_out_n_7 out_n_7 0 10f
cw_gain_p_7 gain_p_7 0 50f
cw_gain_n_7 gain_n_7 0 50f

.control
set num_threads=1
ac dec 20 1meg 40g
let ctle_0 = (v(out_p_0) - v(out_n_0)) / (v(in_p_0) - v(in_n_0))
let ctle_1 = (v(out_p_1) - v(out_n_1)) / (v(in_p_1) - v(in_n_1))
let ctle_2 = (v(out_p_2) - v(out_n_2)) / (v(in_p_2) - v(in_n_2))
let ctle_3 = (v(out_p_3) - v(out_n_3)) / (v(in_p_3) - v(in_n_3))
let ctle_4 = (v(out_p_4) - v(out_n_4)) / (v(in_p_4) - v(in_n_4))
let ctle_5 = (v(out_p_5) - v(out_n_5)) / (v(in_p_5) - v(in_n_5))
let ctle_6 = (v(out_p_6) - v(out_n_6)) / (v(in_p_6) - v(in_n_6))
let ctle_7 = (v(out_p_7) - v(out_n_7)) / (v(in_p_7) - v(in_n_7))
let gain_code4 = (v(gain_p) - v(gain_n)) / (v(ctle_p) - v(ctle_n))
let summer_code4 = (v(sum_even_p) - v(sum_even_n)) / (v(gain_p) - v(gain_n))
write frontend_ac.raw ctle_0 ctle_1 ctle_2 ctle_3 ctle_4 ctle_5 ctle_6 ctle_7 gain_code4 summer_code4
quit 0
.endc
.end
