v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pix.sch  pixel reset switch and source follower} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=PD}
C {opin.sym} -200 -110 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=VRST}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=RSTB}
C {ipin.sym} -200 -20 0 0 {name=p7 lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VRST}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {near minimum for little reset feedthrough} -60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {long, DIBL against the replica near 2 mV} 180 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=M3
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {unit, 0.5 uA} 420 80 0 0 0.2 0.2 {}
