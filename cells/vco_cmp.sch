v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_cmp  threshold comparators} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 90 0 0 {name=p4 lab=VDARK}
C {ipin.sym} -400 120 0 0 {name=p5 lab=P1}
C {ipin.sym} -400 150 0 0 {name=p6 lab=P1B}
C {ipin.sym} -400 180 0 0 {name=p7 lab=P2}
C {ipin.sym} -400 210 0 0 {name=p8 lab=P2B}
C {ipin.sym} -400 240 0 0 {name=p9 lab=P2E}
C {ipin.sym} -400 270 0 0 {name=p10 lab=P2EB}
C {ipin.sym} -400 300 0 0 {name=p11 lab=CMPCLK}
C {ipin.sym} -400 330 0 0 {name=p12 lab=CMPCLKB}
C {ipin.sym} -400 360 0 0 {name=p13 lab=PB}
C {ipin.sym} -400 390 0 0 {name=p14 lab=NB}
C {opin.sym} -400 420 0 0 {name=p15 lab=HI}
C {opin.sym} -400 450 0 0 {name=p16 lab=LO}
T {Comparator H: input capacitors} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=g1h}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ah0}
T {100 fF, half of VHI's divider} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l4 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=ah0}
C {lab_pin.sym} 440 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
T {reference in P2, 100 fF settles in ns} 480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 1 {name=l7 sig_type=std_logic lab=ah0}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=P1}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {OUT in P1, with its PMOS over 0.9 to 2.5 V} 900 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=ah0}
C {lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {OUT in P1, with its NMOS over 0.9 to 2.5 V} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C2
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 -30 0 0 {name=l15 sig_type=std_logic lab=g1h}
C {lab_pin.sym} 1680 30 0 0 {name=l16 sig_type=std_logic lab=ah1}
T {100 fF, half of VHI's divider} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l17 sig_type=std_logic lab=ah1}
C {lab_pin.sym} 2080 0 0 0 {name=l18 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2120 30 0 1 {name=l19 sig_type=std_logic lab=VDARK}
C {lab_pin.sym} 2120 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {reference in P2, settles in ns} 2160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=ah1}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {OUT in P1, with its PMOS over 0.9 to 2.5 V} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=MP3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 170 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 200 0 0 {name=l26 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 440 230 0 1 {name=l27 sig_type=std_logic lab=ah1}
C {lab_pin.sym} 440 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {OUT in P1, with its NMOS over 0.9 to 2.5 V} 480 240 0 0 0.15 0.15 {}
T {Comparator H: preamplifier, second stage matched to the first} 0 320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP4
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=g1h}
C {lab_pin.sym} 20 430 0 1 {name=l31 sig_type=std_logic lab=o1h}
C {lab_pin.sym} 20 400 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {gain about 200 at 0.25 uA} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=MN4
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 370 0 1 {name=l33 sig_type=std_logic lab=o1h}
C {lab_pin.sym} 400 400 0 0 {name=l34 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {half a unit, 0.25 uA} 480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=MP5
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 370 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l38 sig_type=std_logic lab=o1h}
C {lab_pin.sym} 860 430 0 1 {name=l39 sig_type=std_logic lab=o2h}
C {lab_pin.sym} 860 400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {gain about 200 at 0.25 uA} 900 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=MN5
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 370 0 1 {name=l41 sig_type=std_logic lab=o2h}
C {lab_pin.sym} 1240 400 0 0 {name=l42 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {half a unit, 0.25 uA} 1320 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=MP6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 370 0 1 {name=l45 sig_type=std_logic lab=o1h}
C {lab_pin.sym} 1660 400 0 0 {name=l46 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 1700 430 0 1 {name=l47 sig_type=std_logic lab=g1h}
C {lab_pin.sym} 1700 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {auto-zero, small: its charge offsets the input} 1740 440 0 0 0.15 0.15 {}
T {Comparator H: latch, transparent while CMPCLK is high} 0 520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=mh}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=CMPCLK}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=o2h}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {minimum, samples the preamplifier} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=MP7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 570 0 1 {name=l53 sig_type=std_logic lab=o2h}
C {lab_pin.sym} 400 600 0 0 {name=l54 sig_type=std_logic lab=CMPCLKB}
C {lab_pin.sym} 440 630 0 1 {name=l55 sig_type=std_logic lab=mh}
C {lab_pin.sym} 440 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {minimum, samples the preamplifier} 480 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MN7
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 570 0 1 {name=l57 sig_type=std_logic lab=mbh}
C {lab_pin.sym} 820 600 0 0 {name=l58 sig_type=std_logic lab=mh}
C {lab_pin.sym} 860 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {minimum inverter} 900 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=MP8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 570 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 600 0 0 {name=l62 sig_type=std_logic lab=mh}
C {lab_pin.sym} 1280 630 0 1 {name=l63 sig_type=std_logic lab=mbh}
C {lab_pin.sym} 1280 600 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {minimum inverter} 1320 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=MN8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 570 0 1 {name=l65 sig_type=std_logic lab=HI}
C {lab_pin.sym} 1660 600 0 0 {name=l66 sig_type=std_logic lab=mbh}
C {lab_pin.sym} 1700 630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {minimum inverter} 1740 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MP9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 570 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 600 0 0 {name=l70 sig_type=std_logic lab=mbh}
C {lab_pin.sym} 2120 630 0 1 {name=l71 sig_type=std_logic lab=HI}
C {lab_pin.sym} 2120 600 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {minimum inverter} 2160 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN9
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l73 sig_type=std_logic lab=mh}
C {lab_pin.sym} -20 800 0 0 {name=l74 sig_type=std_logic lab=CMPCLKB}
C {lab_pin.sym} 20 830 0 1 {name=l75 sig_type=std_logic lab=HI}
C {lab_pin.sym} 20 800 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {minimum, closes the loop when CMPCLK falls} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=MP10
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 770 0 1 {name=l77 sig_type=std_logic lab=HI}
C {lab_pin.sym} 400 800 0 0 {name=l78 sig_type=std_logic lab=CMPCLK}
C {lab_pin.sym} 440 830 0 1 {name=l79 sig_type=std_logic lab=mh}
C {lab_pin.sym} 440 800 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {minimum, closes the loop when CMPCLK falls} 480 840 0 0 0.15 0.15 {}
T {Comparator L: input capacitors} 0 920 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C3
model=cap_cmim
w=5.72u
l=5.72u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 970 0 0 {name=l81 sig_type=std_logic lab=g1l}
C {lab_pin.sym} 0 1030 0 0 {name=l82 sig_type=std_logic lab=al0}
T {50 fF unit, three of four for 0.75 VDARK} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1000 0 0 {name=C4
model=cap_cmim
w=5.72u
l=5.72u
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 0 {name=l83 sig_type=std_logic lab=g1l}
C {lab_pin.sym} 420 1030 0 0 {name=l84 sig_type=std_logic lab=al0}
T {50 fF unit, three of four for 0.75 VDARK} 480 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1000 0 0 {name=C5
model=cap_cmim
w=5.72u
l=5.72u
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 970 0 0 {name=l85 sig_type=std_logic lab=g1l}
C {lab_pin.sym} 840 1030 0 0 {name=l86 sig_type=std_logic lab=al0}
T {50 fF unit, three of four for 0.75 VDARK} 900 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=MN10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 970 0 1 {name=l87 sig_type=std_logic lab=al0}
C {lab_pin.sym} 1240 1000 0 0 {name=l88 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1280 1030 0 1 {name=l89 sig_type=std_logic lab=VDARK}
C {lab_pin.sym} 1280 1000 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {reference in P2, settles in ns} 1320 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=MN11
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 970 0 1 {name=l91 sig_type=std_logic lab=al0}
C {lab_pin.sym} 1660 1000 0 0 {name=l92 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1700 1030 0 1 {name=l93 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1700 1000 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {OUT in P1, with its PMOS over 0.9 to 2.5 V} 1740 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1000 0 0 {name=MP11
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 970 0 1 {name=l95 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2080 1000 0 0 {name=l96 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2120 1030 0 1 {name=l97 sig_type=std_logic lab=al0}
C {lab_pin.sym} 2120 1000 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {OUT in P1, with its NMOS over 0.9 to 2.5 V} 2160 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C6
model=cap_cmim
w=5.72u
l=5.72u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1170 0 0 {name=l99 sig_type=std_logic lab=g1l}
C {lab_pin.sym} 0 1230 0 0 {name=l100 sig_type=std_logic lab=al1}
T {50 fF unit, one of four for 0.75 VDARK} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=MN12
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1170 0 1 {name=l101 sig_type=std_logic lab=al1}
C {lab_pin.sym} 400 1200 0 0 {name=l102 sig_type=std_logic lab=P2}
C {lab_pin.sym} 440 1230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1200 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {reference in P2, settles in ns} 480 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MN13
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1170 0 1 {name=l105 sig_type=std_logic lab=al1}
C {lab_pin.sym} 820 1200 0 0 {name=l106 sig_type=std_logic lab=P1}
C {lab_pin.sym} 860 1230 0 1 {name=l107 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {OUT in P1, with its PMOS over 0.9 to 2.5 V} 900 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1200 0 0 {name=MP12
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1170 0 1 {name=l109 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 1200 0 0 {name=l110 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1280 1230 0 1 {name=l111 sig_type=std_logic lab=al1}
C {lab_pin.sym} 1280 1200 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {OUT in P1, with its NMOS over 0.9 to 2.5 V} 1320 1240 0 0 0.15 0.15 {}
T {Comparator L: preamplifier, second stage matched to the first} 0 1320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MN14
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 1 {name=l113 sig_type=std_logic lab=o1l}
C {lab_pin.sym} -20 1400 0 0 {name=l114 sig_type=std_logic lab=g1l}
C {lab_pin.sym} 20 1430 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {gain about 200 at 0.25 uA} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1400 0 0 {name=MP13
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1370 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1400 0 0 {name=l118 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 1430 0 1 {name=l119 sig_type=std_logic lab=o1l}
C {lab_pin.sym} 440 1400 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {half a unit, 0.25 uA} 480 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=MN15
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1370 0 1 {name=l121 sig_type=std_logic lab=o2l}
C {lab_pin.sym} 820 1400 0 0 {name=l122 sig_type=std_logic lab=o1l}
C {lab_pin.sym} 860 1430 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1400 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {gain about 200 at 0.25 uA} 900 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1400 0 0 {name=MP14
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1370 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1400 0 0 {name=l126 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 1430 0 1 {name=l127 sig_type=std_logic lab=o2l}
C {lab_pin.sym} 1280 1400 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {half a unit, 0.25 uA} 1320 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1400 0 0 {name=MN16
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1370 0 1 {name=l129 sig_type=std_logic lab=g1l}
C {lab_pin.sym} 1660 1400 0 0 {name=l130 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1700 1430 0 1 {name=l131 sig_type=std_logic lab=o1l}
C {lab_pin.sym} 1700 1400 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {auto-zero, small: its charge offsets the input} 1740 1440 0 0 0.15 0.15 {}
T {Comparator L: latch, transparent while CMPCLK is high} 0 1520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MN17
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 1 {name=l133 sig_type=std_logic lab=ml}
C {lab_pin.sym} -20 1600 0 0 {name=l134 sig_type=std_logic lab=CMPCLK}
C {lab_pin.sym} 20 1630 0 1 {name=l135 sig_type=std_logic lab=o2l}
C {lab_pin.sym} 20 1600 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {minimum, samples the preamplifier} 60 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=MP15
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1570 0 1 {name=l137 sig_type=std_logic lab=o2l}
C {lab_pin.sym} 400 1600 0 0 {name=l138 sig_type=std_logic lab=CMPCLKB}
C {lab_pin.sym} 440 1630 0 1 {name=l139 sig_type=std_logic lab=ml}
C {lab_pin.sym} 440 1600 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {minimum, samples the preamplifier} 480 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=MN18
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1570 0 1 {name=l141 sig_type=std_logic lab=LO}
C {lab_pin.sym} 820 1600 0 0 {name=l142 sig_type=std_logic lab=ml}
C {lab_pin.sym} 860 1630 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1600 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {minimum inverter} 900 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=MP16
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1570 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1600 0 0 {name=l146 sig_type=std_logic lab=ml}
C {lab_pin.sym} 1280 1630 0 1 {name=l147 sig_type=std_logic lab=LO}
C {lab_pin.sym} 1280 1600 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {minimum inverter} 1320 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=MN19
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1570 0 1 {name=l149 sig_type=std_logic lab=mbbl}
C {lab_pin.sym} 1660 1600 0 0 {name=l150 sig_type=std_logic lab=LO}
C {lab_pin.sym} 1700 1630 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1600 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {minimum inverter} 1740 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1600 0 0 {name=MP17
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1570 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1600 0 0 {name=l154 sig_type=std_logic lab=LO}
C {lab_pin.sym} 2120 1630 0 1 {name=l155 sig_type=std_logic lab=mbbl}
C {lab_pin.sym} 2120 1600 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {minimum inverter} 2160 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MN20
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 1 {name=l157 sig_type=std_logic lab=ml}
C {lab_pin.sym} -20 1800 0 0 {name=l158 sig_type=std_logic lab=CMPCLKB}
C {lab_pin.sym} 20 1830 0 1 {name=l159 sig_type=std_logic lab=mbbl}
C {lab_pin.sym} 20 1800 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {minimum, closes the loop when CMPCLK falls} 60 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1800 0 0 {name=MP18
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1770 0 1 {name=l161 sig_type=std_logic lab=mbbl}
C {lab_pin.sym} 400 1800 0 0 {name=l162 sig_type=std_logic lab=CMPCLK}
C {lab_pin.sym} 440 1830 0 1 {name=l163 sig_type=std_logic lab=ml}
C {lab_pin.sym} 440 1800 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {minimum, closes the loop when CMPCLK falls} 480 1840 0 0 0.15 0.15 {}
