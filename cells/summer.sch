v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=in_n}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=dfb_p}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=dfb_n}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=tap[6]}
C {ipin.sym} -400 0 0 0 {name=p6 lab=tap[5]}
C {ipin.sym} -400 40 0 0 {name=p7 lab=tap[4]}
C {ipin.sym} -400 80 0 0 {name=p8 lab=tap[3]}
C {ipin.sym} -400 120 0 0 {name=p9 lab=tap[2]}
C {ipin.sym} -400 160 0 0 {name=p10 lab=tap[1]}
C {ipin.sym} -400 200 0 0 {name=p11 lab=tap[0]}
C {opin.sym} -400 240 0 0 {name=p12 lab=out_p}
C {opin.sym} -400 280 0 0 {name=p13 lab=out_n}
C {ipin.sym} -400 320 0 0 {name=p14 lab=ibias}
C {iopin.sym} -400 360 0 0 {name=p15 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=2 L=1.47 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {load, sets output common mode} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=R2 W=2 L=1.47 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=VSS}
C {capa.sym} 520 0 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=out_p}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=VSS}
T {wire estimate, two slicers} 540 40 0 0 0.2 0.2 {}
C {capa.sym} 780 0 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=out_n}
C {lab_pin.sym} 780 30 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M1 L=0.15 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 0 {name=l11 lab=out_n}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=in_p}
C {lab_pin.sym} 1060 30 0 0 {name=l13 lab=src_p}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=VSS}
T {input pair, degenerated} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M2 L=0.15 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 0 {name=l15 lab=out_p}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=in_n}
C {lab_pin.sym} 1320 30 0 0 {name=l17 lab=src_n}
C {lab_pin.sym} 1320 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R3 W=2 L=1.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l19 lab=src_p}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=src_n}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=VSS}
T {degeneration for 0.9 vppd range} 20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 20 430 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l25 lab=VSS}
T {bias diode, 25 uA} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M4 L=0.5 W=2 nf=1 mult=29 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 370 0 0 {name=l26 lab=src_p}
C {lab_pin.sym} 240 400 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 280 430 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l29 lab=VSS}
T {input tail, half each side} 300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M5 L=0.5 W=2 nf=1 mult=29 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 370 0 0 {name=l30 lab=src_n}
C {lab_pin.sym} 500 400 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 540 430 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 540 400 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M6 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l34 lab=out_p}
C {lab_pin.sym} -20 600 0 0 {name=l35 lab=gate_p}
C {lab_pin.sym} 20 630 0 0 {name=l36 lab=tail_a}
C {lab_pin.sym} 20 600 0 0 {name=l37 lab=VSS}
T {tap pair, positive sign} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M7 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 570 0 0 {name=l38 lab=out_n}
C {lab_pin.sym} 240 600 0 0 {name=l39 lab=gate_n}
C {lab_pin.sym} 280 630 0 0 {name=l40 lab=tail_a}
C {lab_pin.sym} 280 600 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M8 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 570 0 0 {name=l42 lab=out_n}
C {lab_pin.sym} 500 600 0 0 {name=l43 lab=gate_p}
C {lab_pin.sym} 540 630 0 0 {name=l44 lab=tail_b}
C {lab_pin.sym} 540 600 0 0 {name=l45 lab=VSS}
T {tap pair, negative sign} 560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M9 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 570 0 0 {name=l46 lab=out_p}
C {lab_pin.sym} 760 600 0 0 {name=l47 lab=gate_n}
C {lab_pin.sym} 800 630 0 0 {name=l48 lab=tail_b}
C {lab_pin.sym} 800 600 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M12 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 0 {name=l50 lab=tail_a}
C {lab_pin.sym} -20 800 0 0 {name=l51 lab=sign_n}
C {lab_pin.sym} 20 830 0 0 {name=l52 lab=dac}
C {lab_pin.sym} 20 800 0 0 {name=l53 lab=VSS}
T {sign select} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=M13 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 770 0 0 {name=l54 lab=tail_b}
C {lab_pin.sym} 240 800 0 0 {name=l55 lab=tap[6]}
C {lab_pin.sym} 280 830 0 0 {name=l56 lab=dac}
C {lab_pin.sym} 280 800 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 830 0 0 {name=l58 lab=sign_n}
C {lab_pin.sym} 500 800 0 0 {name=l59 lab=tap[6]}
C {lab_pin.sym} 540 770 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 540 800 0 0 {name=l61 lab=VDD}
T {sign inverter} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 770 0 0 {name=l62 lab=sign_n}
C {lab_pin.sym} 760 800 0 0 {name=l63 lab=tap[6]}
C {lab_pin.sym} 800 830 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 800 800 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M46 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1030 0 0 {name=l66 lab=mid_p}
C {lab_pin.sym} -20 1000 0 0 {name=l67 lab=dfb_p}
C {lab_pin.sym} 20 970 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l69 lab=VDD}
T {small pull-up delays the falling tap gate} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=M47 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 970 0 0 {name=l70 lab=mid_p}
C {lab_pin.sym} 240 1000 0 0 {name=l71 lab=dfb_p}
C {lab_pin.sym} 280 1030 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 280 1000 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=M48 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1030 0 0 {name=l74 lab=gate_p}
C {lab_pin.sym} 500 1000 0 0 {name=l75 lab=mid_p}
C {lab_pin.sym} 540 970 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 540 1000 0 0 {name=l77 lab=VDD}
T {strong pull-up, tap gates cross high} 560 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=M49 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 970 0 0 {name=l78 lab=gate_p}
C {lab_pin.sym} 760 1000 0 0 {name=l79 lab=mid_p}
C {lab_pin.sym} 800 1030 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 800 1000 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=M50 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1030 0 0 {name=l82 lab=mid_n}
C {lab_pin.sym} 1020 1000 0 0 {name=l83 lab=dfb_n}
C {lab_pin.sym} 1060 970 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1060 1000 0 0 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=M51 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 970 0 0 {name=l86 lab=mid_n}
C {lab_pin.sym} 1280 1000 0 0 {name=l87 lab=dfb_n}
C {lab_pin.sym} 1320 1030 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1320 1000 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M52 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1230 0 0 {name=l90 lab=gate_n}
C {lab_pin.sym} -20 1200 0 0 {name=l91 lab=mid_n}
C {lab_pin.sym} 20 1170 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M53 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1170 0 0 {name=l94 lab=gate_n}
C {lab_pin.sym} 240 1200 0 0 {name=l95 lab=mid_n}
C {lab_pin.sym} 280 1230 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l97 lab=VSS}
T {idle dac bits dump to vdd, so the output common mode
falls by about 0.11 v from tap 0 to full scale} 0 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M16 L=0.5 W=0.76 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 0 {name=l98 lab=unit0}
C {lab_pin.sym} -20 1600 0 0 {name=l99 lab=ibias}
C {lab_pin.sym} 20 1630 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l101 lab=VSS}
T {tap lsb, 3/8 of the diode} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1600 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1570 0 0 {name=l102 lab=dac}
C {lab_pin.sym} 240 1600 0 0 {name=l103 lab=tap[0]}
C {lab_pin.sym} 280 1630 0 0 {name=l104 lab=unit0}
C {lab_pin.sym} 280 1600 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1600 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1570 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 500 1600 0 0 {name=l107 lab=bit_n0}
C {lab_pin.sym} 540 1630 0 0 {name=l108 lab=unit0}
C {lab_pin.sym} 540 1600 0 0 {name=l109 lab=VSS}
T {idle bit current to vdd} 560 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1600 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1630 0 0 {name=l110 lab=bit_n0}
C {lab_pin.sym} 760 1600 0 0 {name=l111 lab=tap[0]}
C {lab_pin.sym} 800 1570 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 800 1600 0 0 {name=l113 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1570 0 0 {name=l114 lab=bit_n0}
C {lab_pin.sym} 1020 1600 0 0 {name=l115 lab=tap[0]}
C {lab_pin.sym} 1060 1630 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1060 1600 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M21 L=0.5 W=0.76 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 0 {name=l118 lab=unit1}
C {lab_pin.sym} -20 1800 0 0 {name=l119 lab=ibias}
C {lab_pin.sym} 20 1830 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1800 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1770 0 0 {name=l122 lab=dac}
C {lab_pin.sym} 240 1800 0 0 {name=l123 lab=tap[1]}
C {lab_pin.sym} 280 1830 0 0 {name=l124 lab=unit1}
C {lab_pin.sym} 280 1800 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1770 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 500 1800 0 0 {name=l127 lab=bit_n1}
C {lab_pin.sym} 540 1830 0 0 {name=l128 lab=unit1}
C {lab_pin.sym} 540 1800 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 1800 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1830 0 0 {name=l130 lab=bit_n1}
C {lab_pin.sym} 760 1800 0 0 {name=l131 lab=tap[1]}
C {lab_pin.sym} 800 1770 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} 800 1800 0 0 {name=l133 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1800 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1770 0 0 {name=l134 lab=bit_n1}
C {lab_pin.sym} 1020 1800 0 0 {name=l135 lab=tap[1]}
C {lab_pin.sym} 1060 1830 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 1060 1800 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M26 L=0.5 W=0.76 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1970 0 0 {name=l138 lab=unit2}
C {lab_pin.sym} -20 2000 0 0 {name=l139 lab=ibias}
C {lab_pin.sym} 20 2030 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 2000 0 0 {name=M27 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1970 0 0 {name=l142 lab=dac}
C {lab_pin.sym} 240 2000 0 0 {name=l143 lab=tap[2]}
C {lab_pin.sym} 280 2030 0 0 {name=l144 lab=unit2}
C {lab_pin.sym} 280 2000 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2000 0 0 {name=M28 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1970 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 500 2000 0 0 {name=l147 lab=bit_n2}
C {lab_pin.sym} 540 2030 0 0 {name=l148 lab=unit2}
C {lab_pin.sym} 540 2000 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 2000 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2030 0 0 {name=l150 lab=bit_n2}
C {lab_pin.sym} 760 2000 0 0 {name=l151 lab=tap[2]}
C {lab_pin.sym} 800 1970 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 800 2000 0 0 {name=l153 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2000 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1970 0 0 {name=l154 lab=bit_n2}
C {lab_pin.sym} 1020 2000 0 0 {name=l155 lab=tap[2]}
C {lab_pin.sym} 1060 2030 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 1060 2000 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M31 L=0.5 W=0.76 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2170 0 0 {name=l158 lab=unit3}
C {lab_pin.sym} -20 2200 0 0 {name=l159 lab=ibias}
C {lab_pin.sym} 20 2230 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 2200 0 0 {name=M32 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2170 0 0 {name=l162 lab=dac}
C {lab_pin.sym} 240 2200 0 0 {name=l163 lab=tap[3]}
C {lab_pin.sym} 280 2230 0 0 {name=l164 lab=unit3}
C {lab_pin.sym} 280 2200 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2200 0 0 {name=M33 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2170 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 500 2200 0 0 {name=l167 lab=bit_n3}
C {lab_pin.sym} 540 2230 0 0 {name=l168 lab=unit3}
C {lab_pin.sym} 540 2200 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 2200 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2230 0 0 {name=l170 lab=bit_n3}
C {lab_pin.sym} 760 2200 0 0 {name=l171 lab=tap[3]}
C {lab_pin.sym} 800 2170 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 800 2200 0 0 {name=l173 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2200 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 2170 0 0 {name=l174 lab=bit_n3}
C {lab_pin.sym} 1020 2200 0 0 {name=l175 lab=tap[3]}
C {lab_pin.sym} 1060 2230 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 1060 2200 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M36 L=0.5 W=0.76 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2370 0 0 {name=l178 lab=unit4}
C {lab_pin.sym} -20 2400 0 0 {name=l179 lab=ibias}
C {lab_pin.sym} 20 2430 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 2400 0 0 {name=M37 L=0.15 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2370 0 0 {name=l182 lab=dac}
C {lab_pin.sym} 240 2400 0 0 {name=l183 lab=tap[4]}
C {lab_pin.sym} 280 2430 0 0 {name=l184 lab=unit4}
C {lab_pin.sym} 280 2400 0 0 {name=l185 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2400 0 0 {name=M38 L=0.15 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2370 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 500 2400 0 0 {name=l187 lab=bit_n4}
C {lab_pin.sym} 540 2430 0 0 {name=l188 lab=unit4}
C {lab_pin.sym} 540 2400 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 2400 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2430 0 0 {name=l190 lab=bit_n4}
C {lab_pin.sym} 760 2400 0 0 {name=l191 lab=tap[4]}
C {lab_pin.sym} 800 2370 0 0 {name=l192 lab=VDD}
C {lab_pin.sym} 800 2400 0 0 {name=l193 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2400 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 2370 0 0 {name=l194 lab=bit_n4}
C {lab_pin.sym} 1020 2400 0 0 {name=l195 lab=tap[4]}
C {lab_pin.sym} 1060 2430 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 1060 2400 0 0 {name=l197 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M41 L=0.5 W=0.76 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2570 0 0 {name=l198 lab=unit5}
C {lab_pin.sym} -20 2600 0 0 {name=l199 lab=ibias}
C {lab_pin.sym} 20 2630 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 2600 0 0 {name=M42 L=0.15 W=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2570 0 0 {name=l202 lab=dac}
C {lab_pin.sym} 240 2600 0 0 {name=l203 lab=tap[5]}
C {lab_pin.sym} 280 2630 0 0 {name=l204 lab=unit5}
C {lab_pin.sym} 280 2600 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2600 0 0 {name=M43 L=0.15 W=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2570 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 500 2600 0 0 {name=l207 lab=bit_n5}
C {lab_pin.sym} 540 2630 0 0 {name=l208 lab=unit5}
C {lab_pin.sym} 540 2600 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 2600 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2630 0 0 {name=l210 lab=bit_n5}
C {lab_pin.sym} 760 2600 0 0 {name=l211 lab=tap[5]}
C {lab_pin.sym} 800 2570 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} 800 2600 0 0 {name=l213 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2600 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 2570 0 0 {name=l214 lab=bit_n5}
C {lab_pin.sym} 1020 2600 0 0 {name=l215 lab=tap[5]}
C {lab_pin.sym} 1060 2630 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 1060 2600 0 0 {name=l217 lab=VSS}
