.param vdd=1.8

.subckt rx_pad pad_p pad_n VDD VSS
c1 pad_p VSS 180f
c2 pad_n VSS 230f
r1 pad_p pad_n 20k
.ends

.subckt rx_term in_p in_n vcm VDD VSS
r1 in_p vcm 47
r2 in_n vcm 56
r3 VDD vcm 2k
r4 vcm VSS 6k
c1 vcm VSS 2p
.ends

* g1 makes the input admittance unequal across its diagonal, as the transistors do
.subckt ctle in_p in_n vcm cal code2 code1 code0 out_p out_n ibias VDD VSS
c1 in_p in_n 30f
r1 in_p out_p 3k
r2 in_n out_n 3.6k
c2 out_p VSS 40f
c3 out_n VSS 25f
g1 in_n VSS in_p VSS 0.4m
r3 ibias VSS 10k
.ends

.subckt gain_stage in_p in_n out_p out_n ibias gain_low VDD VSS
r1 in_p out_p 1k
r2 in_n out_n 1.3k
c1 in_p VSS 15f
c2 in_n VSS 22f
r3 out_p VSS 4k
r4 out_n VSS 3k
r5 ibias VSS 12k
.ends

.subckt bias ibias_in ib_ctle ib_gain ib_sum_e ib_sum_o ib_slc_de ib_slc_do ib_slc_ee ib_slc_eo VDD VSS
r1 ibias_in VSS 5k
r2 VDD ib_ctle 30k
r3 VDD ib_gain 30k
r4 VDD ib_sum_e 30k
r5 VDD ib_sum_o 30k
r6 VDD ib_slc_de 30k
r7 VDD ib_slc_do 30k
r8 VDD ib_slc_ee 30k
r9 VDD ib_slc_eo 30k
.ends
