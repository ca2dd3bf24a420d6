v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sh.sch  guarded sample switch and hold capacitor} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=IN}
C {opin.sym} -200 -110 0 0 {name=p4 lab=HOLD}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=GUARD}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=SMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {20 us to settle, so near minimum} -60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=MID}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {near minimum for a small pedestal} 180 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=M3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=GUARD}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=SMPB}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=MID}
C {lab_pin.sym} 500 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {near minimum, ties MID to GUARD in hold} 420 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M4
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=SMPB}
C {lab_pin.sym} 740 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {weak pull-up puts the trip point low} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M5
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=SMPB}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {trip near 0.7 V, so M1 and M2 open before M3 closes} 900 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1
model=cap_cmim
w=36.4u
l=36.4u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1200 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {2 pF, droop and kT/C} 1140 80 0 0 0.2 0.2 {}
