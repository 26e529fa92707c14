v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ibias_in}
C {opin.sym} -400 -160 0 0 {name=p2 lab=ib_ctle}
C {opin.sym} -400 -120 0 0 {name=p3 lab=ib_gain}
C {opin.sym} -400 -80 0 0 {name=p4 lab=ib_sum_e}
C {opin.sym} -400 -40 0 0 {name=p5 lab=ib_sum_o}
C {opin.sym} -400 0 0 0 {name=p6 lab=ib_slc_de}
C {opin.sym} -400 40 0 0 {name=p7 lab=ib_slc_do}
C {opin.sym} -400 80 0 0 {name=p8 lab=ib_slc_ee}
C {opin.sym} -400 120 0 0 {name=p9 lab=ib_slc_eo}
C {iopin.sym} -400 160 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias_in}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias_in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input diode, 100 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=pgate}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias_in}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {quarter to the pmos diode} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 L=2 W=60 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
T {pmos diode, 25 uA} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 L=2 W=60 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=ib_ctle}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 20 170 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VDD}
T {long l for output resistance} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M5 L=2 W=60 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 230 0 0 {name=l17 lab=ib_gain}
C {lab_pin.sym} 240 200 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 280 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=M6 L=2 W=60 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 230 0 0 {name=l21 lab=ib_sum_e}
C {lab_pin.sym} 500 200 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M7 L=2 W=60 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 230 0 0 {name=l25 lab=ib_sum_o}
C {lab_pin.sym} 760 200 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 800 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 800 200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M8 L=2 W=60 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 230 0 0 {name=l29 lab=ib_slc_de}
C {lab_pin.sym} 1020 200 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 1060 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1060 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=2 W=60 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=ib_slc_do}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=M10 L=2 W=60 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 430 0 0 {name=l37 lab=ib_slc_ee}
C {lab_pin.sym} 240 400 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} 280 370 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M11 L=2 W=60 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 430 0 0 {name=l41 lab=ib_slc_eo}
C {lab_pin.sym} 500 400 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} 540 370 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 540 400 0 0 {name=l44 lab=VDD}
