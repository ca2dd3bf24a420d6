v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rstref.sch  reset level one follower VGS above VDARK} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VDARK}
C {opin.sym} -200 -110 0 0 {name=p4 lab=VRST}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {unit, 0.5 uA as in the pixel follower} -60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=VDARK}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {replica of the pixel follower} 180 80 0 0 0.2 0.2 {}
