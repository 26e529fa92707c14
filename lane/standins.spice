* behavioural stand-ins for the lane bench, never part of the product netlists
* makeflat.lane copies only the subcircuits of the blocks that run as stand-ins

* common parts
.subckt standin_dff d clk q VDD VSS
b_master VSS master i=1m*(1-0.5*(1+tanh(20*(v(clk,VSS)-0.5*v(VDD,VSS)))))*(v(VDD,VSS)*0.5*(1+tanh(20*(v(d,VSS)-0.5*v(VDD,VSS))))-v(master,VSS))
c_master master VSS 5f
b_slave VSS slave i=1m*0.5*(1+tanh(20*(v(clk,VSS)-0.5*v(VDD,VSS))))*(v(VDD,VSS)*0.5*(1+tanh(20*(v(master,VSS)-0.5*v(VDD,VSS))))-v(slave,VSS))
c_slave slave VSS 5f
b_q q VSS v=v(slave,VSS)
.ends standin_dff

.subckt standin_toggle clk q rst VDD VSS
b_master VSS master i=1m*(1-0.5*(1+tanh(20*(v(clk,VSS)-0.5*v(VDD,VSS)))))*(v(VDD,VSS)*(1-0.5*(1+tanh(20*(v(slave,VSS)-0.5*v(VDD,VSS)))))-v(master,VSS))
c_master master VSS 5f
b_slave VSS slave i=1m*(1-0.5*(1+tanh(20*(v(rst,VSS)-0.5*v(VDD,VSS)))))*0.5*(1+tanh(20*(v(clk,VSS)-0.5*v(VDD,VSS))))*(v(VDD,VSS)*0.5*(1+tanh(20*(v(master,VSS)-0.5*v(VDD,VSS))))-v(slave,VSS))
+ -1m*0.5*(1+tanh(20*(v(rst,VSS)-0.5*v(VDD,VSS))))*v(slave,VSS)
c_slave slave VSS 5f
b_q q VSS v=v(slave,VSS)
.ends standin_toggle

.subckt rx_pad pad_p pad_n VDD VSS
* pad estimate plus esd
c_pad_p pad_p VSS 300f
c_pad_n pad_n VSS 300f
.ends rx_pad

.subckt rx_term in_p in_n vcm VDD VSS
r_p in_p vcm 50
r_n in_n vcm 50
b_vcm vcm_source VSS v=0.73*v(VDD,VSS)
r_vcm vcm_source vcm 400
c_vcm vcm VSS 20p
b_supply VDD VSS i=0.75m
.ends rx_term

* fixed zero at 300 MHz, boost rising with the code to about 9 dB at code 7
.subckt ctle in_p in_n vcm cal code[2] code[1] code[0] out_p out_n ibias VDD VSS
c_in_p in_p VSS 30f
c_in_n in_n VSS 30f
r_ibias ibias VSS 30k
b_in input VSS v=(v(cal,VSS) < 0.5*v(VDD,VSS)) ? v(in_p,in_n) : 0
r_zero input low 1k
c_zero low VSS 530f
b_boost boosted VSS v=0.5*(v(input,VSS)+0.25*(4*v(code[2],VSS)+2*v(code[1],VSS)+v(code[0],VSS))/v(VDD,VSS)*(v(input,VSS)-v(low,VSS)))
r_pole boosted out 1k
c_pole out VSS 64f
b_out_p out_p VSS v=v(VDD,VSS)-0.35+0.35*tanh(v(out,VSS)/0.7)
b_out_n out_n VSS v=v(VDD,VSS)-0.35-0.35*tanh(v(out,VSS)/0.7)
b_supply VDD VSS i=3m
.ends ctle

* low gain halves the gain and the output swing, not the input range
.subckt gain_stage in_p in_n out_p out_n ibias gain_low VDD VSS
c_in_p in_p VSS 15f
c_in_n in_n VSS 15f
c_gain_low gain_low VSS 2f
r_ibias ibias VSS 30k
b_scale scale VSS v=1-0.25*(1+tanh(20*(v(gain_low,VSS)-0.5*v(VDD,VSS))))
b_gain gained VSS v=2*v(scale,VSS)*v(in_p,in_n)
r_pole gained out 1k
c_pole out VSS 64f
b_out_p out_p VSS v=v(VDD,VSS)-0.35+0.4*v(scale,VSS)*tanh(v(out,VSS)/(0.8*v(scale,VSS)))
b_out_n out_n VSS v=v(VDD,VSS)-0.35-0.4*v(scale,VSS)*tanh(v(out,VSS)/(0.8*v(scale,VSS)))
b_supply VDD VSS i=2m
.ends gain_stage

.subckt summer in_p in_n dfb_p dfb_n tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0] out_p out_n ibias VDD VSS
c_in_p in_p VSS 10f
c_in_n in_n VSS 10f
r_ibias ibias VSS 30k
b_tap tap VSS v=3.2m*(1-2*v(tap[6],VSS)/v(VDD,VSS))*(32*v(tap[5],VSS)+16*v(tap[4],VSS)+8*v(tap[3],VSS)+4*v(tap[2],VSS)+2*v(tap[1],VSS)+v(tap[0],VSS))/v(VDD,VSS)
b_sum summed VSS v=v(in_p,in_n)-v(tap,VSS)*tanh(v(dfb_p,dfb_n)/0.2)
r_pole summed out 1k
c_pole out VSS 40f
b_out_p out_p VSS v=v(VDD,VSS)-0.35+0.4*tanh(v(out,VSS)/0.8)
b_out_n out_n VSS v=v(VDD,VSS)-0.35-0.4*tanh(v(out,VSS)/0.8)
b_supply VDD VSS i=2m
.ends summer

* samples in a 40 ps window after the rising clock edge and holds until the next one
.subckt slicer in_p in_n clk trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] lvl[6] lvl[5] lvl[4] lvl[3] lvl[2] lvl[1] lvl[0] ibias q qb VDD VSS
c_in_p in_p VSS 10f
c_in_n in_n VSS 10f
c_clk clk VSS 20f
r_ibias ibias VSS 30k
b_threshold threshold VSS v=(2.2m*(1-2*v(trim[5],VSS)/v(VDD,VSS))*(16*v(trim[4],VSS)+8*v(trim[3],VSS)+4*v(trim[2],VSS)+2*v(trim[1],VSS)+v(trim[0],VSS))
+ +3.9m*(64*v(lvl[6],VSS)+32*v(lvl[5],VSS)+16*v(lvl[4],VSS)+8*v(lvl[3],VSS)+4*v(lvl[2],VSS)+2*v(lvl[1],VSS)+v(lvl[0],VSS)))/v(VDD,VSS)
b_clk_copy clk_copy VSS v=v(clk,VSS)
r_clk_delay clk_copy clk_late 1k
c_clk_delay clk_late VSS 40f
b_window VSS held i=1m*0.5*(1+tanh(20*(v(clk,VSS)-0.5*v(VDD,VSS))))*(1-0.5*(1+tanh(20*(v(clk_late,VSS)-0.5*v(VDD,VSS)))))
+ *(v(VDD,VSS)*0.5*(1+tanh((v(in_p,in_n)-v(threshold,VSS))/2m))-v(held,VSS))
c_held held VSS 5f
b_resolve resolved VSS v=v(VDD,VSS)*0.5*(1+tanh(20*(v(held,VSS)-0.5*v(VDD,VSS))))
r_out resolved out 1k
c_out out VSS 80f
b_q q VSS v=v(out,VSS)
b_qb qb VSS v=v(VDD,VSS)-v(out,VSS)
b_supply VDD VSS i=0.15m
.ends slicer

.subckt clk_buf ck_p ck_n clk_even clk_odd VDD VSS
c_in_p ck_p VSS 20f
c_in_n ck_n VSS 20f
b_even even VSS v=v(VDD,VSS)*0.5*(1+tanh(20*(v(ck_p,VSS)-0.5*v(VDD,VSS))))
r_even even even_late 1k
c_even even_late VSS 30f
b_clk_even clk_even VSS v=v(even_late,VSS)
b_odd odd VSS v=v(VDD,VSS)*0.5*(1+tanh(20*(v(ck_n,VSS)-0.5*v(VDD,VSS))))
r_odd odd odd_late 1k
c_odd odd_late VSS 30f
b_clk_odd clk_odd VSS v=v(odd_late,VSS)
b_supply VDD VSS i=2m
.ends clk_buf

.subckt clk_div clk800 clk400 clk200 clk100 rst VDD VSS
c_in clk800 VSS 10f
x400 clk800 clk400 rst VDD VSS standin_toggle
x200 clk400 clk200 rst VDD VSS standin_toggle
b_clk200_b clk200_b VSS v=v(VDD,VSS)-v(clk200,VSS)
x100 clk200_b clk100 rst VDD VSS standin_toggle
b_supply VDD VSS i=0.5m
.ends clk_div

* the word register loads 200 ps after clk200 so that the odd half, which shifts on the
* clk200 edge itself, is captured after its shift
.subckt demux4 din clk800 clk400 clk200 dout[3] dout[2] dout[1] dout[0] VDD VSS
c_din din VSS 5f
b_clk800_b clk800_b VSS v=v(VDD,VSS)-v(clk800,VSS)
x0 din clk800_b stage0 VDD VSS standin_dff
x1 stage0 clk800_b stage1 VDD VSS standin_dff
x2 stage1 clk800_b stage2 VDD VSS standin_dff
x3 stage2 clk800_b stage3 VDD VSS standin_dff
b_word_clock word_clock VSS v=v(clk200,VSS)
r_word_clock word_clock word_clock_late 1k
c_word_clock word_clock_late VSS 200f
b_word_load word_load VSS v=v(VDD,VSS)*0.5*(1+tanh(20*(v(word_clock_late,VSS)-0.5*v(VDD,VSS))))
x_out3 stage0 word_load dout[3] VDD VSS standin_dff
x_out2 stage1 word_load dout[2] VDD VSS standin_dff
x_out1 stage2 word_load dout[1] VDD VSS standin_dff
x_out0 stage3 word_load dout[0] VDD VSS standin_dff
b_supply VDD VSS i=0.3m
.ends demux4

.subckt bias ibias_in ib_ctle ib_gain ib_sum_e ib_sum_o ib_slc_de ib_slc_do ib_slc_ee ib_slc_eo VDD VSS
r_in ibias_in VSS 7k
i_ctle VDD ib_ctle 25u
i_gain VDD ib_gain 25u
i_sum_e VDD ib_sum_e 25u
i_sum_o VDD ib_sum_o 25u
i_slc_de VDD ib_slc_de 25u
i_slc_do VDD ib_slc_do 25u
i_slc_ee VDD ib_slc_ee 25u
i_slc_eo VDD ib_slc_eo 25u
b_supply VDD VSS i=0.1m
.ends bias
