v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf.sch  folded-cascode OTA with NMOS follower} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=INP}
C {opin.sym} -200 -110 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=PB}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=2u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {two units, 1 uA tail} -60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=M2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=FOLDL}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=TAIL}
T {wide for gm, well on source} 180 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M3
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=FOLDR}
C {lab_pin.sym} 500 0 2 0 {name=l12 sig_type=std_logic lab=TAIL}
T {matches M2} 420 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M4
l=2u
w=0.75u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=FOLDL}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {0.75 uA, leaves 0.25 uA to fold} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M5
l=2u
w=0.75u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=FOLDR}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {matches M4} 900 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M6
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=FOLDL}
C {lab_pin.sym} 1220 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {cascode} 1140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M7
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 1460 30 0 0 {name=l27 sig_type=std_logic lab=FOLDR}
C {lab_pin.sym} 1460 0 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {cascode} 1380 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M8
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1700 30 0 0 {name=l31 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1700 0 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {mirror diode} 1620 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=M9
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l34 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1940 30 0 0 {name=l35 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1940 0 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {uncascoded, so GATE reaches 2.5 V at VDD = 3.0 V} 1860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=M10
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -30 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 0 0 0 {name=l38 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2180 30 0 0 {name=l39 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 2180 0 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {unit, 0.5 uA cascode bias} 2100 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M11
l=6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 0 {name=l41 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 2380 0 0 0 {name=l42 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 2420 30 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {long diode puts the fold nodes near 0.33 V} 2340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 0 0 0 {name=M12
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2660 -30 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 0 0 0 {name=l46 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2660 30 0 0 {name=l47 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2660 0 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {follower} 2580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 0 0 0 {name=M13
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2900 -30 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2860 0 0 0 {name=l50 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2900 30 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 0 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {unit, 0.5 uA} 2820 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 0 0 0 {name=C1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3120 -30 0 0 {name=l53 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3120 30 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {0.49 pF dominant pole, loop unity gain near 2 MHz} 3060 80 0 0 0.2 0.2 {}
