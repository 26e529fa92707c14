front end small-signal responses: ctle at every code, gain stage at both settings and summer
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
xgain ctle_p ctle_n gain_p gain_n ib_gain 0 vdd 0 gain_stage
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

* a second gain stage at low gain on the same ctle outputs, with its own pair of summers. the
* ratio of its output to its input does not depend on the extra load that it puts on the ctle.
* it and its summers take spare 25 uA outputs of the code sweep's bias block, and the slicers
* behind its summers are left out.
xgain_low ctle_p ctle_n low_p low_n ib_de_c vdd vdd 0 gain_stage
xsum_low_even low_p low_n dfb_p dfb_n 0 0 0 0 0 0 0 sum_low_even_p sum_low_even_n ib_se_c vdd 0
+ summer
xsum_low_odd low_p low_n dfb_p dfb_n 0 0 0 0 0 0 0 sum_low_odd_p sum_low_odd_n ib_so_c vdd 0 summer
cw_low_p low_p 0 20f
cw_low_n low_n 0 20f
cw_sum_low_even_p sum_low_even_p 0 10f
cw_sum_low_even_n sum_low_even_n 0 10f
cw_sum_low_odd_p sum_low_odd_p 0 10f
cw_sum_low_odd_n sum_low_odd_n 0 10f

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

* one ctle, with its code set from the control section so that the extracted netlist is loaded
* once, driven through 25 ohm (50 ohm source into its termination) and loaded by a gain stage,
* whose outputs carry 20 fF of wire and the summer inputs as 30 fF
xbias_c ibias_c ib_ctle_c ib_gain_c ib_se_c ib_so_c ib_de_c ib_do_c
+ ib_ee_c ib_eo_c vdd 0 bias
iref_c vdd ibias_c 100u
rload_do_c ib_do_c 0 24k
rload_ee_c ib_ee_c 0 24k
rload_eo_c ib_eo_c 0 24k
vdrive_p_c drive_p_c vcm_c dc 0 ac 0.5
vdrive_n_c drive_n_c vcm_c dc 0 ac -0.5
rdrive_p_c drive_p_c in_p_c 25
rdrive_n_c drive_n_c in_n_c 25
vcm_c vcm_c 0 {0.73*vdd}
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0
xctle_c in_p_c in_n_c vcm_c 0 code2 code1 code0 out_p_c out_n_c ib_ctle_c vdd 0 ctle
xgain_c out_p_c out_n_c gain_p_c gain_n_c ib_gain_c 0 vdd 0 gain_stage
cw_out_p_c out_p_c 0 10f
cw_out_n_c out_n_c 0 10f
cw_gain_p_c gain_p_c 0 50f
cw_gain_n_c gain_n_c 0 50f

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply

* ac1 to ac8 hold codes 0 to 7
foreach n 0 1 2 3 4 5 6 7
  let bit2 = floor($n / 4)
  let bit1 = floor($n / 2) - 2 * bit2
  let bit0 = $n - 2 * floor($n / 2)
  let level2 = bit2 * $supply
  let level1 = bit1 * $supply
  let level0 = bit0 * $supply
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  ac dec 20 1meg 40g
  let ctle_$n = (v(out_p_c) - v(out_n_c)) / (v(in_p_c) - v(in_n_c))
end
let ctle_0 = ac1.ctle_0
let ctle_1 = ac2.ctle_1
let ctle_2 = ac3.ctle_2
let ctle_3 = ac4.ctle_3
let ctle_4 = ac5.ctle_4
let ctle_5 = ac6.ctle_5
let ctle_6 = ac7.ctle_6
let gain_code4 = (v(gain_p) - v(gain_n)) / (v(ctle_p) - v(ctle_n))
let gain_low_code4 = (v(low_p) - v(low_n)) / (v(ctle_p) - v(ctle_n))
let summer_code4 = (v(sum_even_p) - v(sum_even_n)) / (v(gain_p) - v(gain_n))
write frontend_ac.raw ctle_0 ctle_1 ctle_2 ctle_3 ctle_4 ctle_5 ctle_6 ctle_7 gain_code4 gain_low_code4 summer_code4
quit 0
.endc
.end
