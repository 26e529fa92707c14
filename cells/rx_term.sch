v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=in_p}
C {iopin.sym} -300 -50 0 0 {name=p2 lab=in_n}
C {iopin.sym} -300 0 0 0 {name=p3 lab=vcm}
C {iopin.sym} -300 50 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p5 lab=VSS}
T {50 ohm including the poly heads} 45 -110 0 0 0.20 0.20 {}
T {divider top, 0.73 VDD} 345 -110 0 0 0.20 0.20 {}
T {thevenin 150 ohm for start-up} 345 140 0 0 0.20 0.20 {}
T {centre tap decoupling} 595 140 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R2 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 120 0 0 {name=l4 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 0 180 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -100 0 0 {name=R3 W=5.73 L=5.96 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 300 -130 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -70 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 -100 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=R4 W=5.73 L=8.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 120 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 300 180 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 150 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 150 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 550 120 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 550 180 0 0 {name=l14 sig_type=std_logic lab=VSS}
