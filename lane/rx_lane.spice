.subckt rx_lane pad_p pad_n ck_p ck_n rst ibias_in cal gain_low ctle_code2 ctle_code1 ctle_code0
+ dfe_tap6 dfe_tap5 dfe_tap4 dfe_tap3 dfe_tap2 dfe_tap1 dfe_tap0 dlev6 dlev5 dlev4 dlev3 dlev2 dlev1
+ dlev0 trim_d_even5 trim_d_even4 trim_d_even3 trim_d_even2 trim_d_even1 trim_d_even0 trim_d_odd5
+ trim_d_odd4 trim_d_odd3 trim_d_odd2 trim_d_odd1 trim_d_odd0 trim_e_even5 trim_e_even4 trim_e_even3
+ trim_e_even2 trim_e_even1 trim_e_even0 trim_e_odd5 trim_e_odd4 trim_e_odd3 trim_e_odd2 trim_e_odd1
+ trim_e_odd0 rx_data7 rx_data6 rx_data5 rx_data4 rx_data3 rx_data2 rx_data1 rx_data0 rx_err7
+ rx_err6 rx_err5 rx_err4 rx_err3 rx_err2 rx_err1 rx_err0 clk100 VDD VSS

* clocks
xbuf ck_p ck_n clk_even clk_odd VDD VSS clk_buf
xdiv clk_even clk400 clk200 clk100 rst VDD VSS clk_div

xafe pad_p pad_n clk_even clk_odd ibias_in cal gain_low ctle_code2 ctle_code1 ctle_code0 dfe_tap6
+ dfe_tap5 dfe_tap4 dfe_tap3 dfe_tap2 dfe_tap1 dfe_tap0 dlev6 dlev5 dlev4 dlev3 dlev2 dlev1 dlev0
+ trim_d_even5 trim_d_even4 trim_d_even3 trim_d_even2 trim_d_even1 trim_d_even0 trim_d_odd5
+ trim_d_odd4 trim_d_odd3 trim_d_odd2 trim_d_odd1 trim_d_odd0 trim_e_even5 trim_e_even4 trim_e_even3
+ trim_e_even2 trim_e_even1 trim_e_even0 trim_e_odd5 trim_e_odd4 trim_e_odd3 trim_e_odd2 trim_e_odd1
+ trim_e_odd0 data_even data_even_b data_odd data_odd_b error_even error_even_b error_odd
+ error_odd_b VDD VSS rx_afe

* word map: rx_data[2k] is even bit k, rx_data[2k+1] the odd bit after it
xdemux_data_even data_even clk_even clk400 clk200 rx_data6 rx_data4 rx_data2 rx_data0 VDD VSS demux4
xdemux_data_odd data_odd clk_odd clk400 clk200 rx_data7 rx_data5 rx_data3 rx_data1 VDD VSS demux4
xdemux_error_even error_even clk_even clk400 clk200 rx_err6 rx_err4 rx_err2 rx_err0 VDD VSS demux4
xdemux_error_odd error_odd clk_odd clk400 clk200 rx_err7 rx_err5 rx_err3 rx_err1 VDD VSS demux4

* wire estimates
cw_clk_even clk_even VSS 40f
cw_clk_odd clk_odd VSS 40f
cw_clk400 clk400 VSS 20f
cw_clk200 clk200 VSS 20f
.ends rx_lane
