v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=ck_p}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=ck_n}
C {opin.sym} -400 -20 0 0 {name=p3 lab=clk_even}
C {opin.sym} -400 20 0 0 {name=p4 lab=clk_odd}
C {iopin.sym} -400 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VSS}
T {even phase} 0 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=ME1n L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=even_b}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ck_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input stage, light load on ck_p} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=ME1p L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=even_b}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=ck_p}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=ME2n L=0.15 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=clk_even}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=even_b}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {drives slicers, demux4, clk_div} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=ME2p L=0.15 W=16.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=clk_even}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=even_b}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {capa.sym} 800 0 0 0 {name=CE m=1 value=20f}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=clk_even}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=VSS}
T {wire to slicers and demux4, estimate} 760 45 0 0 0.2 0.2 {}
T {odd phase} 0 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MO1n L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 310 0 0 {name=l19 lab=odd_b}
C {lab_pin.sym} 20 370 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -20 340 0 0 {name=l21 lab=ck_n}
C {lab_pin.sym} 20 340 0 0 {name=l22 lab=VSS}
T {matched to even phase} -40 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=MO1p L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 370 0 0 {name=l23 lab=odd_b}
C {lab_pin.sym} 220 310 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 180 340 0 0 {name=l25 lab=ck_n}
C {lab_pin.sym} 220 340 0 0 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=MO2n L=0.15 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 310 0 0 {name=l27 lab=clk_odd}
C {lab_pin.sym} 420 370 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 380 340 0 0 {name=l29 lab=odd_b}
C {lab_pin.sym} 420 340 0 0 {name=l30 lab=VSS}
T {matched to even phase} 360 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=MO2p L=0.15 W=16.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 0 {name=l31 lab=clk_odd}
C {lab_pin.sym} 620 310 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 580 340 0 0 {name=l33 lab=odd_b}
C {lab_pin.sym} 620 340 0 0 {name=l34 lab=VDD}
C {capa.sym} 800 340 0 0 {name=CO m=1 value=20f}
C {lab_pin.sym} 800 310 0 0 {name=l35 lab=clk_odd}
C {lab_pin.sym} 800 370 0 0 {name=l36 lab=VSS}
T {wire to slicers and demux4, estimate} 760 385 0 0 0.2 0.2 {}
T {dummy load for skew} 0 590 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MD0n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 650 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 20 710 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} -20 680 0 0 {name=l39 lab=clk_odd}
C {lab_pin.sym} 20 680 0 0 {name=l40 lab=VSS}
T {stands in for clk_div input} -40 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 680 0 0 {name=MD0p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 710 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 220 650 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 180 680 0 0 {name=l43 lab=clk_odd}
C {lab_pin.sym} 220 680 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 680 0 0 {name=MD1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 650 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 420 710 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 380 680 0 0 {name=l47 lab=clk_odd}
C {lab_pin.sym} 420 680 0 0 {name=l48 lab=VSS}
T {stands in for clk_div input} 360 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 680 0 0 {name=MD1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 710 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 620 650 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 580 680 0 0 {name=l51 lab=clk_odd}
C {lab_pin.sym} 620 680 0 0 {name=l52 lab=VDD}
