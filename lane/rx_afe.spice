.subckt rx_afe pad_p pad_n clk_even clk_odd ibias_in cal gain_low ctle_code2 ctle_code1 ctle_code0
+ dfe_tap6 dfe_tap5 dfe_tap4 dfe_tap3 dfe_tap2 dfe_tap1 dfe_tap0 dlev6 dlev5 dlev4 dlev3 dlev2 dlev1
+ dlev0 trim_d_even5 trim_d_even4 trim_d_even3 trim_d_even2 trim_d_even1 trim_d_even0 trim_d_odd5
+ trim_d_odd4 trim_d_odd3 trim_d_odd2 trim_d_odd1 trim_d_odd0 trim_e_even5 trim_e_even4 trim_e_even3
+ trim_e_even2 trim_e_even1 trim_e_even0 trim_e_odd5 trim_e_odd4 trim_e_odd3 trim_e_odd2 trim_e_odd1
+ trim_e_odd0 data_even data_even_b data_odd data_odd_b error_even error_even_b error_odd
+ error_odd_b VDD VSS

* input
xpad pad_p pad_n VDD VSS rx_pad
xterm pad_p pad_n vcm VDD VSS rx_term
xctle pad_p pad_n vcm cal ctle_code2 ctle_code1 ctle_code0 ctle_p ctle_n ib_ctle VDD VSS ctle
xgain ctle_p ctle_n gain_p gain_n ib_gain gain_low VDD VSS gain_stage

* half-rate summers, each fed back by the other half's data decision
xsum_even gain_p gain_n data_odd data_odd_b dfe_tap6 dfe_tap5 dfe_tap4 dfe_tap3 dfe_tap2 dfe_tap1
+ dfe_tap0 sum_even_p sum_even_n ib_sum_e VDD VSS summer
xsum_odd gain_p gain_n data_even data_even_b dfe_tap6 dfe_tap5 dfe_tap4 dfe_tap3 dfe_tap2 dfe_tap1
+ dfe_tap0 sum_odd_p sum_odd_n ib_sum_o VDD VSS summer

* slicers
xslice_data_even sum_even_p sum_even_n clk_even trim_d_even5 trim_d_even4 trim_d_even3 trim_d_even2
+ trim_d_even1 trim_d_even0 VSS VSS VSS VSS VSS VSS VSS ib_slc_de data_even data_even_b VDD VSS
+ slicer
xslice_data_odd sum_odd_p sum_odd_n clk_odd trim_d_odd5 trim_d_odd4 trim_d_odd3 trim_d_odd2
+ trim_d_odd1 trim_d_odd0 VSS VSS VSS VSS VSS VSS VSS ib_slc_do data_odd data_odd_b VDD VSS slicer
xslice_error_even sum_even_p sum_even_n clk_even trim_e_even5 trim_e_even4 trim_e_even3 trim_e_even2
+ trim_e_even1 trim_e_even0 dlev6 dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 ib_slc_ee error_even
+ error_even_b VDD VSS slicer
xslice_error_odd sum_odd_p sum_odd_n clk_odd trim_e_odd5 trim_e_odd4 trim_e_odd3 trim_e_odd2
+ trim_e_odd1 trim_e_odd0 dlev6 dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 ib_slc_eo error_odd error_odd_b
+ VDD VSS slicer

xbias ibias_in ib_ctle ib_gain ib_sum_e ib_sum_o ib_slc_de ib_slc_do ib_slc_ee ib_slc_eo VDD VSS
+ bias

* wire estimates
cw_pad_p pad_p VSS 10f
cw_pad_n pad_n VSS 10f
cw_ctle_p ctle_p VSS 10f
cw_ctle_n ctle_n VSS 10f
cw_gain_p gain_p VSS 20f
cw_gain_n gain_n VSS 20f
cw_sum_even_p sum_even_p VSS 10f
cw_sum_even_n sum_even_n VSS 10f
cw_sum_odd_p sum_odd_p VSS 10f
cw_sum_odd_n sum_odd_n VSS 10f
cw_data_even data_even VSS 15f
cw_data_even_b data_even_b VSS 15f
cw_data_odd data_odd VSS 15f
cw_data_odd_b data_odd_b VSS 15f
cw_error_even error_even VSS 5f
cw_error_odd error_odd VSS 5f
.ends rx_afe
