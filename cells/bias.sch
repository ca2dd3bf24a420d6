v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  gate lines PB and NB, driver reference IDRV} 0 -260 0 0 0.4 0.4 {}
T {IREF diode, two units for 1 uA} -60 80 0 0 0.2 0.2 {}
T {unit copy, 0.5 uA into the NB diode} 140 80 0 0 0.2 0.2 {}
T {NB diode, one unit at 0.5 uA} 340 80 0 0 0.2 0.2 {}
T {unit sink, 0.5 uA out of the PB diode} 540 80 0 0 0.2 0.2 {}
T {cascode on IREF holds SINK near the pixel sink's 1.3 V} 1140 80 0 0 0.2 0.2 {}
T {PB diode, one unit, re-made so the IREF pin stays off the gate line} 740 80 0 0 0.2 0.2 {}
T {two units for 1 uA into the driver} 940 80 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=IREF}
C {opin.sym} -200 -110 0 0 {name=p4 lab=PB}
C {opin.sym} -200 -80 0 0 {name=p5 lab=NB}
C {opin.sym} -200 -50 0 0 {name=p6 lab=IDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=2u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M6
l=2u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=IDRV}
C {lab_pin.sym} 1020 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M7
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1220 0 2 0 {name=l28 sig_type=std_logic lab=VSS}
