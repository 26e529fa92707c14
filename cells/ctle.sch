v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=in_p}
C {iopin.sym} -900 -350 0 0 {name=p2 lab=in_n}
C {iopin.sym} -900 -300 0 0 {name=p3 lab=vcm}
C {ipin.sym} -900 -250 0 0 {name=p4 lab=cal}
C {ipin.sym} -900 -200 0 0 {name=p5 lab=code[2]}
C {ipin.sym} -900 -150 0 0 {name=p6 lab=code[1]}
C {ipin.sym} -900 -100 0 0 {name=p7 lab=code[0]}
C {opin.sym} -900 -50 0 0 {name=p8 lab=out_p}
C {opin.sym} -900 0 0 0 {name=p9 lab=out_n}
C {ipin.sym} -900 50 0 0 {name=p10 lab=ibias}
C {iopin.sym} -900 100 0 0 {name=p11 lab=VDD}
C {iopin.sym} -900 150 0 0 {name=p12 lab=VSS}
T {minimum inverter, static control} -555 -410 0 0 0.20 0.20 {}
T {series switch, small against the gate} -305 -410 0 0 0.20 0.20 {}
T {pmos carries the 1.25 V common mode} -305 -260 0 0 0.20 0.20 {}
T {shunt to vcm, dc only} -55 -410 0 0 0.20 0.20 {}
T {lvt for headroom, wide for the gm that sets k} 295 40 0 0 0.20 0.20 {}
T {load, out common mode VDD - 0.35 V} 315 -160 0 0 0.20 0.20 {}
T {rs alone at codes 6 and 7} 495 190 0 0 0.20 0.20 {}
T {25 uA reference} -155 440 0 0 0.20 0.20 {}
T {x62 for 1.5 mA, vdsat below 0.15 V} 295 440 0 0 0.20 0.20 {}
T {base, in for every code above 0} 1145 190 0 0 0.20 0.20 {}
T {capacitor sides fitted for even steps of boost at ss_hot} 1145 160 0 0 0.20 0.20 {}
T {any code bit closes the base} 1225 390 0 0 0.20 0.20 {}
T {code[0] unit} 1595 190 0 0 0.20 0.20 {}
T {code[1] unit} 2045 190 0 0 0.20 0.20 {}
T {code[2] unit} 2495 190 0 0 0.20 0.20 {}
T {switch rc well above 1.6 GHz} 2575 390 0 0 0.20 0.20 {}
T {no 6 um two-finger switch, model aborts at ff_cold} 2045 470 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -400 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -370 0 1 {name=l1 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} -620 -400 0 0 {name=l2 sig_type=std_logic lab=cal}
C {lab_pin.sym} -580 -430 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 -250 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -280 0 1 {name=l5 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} -620 -250 0 0 {name=l6 sig_type=std_logic lab=cal}
C {lab_pin.sym} -580 -220 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -250 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -350 -400 0 0 {name=M22 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -330 -430 0 1 {name=l9 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -370 -400 0 0 {name=l10 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} -330 -370 0 1 {name=l11 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -330 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -350 -250 0 0 {name=M23 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -330 -220 0 1 {name=l13 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -370 -250 0 0 {name=l14 sig_type=std_logic lab=cal}
C {lab_pin.sym} -330 -280 0 1 {name=l15 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -330 -250 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -400 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -430 0 1 {name=l17 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -120 -400 0 0 {name=l18 sig_type=std_logic lab=cal}
C {lab_pin.sym} -80 -370 0 1 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -80 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -250 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -220 0 1 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -120 -250 0 0 {name=l22 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} -80 -280 0 1 {name=l23 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -80 -250 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -400 0 0 {name=M26 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1070 -430 0 1 {name=l25 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1030 -400 0 0 {name=l26 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1070 -370 0 1 {name=l27 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1070 -400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -250 0 0 {name=M27 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1070 -220 0 1 {name=l29 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1030 -250 0 0 {name=l30 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1070 -280 0 1 {name=l31 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1070 -250 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -430 0 1 {name=l33 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1280 -400 0 0 {name=l34 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1320 -370 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 -400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -220 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 -250 0 0 {name=l38 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1320 -280 0 1 {name=l39 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1320 -250 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 50 0 0 {name=M1 L=0.15 W=56 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 20 0 1 {name=l41 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 230 50 0 0 {name=l42 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 270 80 0 1 {name=l43 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 270 50 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 50 0 0 {name=M2 L=0.15 W=56 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 670 20 0 1 {name=l45 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 630 50 0 0 {name=l46 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 670 80 0 1 {name=l47 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 670 50 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 270 -150 0 0 {name=R1 W=1.41 L=2.84 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 270 -180 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -120 0 0 {name=l50 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 250 -150 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 670 -150 0 0 {name=R2 W=1.41 L=2.84 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 670 -180 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 670 -120 0 0 {name=l53 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 650 -150 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 200 0 0 {name=R3 W=1.41 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 170 0 0 {name=l59 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 450 230 0 0 {name=l60 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 430 200 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 450 0 0 {name=M3 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 420 0 1 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -220 450 0 0 {name=l63 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 480 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 450 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 450 0 0 {name=M4 L=0.5 W=8 nf=4 mult=31 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 420 0 1 {name=l66 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 230 450 0 0 {name=l67 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 270 480 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 450 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 450 0 0 {name=M5 L=0.5 W=8 nf=4 mult=31 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 670 420 0 1 {name=l70 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 630 450 0 0 {name=l71 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 670 480 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 450 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=C3 model=cap_mim_m3_1 W=13.05 L=13.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l74 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 1100 230 0 0 {name=l75 sig_type=std_logic lab=bank0_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=C4 model=cap_mim_m3_1 W=13.05 L=13.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l76 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 1300 230 0 0 {name=l77 sig_type=std_logic lab=bank0_n}
C {sky130_fd_pr/nfet_01v8.sym} 1180 400 0 0 {name=M6 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 370 0 1 {name=l78 sig_type=std_logic lab=bank0_p}
C {lab_pin.sym} 1160 400 0 0 {name=l79 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 1200 430 0 1 {name=l80 sig_type=std_logic lab=bank0_n}
C {lab_pin.sym} 1200 400 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 550 0 0 {name=M7 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 520 0 1 {name=l82 sig_type=std_logic lab=bank0_p}
C {lab_pin.sym} 1160 550 0 0 {name=l83 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 1200 580 0 1 {name=l84 sig_type=std_logic lab=bank0_n}
C {lab_pin.sym} 1200 550 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 700 0 0 {name=M8 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 670 0 1 {name=l86 sig_type=std_logic lab=bank0_p}
C {lab_pin.sym} 1160 700 0 0 {name=l87 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 1200 730 0 1 {name=l88 sig_type=std_logic lab=bank0_n}
C {lab_pin.sym} 1200 700 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 200 0 0 {name=C5 model=cap_mim_m3_1 W=9.65 L=9.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1550 170 0 0 {name=l90 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 1550 230 0 0 {name=l91 sig_type=std_logic lab=bank1_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 200 0 0 {name=C6 model=cap_mim_m3_1 W=9.65 L=9.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1750 170 0 0 {name=l92 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 1750 230 0 0 {name=l93 sig_type=std_logic lab=bank1_n}
C {sky130_fd_pr/nfet_01v8.sym} 1630 400 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1650 370 0 1 {name=l94 sig_type=std_logic lab=bank1_p}
C {lab_pin.sym} 1610 400 0 0 {name=l95 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 1650 430 0 1 {name=l96 sig_type=std_logic lab=bank1_n}
C {lab_pin.sym} 1650 400 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=C7 model=cap_mim_m3_1 W=11.85 L=11.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l98 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 2000 230 0 0 {name=l99 sig_type=std_logic lab=bank2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 200 0 0 {name=C8 model=cap_mim_m3_1 W=11.85 L=11.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l100 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 2200 230 0 0 {name=l101 sig_type=std_logic lab=bank2_n}
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=M10 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 370 0 1 {name=l102 sig_type=std_logic lab=bank2_p}
C {lab_pin.sym} 2060 400 0 0 {name=l103 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 2100 430 0 1 {name=l104 sig_type=std_logic lab=bank2_n}
C {lab_pin.sym} 2100 400 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 200 0 0 {name=C9 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2450 170 0 0 {name=l106 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 2450 230 0 0 {name=l107 sig_type=std_logic lab=bank3_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 200 0 0 {name=C10 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2650 170 0 0 {name=l108 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 2650 230 0 0 {name=l109 sig_type=std_logic lab=bank3_n}
C {sky130_fd_pr/nfet_01v8.sym} 2530 400 0 0 {name=M11 L=0.15 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2550 370 0 1 {name=l110 sig_type=std_logic lab=bank3_p}
C {lab_pin.sym} 2510 400 0 0 {name=l111 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 2550 430 0 1 {name=l112 sig_type=std_logic lab=bank3_n}
C {lab_pin.sym} 2550 400 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {code inverters for the trims, minimum size} 2945 -410 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -370 0 1 {name=l1001 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 2980 -400 0 0 {name=l1002 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 3020 -430 0 1 {name=l1003 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -400 0 1 {name=l1004 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -250 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -280 0 1 {name=l1005 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 2980 -250 0 0 {name=l1006 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 3020 -220 0 1 {name=l1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -250 0 1 {name=l1008 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -400 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3270 -370 0 1 {name=l1009 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 3230 -400 0 0 {name=l1010 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 3270 -430 0 1 {name=l1011 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3270 -400 0 1 {name=l1012 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -250 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3270 -280 0 1 {name=l1013 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 3230 -250 0 0 {name=l1014 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 3270 -220 0 1 {name=l1015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3270 -250 0 1 {name=l1016 sig_type=std_logic lab=VSS}
T {trim paths across rs, off above their code so k rises with the code} 2945 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=R4 W=0.35 L=4.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 170 0 0 {name=l1017 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 3000 230 0 0 {name=l1018 sig_type=std_logic lab=trim1_p}
C {lab_pin.sym} 2980 200 0 0 {name=l1019 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3150 200 0 0 {name=R5 W=0.35 L=4.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 170 0 0 {name=l1020 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 3150 230 0 0 {name=l1021 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 3130 200 0 0 {name=l1022 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3080 400 0 0 {name=M34 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3100 370 0 1 {name=l1023 sig_type=std_logic lab=trim1_p}
C {lab_pin.sym} 3060 400 0 0 {name=l1024 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 3100 430 0 1 {name=l1025 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 3100 400 0 1 {name=l1026 sig_type=std_logic lab=VSS}
T {opens at codes 2, 3, 6, 7} 2945 480 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 3400 200 0 0 {name=R6 W=0.35 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 170 0 0 {name=l1027 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 3400 230 0 0 {name=l1028 sig_type=std_logic lab=trim2_p}
C {lab_pin.sym} 3380 200 0 0 {name=l1029 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3550 200 0 0 {name=R7 W=0.35 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3550 170 0 0 {name=l1030 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 3550 230 0 0 {name=l1031 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 3530 200 0 0 {name=l1032 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3480 400 0 0 {name=M35 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3500 370 0 1 {name=l1033 sig_type=std_logic lab=trim2_p}
C {lab_pin.sym} 3460 400 0 0 {name=l1034 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 3500 430 0 1 {name=l1035 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 3500 400 0 1 {name=l1036 sig_type=std_logic lab=VSS}
T {opens at codes 4 to 7} 3345 480 0 0 0.20 0.20 {}
T {4 um switches, a few hundred ohm against paths of 7 to 12 kohm} 2945 510 0 0 0.20 0.20 {}
T {0.35 um keeps the heads small, the lengths hold the dc gain within 1.2 dB} 2945 120 0 0 0.20 0.20 {}
T {pull-downs hold a selected unit at vss, so its switch sees the full gate drive} 2945 640 0 0 0.20 0.20 {}
T {gated by the unit bits, so an open unit sees only a junction} 2945 670 0 0 0.20 0.20 {}
T {0.42 by 0.5 um, a few kohm with little gate capacitance} 2945 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 750 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 720 0 1 {name=l1037 sig_type=std_logic lab=bank0_p}
C {lab_pin.sym} 2980 750 0 0 {name=l1038 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 3020 780 0 1 {name=l1039 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 750 0 1 {name=l1040 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 750 0 0 {name=M37 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 720 0 1 {name=l1041 sig_type=std_logic lab=bank0_p}
C {lab_pin.sym} 3180 750 0 0 {name=l1042 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 3220 780 0 1 {name=l1043 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 750 0 1 {name=l1044 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 750 0 0 {name=M38 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 720 0 1 {name=l1045 sig_type=std_logic lab=bank0_p}
C {lab_pin.sym} 3380 750 0 0 {name=l1046 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 3420 780 0 1 {name=l1047 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 750 0 1 {name=l1048 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 750 0 0 {name=M39 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 720 0 1 {name=l1049 sig_type=std_logic lab=bank0_n}
C {lab_pin.sym} 3580 750 0 0 {name=l1050 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 3620 780 0 1 {name=l1051 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 750 0 1 {name=l1052 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 750 0 0 {name=M40 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3820 720 0 1 {name=l1053 sig_type=std_logic lab=bank0_n}
C {lab_pin.sym} 3780 750 0 0 {name=l1054 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 3820 780 0 1 {name=l1055 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 750 0 1 {name=l1056 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 750 0 0 {name=M41 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 720 0 1 {name=l1057 sig_type=std_logic lab=bank0_n}
C {lab_pin.sym} 3980 750 0 0 {name=l1058 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 4020 780 0 1 {name=l1059 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 750 0 1 {name=l1060 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 750 0 0 {name=M42 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 720 0 1 {name=l1061 sig_type=std_logic lab=bank1_p}
C {lab_pin.sym} 4180 750 0 0 {name=l1062 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 4220 780 0 1 {name=l1063 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 750 0 1 {name=l1064 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 750 0 0 {name=M43 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 720 0 1 {name=l1065 sig_type=std_logic lab=bank1_n}
C {lab_pin.sym} 4380 750 0 0 {name=l1066 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 4420 780 0 1 {name=l1067 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 750 0 1 {name=l1068 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4600 750 0 0 {name=M44 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4620 720 0 1 {name=l1069 sig_type=std_logic lab=bank2_p}
C {lab_pin.sym} 4580 750 0 0 {name=l1070 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 4620 780 0 1 {name=l1071 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 750 0 1 {name=l1072 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 750 0 0 {name=M45 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 720 0 1 {name=l1073 sig_type=std_logic lab=bank2_n}
C {lab_pin.sym} 4780 750 0 0 {name=l1074 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 4820 780 0 1 {name=l1075 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 750 0 1 {name=l1076 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 750 0 0 {name=M46 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5020 720 0 1 {name=l1077 sig_type=std_logic lab=bank3_p}
C {lab_pin.sym} 4980 750 0 0 {name=l1078 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 5020 780 0 1 {name=l1079 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5020 750 0 1 {name=l1080 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 750 0 0 {name=M47 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5220 720 0 1 {name=l1081 sig_type=std_logic lab=bank3_n}
C {lab_pin.sym} 5180 750 0 0 {name=l1082 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 5220 780 0 1 {name=l1083 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5220 750 0 1 {name=l1084 sig_type=std_logic lab=VSS}
