v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_cmp.sch  auto-zeroed threshold preamplifiers, no latch} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 90 0 0 {name=p4 lab=VDARK}
C {ipin.sym} -400 120 0 0 {name=p5 lab=P1}
C {ipin.sym} -400 150 0 0 {name=p6 lab=P1E}
C {ipin.sym} -400 180 0 0 {name=p7 lab=P2}
C {ipin.sym} -400 210 0 0 {name=p8 lab=PB}
C {ipin.sym} -400 240 0 0 {name=p9 lab=NB}
C {opin.sym} -400 270 0 0 {name=p10 lab=HI}
C {opin.sym} -400 300 0 0 {name=p11 lab=LO}
T {In P1 the input capacitors take the threshold while the first stages auto-zero; in P2 they take OUT.} -400 350 0 0 0.2 0.2 {}
T {HI and LO are valid at the end of P2 and rest high during P1.} -400 375 0 0 0.2 0.2 {}

T {---- PMOS gate drivers ----} 0 -120 0 0 0.4 0.4 {}
T {Strong pull-up, weak pull-down: each PMOS switch turns on slowly and off fast, as the shifters drive NMOS.} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MD1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=P1B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MD1N l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=P1B}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=P1}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MD2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l10 lab=P1E}
C {lab_pin.sym} 440 30 0 1 {name=l11 lab=P1EB}
C {lab_pin.sym} 440 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 120 0 0 {name=MD2N l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 90 0 1 {name=l13 lab=P1EB}
C {lab_pin.sym} 400 120 0 0 {name=l14 lab=P1E}
C {lab_pin.sym} 440 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 440 120 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MD3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=P2}
C {lab_pin.sym} 860 30 0 1 {name=l19 lab=P2B}
C {lab_pin.sym} 860 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 120 0 0 {name=MD3N l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=l21 lab=P2B}
C {lab_pin.sym} 820 120 0 0 {name=l22 lab=P2}
C {lab_pin.sym} 860 150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 860 120 0 1 {name=l24 lab=VSS}

T {---- VHI = (VDD + VDARK) / 2: input capacitors ----} 0 240 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=C1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l25 lab=gh}
C {lab_pin.sym} 0 390 0 0 {name=l26 lab=ah0}
T {100 fF, half of the divider} 40 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 360 0 0 {name=C2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 200 330 0 0 {name=l27 lab=gh}
C {lab_pin.sym} 200 390 0 0 {name=l28 lab=ah1}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 360 0 0 {name=MH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 400 360 0 0 {name=l30 lab=P1B}
C {lab_pin.sym} 440 390 0 1 {name=l31 lab=ah0}
C {lab_pin.sym} 440 360 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 360 0 0 {name=MH2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 1 {name=l33 lab=ah1}
C {lab_pin.sym} 820 360 0 0 {name=l34 lab=P1}
C {lab_pin.sym} 860 390 0 1 {name=l35 lab=VDARK}
C {lab_pin.sym} 860 360 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 360 0 0 {name=MH3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 330 0 1 {name=l37 lab=ah0}
C {lab_pin.sym} 1240 360 0 0 {name=l38 lab=P2}
C {lab_pin.sym} 1280 390 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 1280 360 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 360 0 0 {name=MH4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 330 0 1 {name=l41 lab=ah0}
C {lab_pin.sym} 1660 360 0 0 {name=l42 lab=P2B}
C {lab_pin.sym} 1700 390 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 1700 360 0 1 {name=l44 lab=VDD}
T {transmission gate, OUT over 0.9 to 2.5 V} 1320 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 360 0 0 {name=MH5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l45 lab=ah1}
C {lab_pin.sym} 2080 360 0 0 {name=l46 lab=P2}
C {lab_pin.sym} 2120 390 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 2120 360 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 360 0 0 {name=MH6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 330 0 1 {name=l49 lab=ah1}
C {lab_pin.sym} 2500 360 0 0 {name=l50 lab=P2B}
C {lab_pin.sym} 2540 390 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 2540 360 0 1 {name=l52 lab=VDD}

T {---- VHI: PMOS preamplifier, second stage matched to the first ----} 0 480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MH7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=gh}
C {lab_pin.sym} 20 630 0 1 {name=l55 lab=oh1}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=VDD}
T {gain about 200 at 0.25 uA} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MH8 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l57 lab=oh1}
C {lab_pin.sym} 400 600 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 440 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 440 600 0 1 {name=l60 lab=VSS}
T {half a unit} 480 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=MH9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l61 lab=gh}
C {lab_pin.sym} 820 600 0 0 {name=l62 lab=P1EB}
C {lab_pin.sym} 860 630 0 1 {name=l63 lab=oh1}
C {lab_pin.sym} 860 600 0 1 {name=l64 lab=VDD}
T {auto-zero, small: its charge offsets the input} 900 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=MH10 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1240 600 0 0 {name=l66 lab=oh1}
C {lab_pin.sym} 1280 630 0 1 {name=l67 lab=oh2}
C {lab_pin.sym} 1280 600 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=MH11 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l69 lab=oh2}
C {lab_pin.sym} 1660 600 0 0 {name=l70 lab=NB}
C {lab_pin.sym} 1700 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1700 600 0 1 {name=l72 lab=VSS}

T {---- VHI: output inverter and NOR gate ----} 0 720 0 0 0.4 0.4 {}
T {Long devices keep the current small while OH2 rests near its trip point in P1.} 0 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=MH12 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 840 0 0 {name=l74 lab=oh2}
C {lab_pin.sym} 20 870 0 1 {name=l75 lab=hb}
C {lab_pin.sym} 20 840 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 840 0 0 {name=MH13 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l77 lab=hb}
C {lab_pin.sym} 400 840 0 0 {name=l78 lab=oh2}
C {lab_pin.sym} 440 870 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 440 840 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 840 0 0 {name=MH14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l81 lab=hx}
C {lab_pin.sym} 820 840 0 0 {name=l82 lab=hb}
C {lab_pin.sym} 860 870 0 1 {name=l83 lab=HI}
C {lab_pin.sym} 860 840 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 840 0 0 {name=MH15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l85 lab=HI}
C {lab_pin.sym} 1240 840 0 0 {name=l86 lab=hb}
C {lab_pin.sym} 1280 870 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1280 840 0 1 {name=l88 lab=VSS}
T {HI and LO are NOR gates with P1E: low while the comparators auto-zero,
so the logic's inputs never rest at mid-rail.} 1640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 840 0 0 {name=MH16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Twice MH14's width: in series with it} 1680 900 0 0 0.15 0.15 {}
C {lab_pin.sym} 1660 810 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1620 840 0 0 {name=l202 lab=P1E}
C {lab_pin.sym} 1660 870 0 1 {name=l203 lab=hx}
C {lab_pin.sym} 1660 840 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 840 0 0 {name=MH17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {As MH15} 2080 900 0 0 0.15 0.15 {}
C {lab_pin.sym} 2060 810 0 1 {name=l205 lab=HI}
C {lab_pin.sym} 2020 840 0 0 {name=l206 lab=P1E}
C {lab_pin.sym} 2060 870 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 2060 840 0 1 {name=l208 lab=VSS}

T {---- VLO = 0.75 VDARK: input capacitors ----} 0 960 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1080 0 0 {name=C3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1050 0 0 {name=l89 lab=gl}
C {lab_pin.sym} 0 1110 0 0 {name=l90 lab=al0}
T {50 fF unit, three of four on VDARK} 40 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1080 0 0 {name=C4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1050 0 0 {name=l91 lab=gl}
C {lab_pin.sym} 200 1110 0 0 {name=l92 lab=al0}
C {sg13g2_pr/cap_cmim.sym} 400 1080 0 0 {name=C5 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1050 0 0 {name=l93 lab=gl}
C {lab_pin.sym} 400 1110 0 0 {name=l94 lab=al0}
C {sg13g2_pr/cap_cmim.sym} 600 1080 0 0 {name=C6 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1050 0 0 {name=l95 lab=gl}
C {lab_pin.sym} 600 1110 0 0 {name=l96 lab=al1}
T {one of four on VSS} 640 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1080 0 0 {name=ML1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 1 {name=l97 lab=al0}
C {lab_pin.sym} 820 1080 0 0 {name=l98 lab=P1}
C {lab_pin.sym} 860 1110 0 1 {name=l99 lab=VDARK}
C {lab_pin.sym} 860 1080 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1080 0 0 {name=ML2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1050 0 1 {name=l101 lab=al1}
C {lab_pin.sym} 1240 1080 0 0 {name=l102 lab=P1}
C {lab_pin.sym} 1280 1110 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1280 1080 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1080 0 0 {name=ML3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1050 0 1 {name=l105 lab=al0}
C {lab_pin.sym} 1660 1080 0 0 {name=l106 lab=P2}
C {lab_pin.sym} 1700 1110 0 1 {name=l107 lab=OUT}
C {lab_pin.sym} 1700 1080 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1080 0 0 {name=ML4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1050 0 1 {name=l109 lab=al0}
C {lab_pin.sym} 2080 1080 0 0 {name=l110 lab=P2B}
C {lab_pin.sym} 2120 1110 0 1 {name=l111 lab=OUT}
C {lab_pin.sym} 2120 1080 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1080 0 0 {name=ML5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1050 0 1 {name=l113 lab=al1}
C {lab_pin.sym} 2500 1080 0 0 {name=l114 lab=P2}
C {lab_pin.sym} 2540 1110 0 1 {name=l115 lab=OUT}
C {lab_pin.sym} 2540 1080 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1080 0 0 {name=ML6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1050 0 1 {name=l117 lab=al1}
C {lab_pin.sym} 2920 1080 0 0 {name=l118 lab=P2B}
C {lab_pin.sym} 2960 1110 0 1 {name=l119 lab=OUT}
C {lab_pin.sym} 2960 1080 0 1 {name=l120 lab=VDD}

T {---- VLO: NMOS preamplifier, second stage matched to the first ----} 0 1200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=ML7 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l121 lab=ol1}
C {lab_pin.sym} -20 1320 0 0 {name=l122 lab=gl}
C {lab_pin.sym} 20 1350 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l124 lab=VSS}
T {gain about 200 at 0.25 uA} 60 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1320 0 0 {name=ML8 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 400 1320 0 0 {name=l126 lab=PB}
C {lab_pin.sym} 440 1350 0 1 {name=l127 lab=ol1}
C {lab_pin.sym} 440 1320 0 1 {name=l128 lab=VDD}
T {half a unit} 480 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1320 0 0 {name=ML9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l129 lab=gl}
C {lab_pin.sym} 820 1320 0 0 {name=l130 lab=P1E}
C {lab_pin.sym} 860 1350 0 1 {name=l131 lab=ol1}
C {lab_pin.sym} 860 1320 0 1 {name=l132 lab=VSS}
T {auto-zero, small: its charge offsets the input} 900 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1320 0 0 {name=ML10 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l133 lab=ol2}
C {lab_pin.sym} 1240 1320 0 0 {name=l134 lab=ol1}
C {lab_pin.sym} 1280 1350 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1280 1320 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1320 0 0 {name=ML11 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1660 1320 0 0 {name=l138 lab=PB}
C {lab_pin.sym} 1700 1350 0 1 {name=l139 lab=ol2}
C {lab_pin.sym} 1700 1320 0 1 {name=l140 lab=VDD}

T {---- VLO: output NOR gate ----} 0 1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=ML12 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l141 lab=lx}
C {lab_pin.sym} -20 1560 0 0 {name=l142 lab=ol2}
C {lab_pin.sym} 20 1590 0 1 {name=l143 lab=LO}
C {lab_pin.sym} 20 1560 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1560 0 0 {name=ML13 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l145 lab=LO}
C {lab_pin.sym} 400 1560 0 0 {name=l146 lab=ol2}
C {lab_pin.sym} 440 1590 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 440 1560 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1560 0 0 {name=ML14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Short: ML12 sets LO's rise} 880 1620 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1530 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 820 1560 0 0 {name=l210 lab=P1E}
C {lab_pin.sym} 860 1590 0 1 {name=l211 lab=lx}
C {lab_pin.sym} 860 1560 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1560 0 0 {name=ML15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Holds LO low in P1E} 1300 1620 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1530 0 1 {name=l213 lab=LO}
C {lab_pin.sym} 1240 1560 0 0 {name=l214 lab=P1E}
C {lab_pin.sym} 1280 1590 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1280 1560 0 1 {name=l216 lab=VSS}
