v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_ctl  VCO phases, window and event} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=CLKH}
C {ipin.sym} -400 90 0 0 {name=p4 lab=RSTH}
C {ipin.sym} -400 120 0 0 {name=p5 lab=SMP}
C {ipin.sym} -400 150 0 0 {name=p6 lab=RNG}
C {ipin.sym} -400 180 0 0 {name=p7 lab=HI}
C {ipin.sym} -400 210 0 0 {name=p8 lab=LO}
C {ipin.sym} -400 240 0 0 {name=p9 lab=NB}
C {opin.sym} -400 270 0 0 {name=p10 lab=P1}
C {opin.sym} -400 300 0 0 {name=p11 lab=P1B}
C {opin.sym} -400 330 0 0 {name=p12 lab=P2}
C {opin.sym} -400 360 0 0 {name=p13 lab=P2B}
C {opin.sym} -400 390 0 0 {name=p14 lab=P1E}
C {opin.sym} -400 420 0 0 {name=p15 lab=P2E}
C {opin.sym} -400 450 0 0 {name=p16 lab=P2EB}
C {opin.sym} -400 480 0 0 {name=p17 lab=B2}
C {opin.sym} -400 510 0 0 {name=p18 lab=B2E}
C {opin.sym} -400 540 0 0 {name=p19 lab=RNGB}
C {opin.sym} -400 570 0 0 {name=p20 lab=WL}
C {opin.sym} -400 600 0 0 {name=p21 lab=WH}
C {opin.sym} -400 630 0 0 {name=p22 lab=CMPCLK}
C {opin.sym} -400 660 0 0 {name=p23 lab=CMPCLKB}
C {opin.sym} -400 690 0 0 {name=p24 lab=CLR}
C {opin.sym} -400 720 0 0 {name=p25 lab=EVTH}
T {Non-overlapping phases} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLKH}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {minimum inverter} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=CLKH}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {minimum inverter} 480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {minimum NOR} 900 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum NOR} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=nor_1}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {minimum NOR} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=nor_1}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {minimum NOR} 2160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN4
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=dly_1}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {100 fF: at least 20 ns from early to late phase} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=MP4
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 170 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 200 0 0 {name=l30 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 440 230 0 1 {name=l31 sig_type=std_logic lab=dly_1}
C {lab_pin.sym} 440 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {100 fF: at least 20 ns from early to late phase} 480 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=C1
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 170 0 0 {name=l33 sig_type=std_logic lab=dly_1}
C {lab_pin.sym} 840 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {100 fF: at least 20 ns from early to late phase} 900 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=MN5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 170 0 1 {name=l35 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1240 200 0 0 {name=l36 sig_type=std_logic lab=dly_1}
C {lab_pin.sym} 1280 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {minimum inverter} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MP5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 170 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 200 0 0 {name=l40 sig_type=std_logic lab=dly_1}
C {lab_pin.sym} 1700 230 0 1 {name=l41 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1700 200 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {minimum inverter} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MN6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 1 {name=l43 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2080 200 0 0 {name=l44 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2120 230 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {minimum inverter} 2160 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l48 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 430 0 1 {name=l49 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 20 400 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {minimum inverter} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=MN7
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 370 0 1 {name=l51 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 400 400 0 0 {name=l52 sig_type=std_logic lab=CLKH}
C {lab_pin.sym} 440 430 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 400 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {minimum NOR} 480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=MN8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 370 0 1 {name=l55 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 820 400 0 0 {name=l56 sig_type=std_logic lab=P1}
C {lab_pin.sym} 860 430 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 400 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {minimum NOR} 900 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 400 0 0 {name=MP7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 370 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 400 0 0 {name=l60 sig_type=std_logic lab=CLKH}
C {lab_pin.sym} 1280 430 0 1 {name=l61 sig_type=std_logic lab=nor_2}
C {lab_pin.sym} 1280 400 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {minimum NOR} 1320 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=MP8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 370 0 1 {name=l63 sig_type=std_logic lab=nor_2}
C {lab_pin.sym} 1660 400 0 0 {name=l64 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1700 430 0 1 {name=l65 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1700 400 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {minimum NOR} 1740 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MN9
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 370 0 1 {name=l67 sig_type=std_logic lab=dly_2}
C {lab_pin.sym} 2080 400 0 0 {name=l68 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 2120 430 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 400 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {100 fF: at least 20 ns from early to late phase} 2160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP9
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l72 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 20 630 0 1 {name=l73 sig_type=std_logic lab=dly_2}
C {lab_pin.sym} 20 600 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {100 fF: at least 20 ns from early to late phase} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=C2
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l75 sig_type=std_logic lab=dly_2}
C {lab_pin.sym} 420 630 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {100 fF: at least 20 ns from early to late phase} 480 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MN10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 570 0 1 {name=l77 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 600 0 0 {name=l78 sig_type=std_logic lab=dly_2}
C {lab_pin.sym} 860 630 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {minimum inverter} 900 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=MP10
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 570 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 600 0 0 {name=l82 sig_type=std_logic lab=dly_2}
C {lab_pin.sym} 1280 630 0 1 {name=l83 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1280 600 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {minimum inverter} 1320 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=MN11
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 570 0 1 {name=l85 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1660 600 0 0 {name=l86 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1700 630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {minimum inverter} 1740 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MP11
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 570 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 600 0 0 {name=l90 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2120 630 0 1 {name=l91 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 2120 600 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {minimum inverter} 2160 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN12
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l93 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} -20 800 0 0 {name=l94 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 20 830 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {minimum inverter} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=MP12
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 770 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 800 0 0 {name=l98 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 440 830 0 1 {name=l99 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 440 800 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {minimum inverter} 480 840 0 0 0.15 0.15 {}
T {CS2 phases, RNG low holds CS2 on VDARK} 0 920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MN13
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l101 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} -20 1000 0 0 {name=l102 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 20 1030 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {minimum inverter} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=MP13
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 970 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1000 0 0 {name=l106 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 440 1030 0 1 {name=l107 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 440 1000 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {minimum inverter} 480 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=MN14
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 970 0 1 {name=l109 sig_type=std_logic lab=B2}
C {lab_pin.sym} 820 1000 0 0 {name=l110 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 860 1030 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1000 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {minimum NOR} 900 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=MN15
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 970 0 1 {name=l113 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1240 1000 0 0 {name=l114 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 1280 1030 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1000 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {minimum NOR} 1320 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1000 0 0 {name=MP14
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 970 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1000 0 0 {name=l118 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1700 1030 0 1 {name=l119 sig_type=std_logic lab=nor_3}
C {lab_pin.sym} 1700 1000 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {minimum NOR} 1740 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1000 0 0 {name=MP15
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 970 0 1 {name=l121 sig_type=std_logic lab=nor_3}
C {lab_pin.sym} 2080 1000 0 0 {name=l122 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 2120 1030 0 1 {name=l123 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2120 1000 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {minimum NOR} 2160 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MN16
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 1 {name=l125 sig_type=std_logic lab=B2E}
C {lab_pin.sym} -20 1200 0 0 {name=l126 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 20 1230 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {minimum NOR} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=MN17
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1170 0 1 {name=l129 sig_type=std_logic lab=B2E}
C {lab_pin.sym} 400 1200 0 0 {name=l130 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 440 1230 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1200 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {minimum NOR} 480 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1200 0 0 {name=MP16
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1170 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l134 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 860 1230 0 1 {name=l135 sig_type=std_logic lab=nor_4}
C {lab_pin.sym} 860 1200 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {minimum NOR} 900 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1200 0 0 {name=MP17
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1170 0 1 {name=l137 sig_type=std_logic lab=nor_4}
C {lab_pin.sym} 1240 1200 0 0 {name=l138 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 1280 1230 0 1 {name=l139 sig_type=std_logic lab=B2E}
C {lab_pin.sym} 1280 1200 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {minimum NOR} 1320 1240 0 0 0.15 0.15 {}
T {Strobe, about 2 us into P1} 0 1320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MP18
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l142 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 1430 0 1 {name=l143 sig_type=std_logic lab=ds}
C {lab_pin.sym} 20 1400 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {precharge within ns of P1 falling} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1400 0 0 {name=MN18
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1370 0 1 {name=l145 sig_type=std_logic lab=ds}
C {lab_pin.sym} 400 1400 0 0 {name=l146 sig_type=std_logic lab=P1}
C {lab_pin.sym} 440 1430 0 1 {name=l147 sig_type=std_logic lab=dx}
C {lab_pin.sym} 440 1400 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {enables the ramp in P1} 480 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=MN19
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1370 0 1 {name=l149 sig_type=std_logic lab=dx}
C {lab_pin.sym} 820 1400 0 0 {name=l150 sig_type=std_logic lab=NB}
C {lab_pin.sym} 860 1430 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1400 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {unit sink, 0.5 uA ramp current} 900 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1400 0 0 {name=C3
model=cap_cmim
w=19u
l=19u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 1370 0 0 {name=l153 sig_type=std_logic lab=ds}
C {lab_pin.sym} 1260 1430 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {544 fF: 2 us to the inverter threshold at 0.5 uA} 1320 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1400 0 0 {name=MN20
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1370 0 1 {name=l155 sig_type=std_logic lab=dsb}
C {lab_pin.sym} 1660 1400 0 0 {name=l156 sig_type=std_logic lab=ds}
C {lab_pin.sym} 1700 1430 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1400 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {long, limits current on the slow ramp} 1740 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1400 0 0 {name=MP19
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1370 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1400 0 0 {name=l160 sig_type=std_logic lab=ds}
C {lab_pin.sym} 2120 1430 0 1 {name=l161 sig_type=std_logic lab=dsb}
C {lab_pin.sym} 2120 1400 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {long, limits current on the slow ramp} 2160 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MN21
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 1 {name=l163 sig_type=std_logic lab=CMPCLK}
C {lab_pin.sym} -20 1600 0 0 {name=l164 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 20 1630 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {minimum NOR} 60 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=MN22
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1570 0 1 {name=l167 sig_type=std_logic lab=CMPCLK}
C {lab_pin.sym} 400 1600 0 0 {name=l168 sig_type=std_logic lab=dsb}
C {lab_pin.sym} 440 1630 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1600 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {minimum NOR} 480 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=MP20
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1570 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1600 0 0 {name=l172 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 860 1630 0 1 {name=l173 sig_type=std_logic lab=nor_5}
C {lab_pin.sym} 860 1600 0 1 {name=l174 sig_type=std_logic lab=VDD}
T {minimum NOR} 900 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=MP21
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1570 0 1 {name=l175 sig_type=std_logic lab=nor_5}
C {lab_pin.sym} 1240 1600 0 0 {name=l176 sig_type=std_logic lab=dsb}
C {lab_pin.sym} 1280 1630 0 1 {name=l177 sig_type=std_logic lab=CMPCLK}
C {lab_pin.sym} 1280 1600 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {minimum NOR} 1320 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=MN23
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1570 0 1 {name=l179 sig_type=std_logic lab=CMPCLKB}
C {lab_pin.sym} 1660 1600 0 0 {name=l180 sig_type=std_logic lab=CMPCLK}
C {lab_pin.sym} 1700 1630 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1600 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {minimum inverter} 1740 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1600 0 0 {name=MP22
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1570 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1600 0 0 {name=l184 sig_type=std_logic lab=CMPCLK}
C {lab_pin.sym} 2120 1630 0 1 {name=l185 sig_type=std_logic lab=CMPCLKB}
C {lab_pin.sym} 2120 1600 0 1 {name=l186 sig_type=std_logic lab=VDD}
T {minimum inverter} 2160 1640 0 0 0.15 0.15 {}
T {Window: HI pulls OUT down in P1 after the strobe, LO lifts it in P2} 0 1720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MN24
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 1 {name=l187 sig_type=std_logic lab=rq1}
C {lab_pin.sym} -20 1800 0 0 {name=l188 sig_type=std_logic lab=HI}
C {lab_pin.sym} 20 1830 0 1 {name=l189 sig_type=std_logic lab=nand_1}
C {lab_pin.sym} 20 1800 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {minimum NAND} 60 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1800 0 0 {name=MN25
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1770 0 1 {name=l191 sig_type=std_logic lab=nand_1}
C {lab_pin.sym} 400 1800 0 0 {name=l192 sig_type=std_logic lab=dsb}
C {lab_pin.sym} 440 1830 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1800 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {minimum NAND} 480 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1800 0 0 {name=MP23
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1770 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1800 0 0 {name=l196 sig_type=std_logic lab=HI}
C {lab_pin.sym} 860 1830 0 1 {name=l197 sig_type=std_logic lab=rq1}
C {lab_pin.sym} 860 1800 0 1 {name=l198 sig_type=std_logic lab=VDD}
T {minimum NAND} 900 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1800 0 0 {name=MP24
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1770 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1800 0 0 {name=l200 sig_type=std_logic lab=dsb}
C {lab_pin.sym} 1280 1830 0 1 {name=l201 sig_type=std_logic lab=rq1}
C {lab_pin.sym} 1280 1800 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {minimum NAND} 1320 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1800 0 0 {name=MN26
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1770 0 1 {name=l203 sig_type=std_logic lab=rq2}
C {lab_pin.sym} 1660 1800 0 0 {name=l204 sig_type=std_logic lab=LO}
C {lab_pin.sym} 1700 1830 0 1 {name=l205 sig_type=std_logic lab=nand_2}
C {lab_pin.sym} 1700 1800 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {minimum NAND} 1740 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1800 0 0 {name=MN27
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1770 0 1 {name=l207 sig_type=std_logic lab=nand_2}
C {lab_pin.sym} 2080 1800 0 0 {name=l208 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2120 1830 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1800 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {minimum NAND} 2160 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MP25
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1970 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l212 sig_type=std_logic lab=LO}
C {lab_pin.sym} 20 2030 0 1 {name=l213 sig_type=std_logic lab=rq2}
C {lab_pin.sym} 20 2000 0 1 {name=l214 sig_type=std_logic lab=VDD}
T {minimum NAND} 60 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2000 0 0 {name=MP26
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1970 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2000 0 0 {name=l216 sig_type=std_logic lab=P2}
C {lab_pin.sym} 440 2030 0 1 {name=l217 sig_type=std_logic lab=rq2}
C {lab_pin.sym} 440 2000 0 1 {name=l218 sig_type=std_logic lab=VDD}
T {minimum NAND} 480 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2000 0 0 {name=MN28
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1970 0 1 {name=l219 sig_type=std_logic lab=wrq}
C {lab_pin.sym} 820 2000 0 0 {name=l220 sig_type=std_logic lab=rq1}
C {lab_pin.sym} 860 2030 0 1 {name=l221 sig_type=std_logic lab=nand_3}
C {lab_pin.sym} 860 2000 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {minimum NAND} 900 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2000 0 0 {name=MN29
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1970 0 1 {name=l223 sig_type=std_logic lab=nand_3}
C {lab_pin.sym} 1240 2000 0 0 {name=l224 sig_type=std_logic lab=rq2}
C {lab_pin.sym} 1280 2030 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2000 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {minimum NAND} 1320 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2000 0 0 {name=MP27
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1970 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 2000 0 0 {name=l228 sig_type=std_logic lab=rq1}
C {lab_pin.sym} 1700 2030 0 1 {name=l229 sig_type=std_logic lab=wrq}
C {lab_pin.sym} 1700 2000 0 1 {name=l230 sig_type=std_logic lab=VDD}
T {minimum NAND} 1740 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2000 0 0 {name=MP28
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1970 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 2000 0 0 {name=l232 sig_type=std_logic lab=rq2}
C {lab_pin.sym} 2120 2030 0 1 {name=l233 sig_type=std_logic lab=wrq}
C {lab_pin.sym} 2120 2000 0 1 {name=l234 sig_type=std_logic lab=VDD}
T {minimum NAND} 2160 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MN30
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2170 0 1 {name=l235 sig_type=std_logic lab=wrqb}
C {lab_pin.sym} -20 2200 0 0 {name=l236 sig_type=std_logic lab=wrq}
C {lab_pin.sym} 20 2230 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {minimum inverter} 60 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2200 0 0 {name=MP29
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 2170 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2200 0 0 {name=l240 sig_type=std_logic lab=wrq}
C {lab_pin.sym} 440 2230 0 1 {name=l241 sig_type=std_logic lab=wrqb}
C {lab_pin.sym} 440 2200 0 1 {name=l242 sig_type=std_logic lab=VDD}
T {minimum inverter} 480 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2200 0 0 {name=MN31
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2170 0 1 {name=l243 sig_type=std_logic lab=WL}
C {lab_pin.sym} 820 2200 0 0 {name=l244 sig_type=std_logic lab=wrqb}
C {lab_pin.sym} 860 2230 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 2200 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {break before make with WH} 900 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2200 0 0 {name=MN32
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2170 0 1 {name=l247 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1240 2200 0 0 {name=l248 sig_type=std_logic lab=WH}
C {lab_pin.sym} 1280 2230 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2200 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {break before make with WH} 1320 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2200 0 0 {name=MP30
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 2170 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 2200 0 0 {name=l252 sig_type=std_logic lab=wrqb}
C {lab_pin.sym} 1700 2230 0 1 {name=l253 sig_type=std_logic lab=nor_6}
C {lab_pin.sym} 1700 2200 0 1 {name=l254 sig_type=std_logic lab=VDD}
T {break before make with WH} 1740 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2200 0 0 {name=MP31
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2170 0 1 {name=l255 sig_type=std_logic lab=nor_6}
C {lab_pin.sym} 2080 2200 0 0 {name=l256 sig_type=std_logic lab=WH}
C {lab_pin.sym} 2120 2230 0 1 {name=l257 sig_type=std_logic lab=WL}
C {lab_pin.sym} 2120 2200 0 1 {name=l258 sig_type=std_logic lab=VDD}
T {break before make with WH} 2160 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MN33
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2370 0 1 {name=l259 sig_type=std_logic lab=WH}
C {lab_pin.sym} -20 2400 0 0 {name=l260 sig_type=std_logic lab=wrq}
C {lab_pin.sym} 20 2430 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {break before make with WL} 60 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2400 0 0 {name=MN34
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 2370 0 1 {name=l263 sig_type=std_logic lab=WH}
C {lab_pin.sym} 400 2400 0 0 {name=l264 sig_type=std_logic lab=WL}
C {lab_pin.sym} 440 2430 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 2400 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {break before make with WL} 480 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2400 0 0 {name=MP32
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 2370 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2400 0 0 {name=l268 sig_type=std_logic lab=wrq}
C {lab_pin.sym} 860 2430 0 1 {name=l269 sig_type=std_logic lab=nor_7}
C {lab_pin.sym} 860 2400 0 1 {name=l270 sig_type=std_logic lab=VDD}
T {break before make with WL} 900 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2400 0 0 {name=MP33
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2370 0 1 {name=l271 sig_type=std_logic lab=nor_7}
C {lab_pin.sym} 1240 2400 0 0 {name=l272 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1280 2430 0 1 {name=l273 sig_type=std_logic lab=WH}
C {lab_pin.sym} 1280 2400 0 1 {name=l274 sig_type=std_logic lab=VDD}
T {break before make with WL} 1320 2440 0 0 0.15 0.15 {}
T {Event: HI taken in P2 and held through P1} 0 2520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MN35
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2570 0 1 {name=l275 sig_type=std_logic lab=ex}
C {lab_pin.sym} -20 2600 0 0 {name=l276 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 2630 0 1 {name=l277 sig_type=std_logic lab=HI}
C {lab_pin.sym} 20 2600 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {minimum transmission gate} 60 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2600 0 0 {name=MP34
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 2570 0 1 {name=l279 sig_type=std_logic lab=HI}
C {lab_pin.sym} 400 2600 0 0 {name=l280 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 440 2630 0 1 {name=l281 sig_type=std_logic lab=ex}
C {lab_pin.sym} 440 2600 0 1 {name=l282 sig_type=std_logic lab=VDD}
T {minimum transmission gate} 480 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2600 0 0 {name=MN36
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2570 0 1 {name=l283 sig_type=std_logic lab=exb}
C {lab_pin.sym} 820 2600 0 0 {name=l284 sig_type=std_logic lab=ex}
C {lab_pin.sym} 860 2630 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 2600 0 1 {name=l286 sig_type=std_logic lab=VSS}
T {minimum NOR} 900 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2600 0 0 {name=MN37
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2570 0 1 {name=l287 sig_type=std_logic lab=exb}
C {lab_pin.sym} 1240 2600 0 0 {name=l288 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1280 2630 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2600 0 1 {name=l290 sig_type=std_logic lab=VSS}
T {minimum NOR} 1320 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2600 0 0 {name=MP35
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 2570 0 1 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 2600 0 0 {name=l292 sig_type=std_logic lab=ex}
C {lab_pin.sym} 1700 2630 0 1 {name=l293 sig_type=std_logic lab=nor_8}
C {lab_pin.sym} 1700 2600 0 1 {name=l294 sig_type=std_logic lab=VDD}
T {minimum NOR} 1740 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2600 0 0 {name=MP36
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2570 0 1 {name=l295 sig_type=std_logic lab=nor_8}
C {lab_pin.sym} 2080 2600 0 0 {name=l296 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 2120 2630 0 1 {name=l297 sig_type=std_logic lab=exb}
C {lab_pin.sym} 2120 2600 0 1 {name=l298 sig_type=std_logic lab=VDD}
T {minimum NOR} 2160 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2800 0 0 {name=MN38
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2770 0 1 {name=l299 sig_type=std_logic lab=EVTH}
C {lab_pin.sym} -20 2800 0 0 {name=l300 sig_type=std_logic lab=exb}
C {lab_pin.sym} 20 2830 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2800 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {minimum inverter} 60 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2800 0 0 {name=MP37
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 2770 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2800 0 0 {name=l304 sig_type=std_logic lab=exb}
C {lab_pin.sym} 440 2830 0 1 {name=l305 sig_type=std_logic lab=EVTH}
C {lab_pin.sym} 440 2800 0 1 {name=l306 sig_type=std_logic lab=VDD}
T {minimum inverter} 480 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2800 0 0 {name=MN39
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2770 0 1 {name=l307 sig_type=std_logic lab=ex}
C {lab_pin.sym} 820 2800 0 0 {name=l308 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 860 2830 0 1 {name=l309 sig_type=std_logic lab=EVTH}
C {lab_pin.sym} 860 2800 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {minimum transmission gate} 900 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2800 0 0 {name=MP38
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2770 0 1 {name=l311 sig_type=std_logic lab=EVTH}
C {lab_pin.sym} 1240 2800 0 0 {name=l312 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1280 2830 0 1 {name=l313 sig_type=std_logic lab=ex}
C {lab_pin.sym} 1280 2800 0 1 {name=l314 sig_type=std_logic lab=VDD}
T {minimum transmission gate} 1320 2840 0 0 0.15 0.15 {}
T {Power-up: CLR until the first sample after RSTH has ended} 0 2920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MN40
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2970 0 1 {name=l315 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -20 3000 0 0 {name=l316 sig_type=std_logic lab=RSTH}
C {lab_pin.sym} 20 3030 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l318 sig_type=std_logic lab=VSS}
T {minimum inverter} 60 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3000 0 0 {name=MP39
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 2970 0 1 {name=l319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 3000 0 0 {name=l320 sig_type=std_logic lab=RSTH}
C {lab_pin.sym} 440 3030 0 1 {name=l321 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 440 3000 0 1 {name=l322 sig_type=std_logic lab=VDD}
T {minimum inverter} 480 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3000 0 0 {name=MN41
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2970 0 1 {name=l323 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 820 3000 0 0 {name=l324 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 860 3030 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 3000 0 1 {name=l326 sig_type=std_logic lab=VSS}
T {minimum inverter} 900 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3000 0 0 {name=MP40
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2970 0 1 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 3000 0 0 {name=l328 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 1280 3030 0 1 {name=l329 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 1280 3000 0 1 {name=l330 sig_type=std_logic lab=VDD}
T {minimum inverter} 1320 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3000 0 0 {name=MN42
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 2970 0 1 {name=l331 sig_type=std_logic lab=seta}
C {lab_pin.sym} 1660 3000 0 0 {name=l332 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 1700 3030 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 3000 0 1 {name=l334 sig_type=std_logic lab=VSS}
T {minimum NOR} 1740 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3000 0 0 {name=MN43
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2970 0 1 {name=l335 sig_type=std_logic lab=seta}
C {lab_pin.sym} 2080 3000 0 0 {name=l336 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2120 3030 0 1 {name=l337 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 3000 0 1 {name=l338 sig_type=std_logic lab=VSS}
T {minimum NOR} 2160 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MP41
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3170 0 1 {name=l339 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3200 0 0 {name=l340 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 20 3230 0 1 {name=l341 sig_type=std_logic lab=nor_9}
C {lab_pin.sym} 20 3200 0 1 {name=l342 sig_type=std_logic lab=VDD}
T {minimum NOR} 60 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3200 0 0 {name=MP42
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 3170 0 1 {name=l343 sig_type=std_logic lab=nor_9}
C {lab_pin.sym} 400 3200 0 0 {name=l344 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 440 3230 0 1 {name=l345 sig_type=std_logic lab=seta}
C {lab_pin.sym} 440 3200 0 1 {name=l346 sig_type=std_logic lab=VDD}
T {minimum NOR} 480 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3200 0 0 {name=MN44
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 3170 0 1 {name=l347 sig_type=std_logic lab=qa}
C {lab_pin.sym} 820 3200 0 0 {name=l348 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 860 3230 0 1 {name=l349 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 3200 0 1 {name=l350 sig_type=std_logic lab=VSS}
T {minimum NOR} 900 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3200 0 0 {name=MN45
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3170 0 1 {name=l351 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1240 3200 0 0 {name=l352 sig_type=std_logic lab=qab}
C {lab_pin.sym} 1280 3230 0 1 {name=l353 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 3200 0 1 {name=l354 sig_type=std_logic lab=VSS}
T {minimum NOR} 1320 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3200 0 0 {name=MP43
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 3170 0 1 {name=l355 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 3200 0 0 {name=l356 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1700 3230 0 1 {name=l357 sig_type=std_logic lab=nor_10}
C {lab_pin.sym} 1700 3200 0 1 {name=l358 sig_type=std_logic lab=VDD}
T {minimum NOR} 1740 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3200 0 0 {name=MP44
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3170 0 1 {name=l359 sig_type=std_logic lab=nor_10}
C {lab_pin.sym} 2080 3200 0 0 {name=l360 sig_type=std_logic lab=qab}
C {lab_pin.sym} 2120 3230 0 1 {name=l361 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2120 3200 0 1 {name=l362 sig_type=std_logic lab=VDD}
T {minimum NOR} 2160 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3400 0 0 {name=MN46
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3370 0 1 {name=l363 sig_type=std_logic lab=qab}
C {lab_pin.sym} -20 3400 0 0 {name=l364 sig_type=std_logic lab=seta}
C {lab_pin.sym} 20 3430 0 1 {name=l365 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3400 0 1 {name=l366 sig_type=std_logic lab=VSS}
T {minimum NOR} 60 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3400 0 0 {name=MN47
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 3370 0 1 {name=l367 sig_type=std_logic lab=qab}
C {lab_pin.sym} 400 3400 0 0 {name=l368 sig_type=std_logic lab=qa}
C {lab_pin.sym} 440 3430 0 1 {name=l369 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 3400 0 1 {name=l370 sig_type=std_logic lab=VSS}
T {minimum NOR} 480 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3400 0 0 {name=MP45
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 3370 0 1 {name=l371 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3400 0 0 {name=l372 sig_type=std_logic lab=seta}
C {lab_pin.sym} 860 3430 0 1 {name=l373 sig_type=std_logic lab=nor_11}
C {lab_pin.sym} 860 3400 0 1 {name=l374 sig_type=std_logic lab=VDD}
T {minimum NOR} 900 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3400 0 0 {name=MP46
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3370 0 1 {name=l375 sig_type=std_logic lab=nor_11}
C {lab_pin.sym} 1240 3400 0 0 {name=l376 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1280 3430 0 1 {name=l377 sig_type=std_logic lab=qab}
C {lab_pin.sym} 1280 3400 0 1 {name=l378 sig_type=std_logic lab=VDD}
T {minimum NOR} 1320 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3400 0 0 {name=MN48
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 3370 0 1 {name=l379 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1660 3400 0 0 {name=l380 sig_type=std_logic lab=qab}
C {lab_pin.sym} 1700 3430 0 1 {name=l381 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 3400 0 1 {name=l382 sig_type=std_logic lab=VSS}
T {minimum NOR} 1740 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3400 0 0 {name=MN49
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3370 0 1 {name=l383 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2080 3400 0 0 {name=l384 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 2120 3430 0 1 {name=l385 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 3400 0 1 {name=l386 sig_type=std_logic lab=VSS}
T {minimum NOR} 2160 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MP47
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3570 0 1 {name=l387 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3600 0 0 {name=l388 sig_type=std_logic lab=qab}
C {lab_pin.sym} 20 3630 0 1 {name=l389 sig_type=std_logic lab=nor_12}
C {lab_pin.sym} 20 3600 0 1 {name=l390 sig_type=std_logic lab=VDD}
T {minimum NOR} 60 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3600 0 0 {name=MP48
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 3570 0 1 {name=l391 sig_type=std_logic lab=nor_12}
C {lab_pin.sym} 400 3600 0 0 {name=l392 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 440 3630 0 1 {name=l393 sig_type=std_logic lab=setb}
C {lab_pin.sym} 440 3600 0 1 {name=l394 sig_type=std_logic lab=VDD}
T {minimum NOR} 480 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3600 0 0 {name=MN50
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 3570 0 1 {name=l395 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 3600 0 0 {name=l396 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 860 3630 0 1 {name=l397 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 3600 0 1 {name=l398 sig_type=std_logic lab=VSS}
T {minimum NOR} 900 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3600 0 0 {name=MN51
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3570 0 1 {name=l399 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 3600 0 0 {name=l400 sig_type=std_logic lab=qbb}
C {lab_pin.sym} 1280 3630 0 1 {name=l401 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 3600 0 1 {name=l402 sig_type=std_logic lab=VSS}
T {minimum NOR} 1320 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3600 0 0 {name=MP49
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 3570 0 1 {name=l403 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 3600 0 0 {name=l404 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1700 3630 0 1 {name=l405 sig_type=std_logic lab=nor_13}
C {lab_pin.sym} 1700 3600 0 1 {name=l406 sig_type=std_logic lab=VDD}
T {minimum NOR} 1740 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3600 0 0 {name=MP50
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3570 0 1 {name=l407 sig_type=std_logic lab=nor_13}
C {lab_pin.sym} 2080 3600 0 0 {name=l408 sig_type=std_logic lab=qbb}
C {lab_pin.sym} 2120 3630 0 1 {name=l409 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 3600 0 1 {name=l410 sig_type=std_logic lab=VDD}
T {minimum NOR} 2160 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3800 0 0 {name=MN52
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3770 0 1 {name=l411 sig_type=std_logic lab=qbb}
C {lab_pin.sym} -20 3800 0 0 {name=l412 sig_type=std_logic lab=setb}
C {lab_pin.sym} 20 3830 0 1 {name=l413 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3800 0 1 {name=l414 sig_type=std_logic lab=VSS}
T {minimum NOR} 60 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3800 0 0 {name=MN53
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 3770 0 1 {name=l415 sig_type=std_logic lab=qbb}
C {lab_pin.sym} 400 3800 0 0 {name=l416 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 3830 0 1 {name=l417 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 3800 0 1 {name=l418 sig_type=std_logic lab=VSS}
T {minimum NOR} 480 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3800 0 0 {name=MP51
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 3770 0 1 {name=l419 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3800 0 0 {name=l420 sig_type=std_logic lab=setb}
C {lab_pin.sym} 860 3830 0 1 {name=l421 sig_type=std_logic lab=nor_14}
C {lab_pin.sym} 860 3800 0 1 {name=l422 sig_type=std_logic lab=VDD}
T {minimum NOR} 900 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3800 0 0 {name=MP52
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3770 0 1 {name=l423 sig_type=std_logic lab=nor_14}
C {lab_pin.sym} 1240 3800 0 0 {name=l424 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 3830 0 1 {name=l425 sig_type=std_logic lab=qbb}
C {lab_pin.sym} 1280 3800 0 1 {name=l426 sig_type=std_logic lab=VDD}
T {minimum NOR} 1320 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3800 0 0 {name=MN54
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 3770 0 1 {name=l427 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1660 3800 0 0 {name=l428 sig_type=std_logic lab=RSTH}
C {lab_pin.sym} 1700 3830 0 1 {name=l429 sig_type=std_logic lab=nand_4}
C {lab_pin.sym} 1700 3800 0 1 {name=l430 sig_type=std_logic lab=VSS}
T {minimum NAND} 1740 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3800 0 0 {name=MN55
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3770 0 1 {name=l431 sig_type=std_logic lab=nand_4}
C {lab_pin.sym} 2080 3800 0 0 {name=l432 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 3830 0 1 {name=l433 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 3800 0 1 {name=l434 sig_type=std_logic lab=VSS}
T {minimum NAND} 2160 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4000 0 0 {name=MP53
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3970 0 1 {name=l435 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 4000 0 0 {name=l436 sig_type=std_logic lab=RSTH}
C {lab_pin.sym} 20 4030 0 1 {name=l437 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 20 4000 0 1 {name=l438 sig_type=std_logic lab=VDD}
T {minimum NAND} 60 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4000 0 0 {name=MP54
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 3970 0 1 {name=l439 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 4000 0 0 {name=l440 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 4030 0 1 {name=l441 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 440 4000 0 1 {name=l442 sig_type=std_logic lab=VDD}
T {minimum NAND} 480 4040 0 0 0.15 0.15 {}
