v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core  switched-capacitor integrator} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=VIN}
C {ipin.sym} -400 90 0 0 {name=p4 lab=VDARK}
C {opin.sym} -400 120 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 150 0 0 {name=p6 lab=SUM}
C {ipin.sym} -400 180 0 0 {name=p7 lab=INM}
C {ipin.sym} -400 210 0 0 {name=p8 lab=P1}
C {ipin.sym} -400 240 0 0 {name=p9 lab=P2}
C {ipin.sym} -400 270 0 0 {name=p10 lab=P1E}
C {ipin.sym} -400 300 0 0 {name=p11 lab=P2E}
C {ipin.sym} -400 330 0 0 {name=p12 lab=B2}
C {ipin.sym} -400 360 0 0 {name=p13 lab=B2E}
C {ipin.sym} -400 390 0 0 {name=p14 lab=RNGB}
C {ipin.sym} -400 420 0 0 {name=p15 lab=WL}
C {ipin.sym} -400 450 0 0 {name=p16 lab=WH}
C {ipin.sym} -400 480 0 0 {name=p17 lab=CLR}
C {ipin.sym} -400 510 0 0 {name=p18 lab=PB}
C {ipin.sym} -400 540 0 0 {name=p19 lab=NB}
T {CS1} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CS1
model=cap_cmim
w=5.72u
l=5.72u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=si1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=so1}
T {50 fF unit, 10 mV a cycle at full scale with its twin} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MS1A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 1 {name=l3 sig_type=std_logic lab=so1}
C {lab_pin.sym} 400 0 0 0 {name=l4 sig_type=std_logic lab=P1}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=VDARK}
C {lab_pin.sym} 440 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {outer plate to VDARK, 50 fF settles in ns} 480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MS1B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 1 {name=l7 sig_type=std_logic lab=so1}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=P2}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 860 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {outer plate to VIN, 50 fF settles in ns} 900 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MS1C
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 sig_type=std_logic lab=si1}
C {lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=VDARK}
C {lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {small: its charge lands on the summing node} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MS1D
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 sig_type=std_logic lab=si1}
C {lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1700 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {small: its charge lands on the summing node} 1740 40 0 0 0.15 0.15 {}
T {CS2} 0 120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CS2
model=cap_cmim
w=5.72u
l=5.72u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 170 0 0 {name=l19 sig_type=std_logic lab=si2}
C {lab_pin.sym} 0 230 0 0 {name=l20 sig_type=std_logic lab=so2}
T {50 fF unit, 10 mV a cycle at full scale with its twin} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MS2A
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 170 0 1 {name=l21 sig_type=std_logic lab=so2}
C {lab_pin.sym} 400 200 0 0 {name=l22 sig_type=std_logic lab=P1}
C {lab_pin.sym} 440 230 0 1 {name=l23 sig_type=std_logic lab=VDARK}
C {lab_pin.sym} 440 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {outer plate to VDARK, 50 fF settles in ns} 480 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MS2B
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 170 0 1 {name=l25 sig_type=std_logic lab=so2}
C {lab_pin.sym} 820 200 0 0 {name=l26 sig_type=std_logic lab=B2}
C {lab_pin.sym} 860 230 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 860 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {outer plate to VIN, 50 fF settles in ns} 900 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=MS2C
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 170 0 1 {name=l29 sig_type=std_logic lab=si2}
C {lab_pin.sym} 1240 200 0 0 {name=l30 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1280 230 0 1 {name=l31 sig_type=std_logic lab=VDARK}
C {lab_pin.sym} 1280 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {small: its charge lands on the summing node} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MS2D
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 170 0 1 {name=l33 sig_type=std_logic lab=si2}
C {lab_pin.sym} 1660 200 0 0 {name=l34 sig_type=std_logic lab=B2E}
C {lab_pin.sym} 1700 230 0 1 {name=l35 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1700 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {small: its charge lands on the summing node} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MS2E
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 1 {name=l37 sig_type=std_logic lab=so2}
C {lab_pin.sym} 2080 200 0 0 {name=l38 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 2120 230 0 1 {name=l39 sig_type=std_logic lab=VDARK}
C {lab_pin.sym} 2120 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {holds CS2 on VDARK in the 50 Hz range} 2160 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS2F
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l41 sig_type=std_logic lab=si2}
C {lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 20 430 0 1 {name=l43 sig_type=std_logic lab=VDARK}
C {lab_pin.sym} 20 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {holds CS2 on VDARK in the 50 Hz range} 60 440 0 0 0.15 0.15 {}
T {Window capacitor} 0 520 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CW
model=cap_cmim
w=71.6u
l=71.6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 570 0 0 {name=l45 sig_type=std_logic lab=wi}
C {lab_pin.sym} 0 630 0 0 {name=l46 sig_type=std_logic lab=wo}
T {CW VDARK / CINT = 1.0 V window} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MWA
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 570 0 1 {name=l47 sig_type=std_logic lab=wo}
C {lab_pin.sym} 400 600 0 0 {name=l48 sig_type=std_logic lab=WH}
C {lab_pin.sym} 440 630 0 1 {name=l49 sig_type=std_logic lab=VDARK}
C {lab_pin.sym} 440 600 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {7.7 pF to VDARK within 0.1 us} 480 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MWB
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 570 0 1 {name=l51 sig_type=std_logic lab=wo}
C {lab_pin.sym} 820 600 0 0 {name=l52 sig_type=std_logic lab=WL}
C {lab_pin.sym} 860 630 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 600 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {7.7 pF to VSS within 0.1 us} 900 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=MWC
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 570 0 1 {name=l55 sig_type=std_logic lab=wi}
C {lab_pin.sym} 1240 600 0 0 {name=l56 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1280 630 0 1 {name=l57 sig_type=std_logic lab=VDARK}
C {lab_pin.sym} 1280 600 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {7.7 pF inner plate, 0.1 us} 1320 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=MWD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 570 0 1 {name=l59 sig_type=std_logic lab=wi}
C {lab_pin.sym} 1660 600 0 0 {name=l60 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1700 630 0 1 {name=l61 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1700 600 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {7.7 pF transfer, well inside the OTA's own time} 1740 640 0 0 0.15 0.15 {}
T {Integrating capacitor and reset} 0 720 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CI1
model=cap_cmim
w=57.7u
l=57.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 770 0 0 {name=l63 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 0 830 0 0 {name=l64 sig_type=std_logic lab=OUT}
T {half of CINT, under 5,625 um2 (MIM.g)} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 800 0 0 {name=CI2
model=cap_cmim
w=57.7u
l=57.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 770 0 0 {name=l65 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 420 830 0 0 {name=l66 sig_type=std_logic lab=OUT}
T {half of CINT, under 5,625 um2 (MIM.g)} 480 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MCLR
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 770 0 1 {name=l67 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 800 0 0 {name=l68 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 860 830 0 1 {name=l69 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 860 800 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {discharges 10 pF in well under a cycle} 900 840 0 0 0.15 0.15 {}
T {Folded-cascode OTA, NMOS pair at VDARK} 0 920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MT
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l71 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1000 0 0 {name=l72 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 1030 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {two units, 1 uA tail} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=M1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 970 0 1 {name=l75 sig_type=std_logic lab=xa}
C {lab_pin.sym} 400 1000 0 0 {name=l76 sig_type=std_logic lab=VDARK}
C {lab_pin.sym} 440 1030 0 1 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 1000 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {wide and long for offset, weak inversion} 480 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=M2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 970 0 1 {name=l79 sig_type=std_logic lab=xb}
C {lab_pin.sym} 820 1000 0 0 {name=l80 sig_type=std_logic lab=INM}
C {lab_pin.sym} 860 1030 0 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 1000 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {wide and long for offset, weak inversion} 900 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1000 0 0 {name=MPA
l=2u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 970 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1000 0 0 {name=l84 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 1030 0 1 {name=l85 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1280 1000 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {1.5 units, 0.75 uA fold source} 1320 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1000 0 0 {name=MPB
l=2u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 970 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1000 0 0 {name=l88 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700 1030 0 1 {name=l89 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1700 1000 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {1.5 units, 0.75 uA fold source} 1740 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1000 0 0 {name=MCA
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 970 0 1 {name=l91 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2080 1000 0 0 {name=l92 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2120 1030 0 1 {name=l93 sig_type=std_logic lab=ya}
C {lab_pin.sym} 2120 1000 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {cascode at 0.25 uA, low VSG for headroom} 2160 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MCB
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 1 {name=l95 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 1200 0 0 {name=l96 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 1230 0 1 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 1200 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {cascode at 0.25 uA, low VSG for headroom} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=MNA
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1170 0 1 {name=l99 sig_type=std_logic lab=ya}
C {lab_pin.sym} 400 1200 0 0 {name=l100 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 440 1230 0 1 {name=l101 sig_type=std_logic lab=za}
C {lab_pin.sym} 440 1200 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {cascode at 0.25 uA} 480 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MNB
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1170 0 1 {name=l103 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 1200 0 0 {name=l104 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 860 1230 0 1 {name=l105 sig_type=std_logic lab=zb}
C {lab_pin.sym} 860 1200 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {cascode at 0.25 uA} 900 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=MMA
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1170 0 1 {name=l107 sig_type=std_logic lab=za}
C {lab_pin.sym} 1240 1200 0 0 {name=l108 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1280 1230 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1200 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {mirror at 0.25 uA, long for matching} 1320 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=MMB
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1170 0 1 {name=l111 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1660 1200 0 0 {name=l112 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1700 1230 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1200 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {mirror at 0.25 uA, long for matching} 1740 1240 0 0 0.15 0.15 {}
T {Cascode bias} 0 1320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MBP
l=8u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l116 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 1430 0 1 {name=l117 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 1400 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {long diode: VCP about VDD - 1.16 V at 0.25 uA} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1400 0 0 {name=MBPS
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1370 0 1 {name=l119 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 400 1400 0 0 {name=l120 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 1430 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1400 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {half a unit, 0.25 uA} 480 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=MBN
l=8u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1370 0 1 {name=l123 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 1400 0 0 {name=l124 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 860 1430 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1400 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {long diode: VCN about 0.9 V at 0.25 uA} 900 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1400 0 0 {name=MBNS
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1370 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1400 0 0 {name=l128 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 1430 0 1 {name=l129 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1280 1400 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {half a unit, 0.25 uA} 1320 1440 0 0 0.15 0.15 {}
