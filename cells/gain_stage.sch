v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -120 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -80 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 0 0 0 {name=p8 lab=gain_low}
C {iopin.sym} -400 40 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=2 L=1.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {load, sets output common mode} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=R2 W=2 L=1.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=VSS}
C {capa.sym} 520 0 0 0 {name=C1 m=1 value=15f}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=out_p}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=VSS}
T {wire estimate, both summers} 540 40 0 0 0.2 0.2 {}
C {capa.sym} 780 0 0 0 {name=C2 m=1 value=15f}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=out_n}
C {lab_pin.sym} 780 30 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 0 {name=l11 lab=out_n}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=in_p}
C {lab_pin.sym} 1060 30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=VSS}
T {pair, gm for 6 dB} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M2 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 0 {name=l15 lab=out_p}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=in_n}
C {lab_pin.sym} 1320 30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1320 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=VSS}
T {bias diode, 25 uA} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M4 L=0.5 W=4 nf=1 mult=81 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 170 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 240 200 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 280 230 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=VSS}
T {tail, 81 x diode} 300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R3 W=6 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l27 lab=out_p}
C {lab_pin.sym} 0 430 0 0 {name=l28 lab=shunt_p}
C {lab_pin.sym} -20 400 0 0 {name=l29 lab=VSS}
T {shunt half, wide and short to keep the poly heads low} 20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 400 0 0 {name=R4 W=6 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 370 0 0 {name=l30 lab=out_n}
C {lab_pin.sym} 260 430 0 0 {name=l31 lab=shunt_n}
C {lab_pin.sym} 240 400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M5 L=0.15 W=14 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 370 0 0 {name=l33 lab=shunt_p}
C {lab_pin.sym} 500 400 0 0 {name=l34 lab=shunt_gate}
C {lab_pin.sym} 540 430 0 0 {name=l35 lab=shunt_n}
C {lab_pin.sym} 540 400 0 0 {name=l36 lab=VDD}
T {switch, -5 dB at ss_cold where it is weakest} 560 440 0 0 0.2 0.2 {}
T {nf=4 for less diffusion on the outputs} 560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 370 0 0 {name=l37 lab=shunt_gate}
C {lab_pin.sym} 760 400 0 0 {name=l38 lab=gain_low}
C {lab_pin.sym} 800 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 430 0 0 {name=l41 lab=shunt_gate}
C {lab_pin.sym} 1020 400 0 0 {name=l42 lab=gain_low}
C {lab_pin.sym} 1060 370 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1060 400 0 0 {name=l44 lab=VDD}
T {gate driver, minimum, static} 820 440 0 0 0.2 0.2 {}
