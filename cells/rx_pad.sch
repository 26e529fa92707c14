v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=pad_p}
C {iopin.sym} -300 -50 0 0 {name=p2 lab=pad_n}
C {iopin.sym} -300 0 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 50 0 0 {name=p4 lab=VSS}
T {pad metal and bond estimate} 45 -110 0 0 0.20 0.20 {}
T {esd diode, load within 150 fF} 295 -110 0 0 0.20 0.20 {}
T {esd diode, load within 150 fF} 545 -110 0 0 0.20 0.20 {}
C {capa.sym} 0 -100 0 0 {name=C1 m=1 value=200f}
C {lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=pad_p}
C {lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 250 -100 0 0 {name=D1
model=diode_pw2nd_05v5
area=60
perim=31
spiceprefix=X}
C {lab_pin.sym} 250 -130 0 0 {name=l3 sig_type=std_logic lab=pad_p}
C {lab_pin.sym} 250 -70 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 500 -100 0 0 {name=D2
model=diode_pd2nw_05v5
area=60
perim=31
spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -70 0 0 {name=l6 sig_type=std_logic lab=pad_p}
C {capa.sym} 0 150 0 0 {name=C2 m=1 value=200f}
C {lab_pin.sym} 0 120 0 0 {name=l7 sig_type=std_logic lab=pad_n}
C {lab_pin.sym} 0 180 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 250 150 0 0 {name=D3
model=diode_pw2nd_05v5
area=60
perim=31
spiceprefix=X}
C {lab_pin.sym} 250 120 0 0 {name=l9 sig_type=std_logic lab=pad_n}
C {lab_pin.sym} 250 180 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 500 150 0 0 {name=D4
model=diode_pd2nw_05v5
area=60
perim=31
spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 180 0 0 {name=l12 sig_type=std_logic lab=pad_n}
