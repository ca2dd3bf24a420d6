v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core.sch  switched-capacitor integrator and window} 0 -300 0 0 0.6 0.6 {}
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
C {ipin.sym} -400 330 0 0 {name=p12 lab=Q1}
C {ipin.sym} -400 360 0 0 {name=p13 lab=Q2}
C {ipin.sym} -400 390 0 0 {name=p14 lab=Q1E}
C {ipin.sym} -400 420 0 0 {name=p15 lab=Q2E}
C {ipin.sym} -400 450 0 0 {name=p16 lab=WIR}
C {ipin.sym} -400 480 0 0 {name=p17 lab=WIN}
C {ipin.sym} -400 510 0 0 {name=p18 lab=WOR}
C {ipin.sym} -400 540 0 0 {name=p19 lab=WOS}
C {ipin.sym} -400 570 0 0 {name=p20 lab=CLR}
C {ipin.sym} -400 600 0 0 {name=p21 lab=PB}
C {ipin.sym} -400 630 0 0 {name=p22 lab=NB}
T {The OTA's inverting input INM is tied to SUM outside the cell, so int_pm can open the loop at a gate.} -400 680 0 0 0.2 0.2 {}

T {---- CS1, sampling capacitor ----} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CS1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=si1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=so1}
T {50 fF unit} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MS1A l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l3 lab=so1}
C {lab_pin.sym} 400 0 0 0 {name=l4 lab=P1}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=VDARK}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MS1B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l7 lab=so1}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=P2}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 860 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MS1C l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=si1}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=P1E}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=VDARK}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=VSS}
T {small: its charge lands on the summing node} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MS1D l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=si1}
C {lab_pin.sym} 1660 0 0 0 {name=l16 lab=P2E}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=SUM}
C {lab_pin.sym} 1700 0 0 1 {name=l18 lab=VSS}
T {small: its charge lands on the summing node} 1740 40 0 0 0.15 0.15 {}

T {---- CS2, second sampling capacitor ----} 0 120 0 0 0.4 0.4 {}
T {Q1 and Q1E stay on in the 50 Hz range, so both plates rest on VDARK.} 0 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=CS2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l19 lab=si2}
C {lab_pin.sym} 0 270 0 0 {name=l20 lab=so2}
T {twin of CS1, common centroid} 40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 240 0 0 {name=MS2A l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 210 0 1 {name=l21 lab=so2}
C {lab_pin.sym} 400 240 0 0 {name=l22 lab=Q1}
C {lab_pin.sym} 440 270 0 1 {name=l23 lab=VDARK}
C {lab_pin.sym} 440 240 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 240 0 0 {name=MS2B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l25 lab=so2}
C {lab_pin.sym} 820 240 0 0 {name=l26 lab=Q2}
C {lab_pin.sym} 860 270 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 860 240 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 240 0 0 {name=MS2C l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l29 lab=si2}
C {lab_pin.sym} 1240 240 0 0 {name=l30 lab=Q1E}
C {lab_pin.sym} 1280 270 0 1 {name=l31 lab=VDARK}
C {lab_pin.sym} 1280 240 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 240 0 0 {name=MS2D l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l33 lab=si2}
C {lab_pin.sym} 1660 240 0 0 {name=l34 lab=Q2E}
C {lab_pin.sym} 1700 270 0 1 {name=l35 lab=SUM}
C {lab_pin.sym} 1700 240 0 1 {name=l36 lab=VSS}

T {---- CW, window capacitor, inner plate ----} 0 360 0 0 0.4 0.4 {}
T {The inner plate joins the summing node only in a window cycle. WIR and WIN break before make.} 0 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=CW model=cap_cmim w=71.6u l=71.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l37 lab=wi}
C {lab_pin.sym} 0 510 0 0 {name=l38 lab=wo}
T {CW VDARK / CINT = 1.0 V window} 40 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 480 0 0 {name=MWIR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 1 {name=l39 lab=wi}
C {lab_pin.sym} 400 480 0 0 {name=l40 lab=WIR}
C {lab_pin.sym} 440 510 0 1 {name=l41 lab=VDARK}
C {lab_pin.sym} 440 480 0 1 {name=l42 lab=VSS}
T {carries the off-node ramp, 0.5 uA} 480 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 480 0 0 {name=MWIN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l43 lab=wi}
C {lab_pin.sym} 820 480 0 0 {name=l44 lab=WIN}
C {lab_pin.sym} 860 510 0 1 {name=l45 lab=SUM}
C {lab_pin.sym} 860 480 0 1 {name=l46 lab=VSS}
T {7.7 pF on the node, well inside the OTA's own time} 900 520 0 0 0.15 0.15 {}

T {---- CW, outer plate ramps ----} 0 600 0 0 0.4 0.4 {}
T {Each step of the outer plate is a 0.5 uA ramp, half the OTA's slew current, about 20 us for 10 pC.} 0 630 0 0 0.2 0.2 {}
T {The ramp source ends in triode at its rail, so the plate keeps a DC path at rest.} 0 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MWOS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l47 lab=wo}
C {lab_pin.sym} -20 760 0 0 {name=l48 lab=WOS}
C {lab_pin.sym} 20 790 0 1 {name=l49 lab=rs}
C {lab_pin.sym} 20 760 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 760 0 0 {name=MRS l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 730 0 1 {name=l51 lab=rs}
C {lab_pin.sym} 400 760 0 0 {name=l52 lab=NB}
C {lab_pin.sym} 440 790 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 440 760 0 1 {name=l54 lab=VSS}
T {one unit, ramps the plate down to VSS} 480 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 760 0 0 {name=MWOR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 730 0 1 {name=l55 lab=wo}
C {lab_pin.sym} 820 760 0 0 {name=l56 lab=WOR}
C {lab_pin.sym} 860 790 0 1 {name=l57 lab=rr}
C {lab_pin.sym} 860 760 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 760 0 0 {name=MRR l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 730 0 1 {name=l59 lab=VDARK}
C {lab_pin.sym} 1240 760 0 0 {name=l60 lab=rg}
C {lab_pin.sym} 1280 790 0 1 {name=l61 lab=rr}
C {lab_pin.sym} 1280 760 0 1 {name=l62 lab=VDARK}
T {mirror of MRD from VDARK, ramps the plate up to VDARK} 1320 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 760 0 0 {name=MRD l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 730 0 1 {name=l63 lab=VDARK}
C {lab_pin.sym} 1660 760 0 0 {name=l64 lab=rg}
C {lab_pin.sym} 1700 790 0 1 {name=l65 lab=rg}
C {lab_pin.sym} 1700 760 0 1 {name=l66 lab=VDARK}
T {diode in its own well at VDARK, RG 0.34 to 0.50 V} 1740 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 760 0 0 {name=MRN l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l67 lab=rg}
C {lab_pin.sym} 2080 760 0 0 {name=l68 lab=NB}
C {lab_pin.sym} 2120 790 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2120 760 0 1 {name=l70 lab=VSS}
T {one unit} 2160 800 0 0 0.15 0.15 {}

T {---- CINT and clear ----} 0 900 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CI1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l71 lab=SUM}
C {lab_pin.sym} 0 1030 0 0 {name=l72 lab=OUT}
T {half of CINT, under 5,625 um2 (MIM.g)} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1000 0 0 {name=CI2 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l73 lab=SUM}
C {lab_pin.sym} 420 1030 0 0 {name=l74 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1260 1000 0 0 {name=CL model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l139 lab=OUT}
C {lab_pin.sym} 1260 1030 0 0 {name=l140 lab=VSS}
T {1 pF on OUT takes the comparators' kick, so the summing node stays within 0.1 V} 1300 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=MCLR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l75 lab=OUT}
C {lab_pin.sym} 820 1000 0 0 {name=l76 lab=CLR}
C {lab_pin.sym} 860 1030 0 1 {name=l77 lab=SUM}
C {lab_pin.sym} 860 1000 0 1 {name=l78 lab=VSS}

T {---- Folded-cascode OTA, NMOS pair at VDARK ----} 0 1120 0 0 0.4 0.4 {}
T {Fold sources of 1 uA against a 1 uA tail give 1 uA of slew current either way, twice the ramp.} 0 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1240 0 0 {name=MT l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l79 lab=tail}
C {lab_pin.sym} -20 1240 0 0 {name=l80 lab=NB}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 20 1240 0 1 {name=l82 lab=VSS}
T {two units, 1 uA tail} 60 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1240 0 0 {name=M1 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1210 0 1 {name=l83 lab=xa}
C {lab_pin.sym} 400 1240 0 0 {name=l84 lab=VDARK}
C {lab_pin.sym} 440 1270 0 1 {name=l85 lab=tail}
C {lab_pin.sym} 440 1240 0 1 {name=l86 lab=VSS}
T {wide and long: weak inversion for gm and offset} 480 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1240 0 0 {name=M2 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1210 0 1 {name=l87 lab=xb}
C {lab_pin.sym} 820 1240 0 0 {name=l88 lab=INM}
C {lab_pin.sym} 860 1270 0 1 {name=l89 lab=tail}
C {lab_pin.sym} 860 1240 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1240 0 0 {name=MPA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1210 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1240 1240 0 0 {name=l92 lab=PB}
C {lab_pin.sym} 1280 1270 0 1 {name=l93 lab=xa}
C {lab_pin.sym} 1280 1240 0 1 {name=l94 lab=VDD}
T {two units, 1 uA fold source} 1320 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1240 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1210 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1660 1240 0 0 {name=l96 lab=PB}
C {lab_pin.sym} 1700 1270 0 1 {name=l97 lab=xb}
C {lab_pin.sym} 1700 1240 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MCA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l99 lab=xa}
C {lab_pin.sym} -20 1440 0 0 {name=l100 lab=vcp}
C {lab_pin.sym} 20 1470 0 1 {name=l101 lab=ya}
C {lab_pin.sym} 20 1440 0 1 {name=l102 lab=VDD}
T {cascode at 0.5 uA, low VSG for headroom} 60 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1440 0 0 {name=MCB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1410 0 1 {name=l103 lab=xb}
C {lab_pin.sym} 400 1440 0 0 {name=l104 lab=vcp}
C {lab_pin.sym} 440 1470 0 1 {name=l105 lab=OUT}
C {lab_pin.sym} 440 1440 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1440 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1410 0 1 {name=l107 lab=ya}
C {lab_pin.sym} 820 1440 0 0 {name=l108 lab=vcn}
C {lab_pin.sym} 860 1470 0 1 {name=l109 lab=za}
C {lab_pin.sym} 860 1440 0 1 {name=l110 lab=VSS}
T {cascode at 0.5 uA} 900 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1440 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 1 {name=l111 lab=OUT}
C {lab_pin.sym} 1240 1440 0 0 {name=l112 lab=vcn}
C {lab_pin.sym} 1280 1470 0 1 {name=l113 lab=zb}
C {lab_pin.sym} 1280 1440 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1440 0 0 {name=MMA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 1 {name=l115 lab=za}
C {lab_pin.sym} 1660 1440 0 0 {name=l116 lab=ya}
C {lab_pin.sym} 1700 1470 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1700 1440 0 1 {name=l118 lab=VSS}
T {mirror at 0.5 uA, long for matching} 1740 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1440 0 0 {name=MMB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 1 {name=l119 lab=zb}
C {lab_pin.sym} 2080 1440 0 0 {name=l120 lab=ya}
C {lab_pin.sym} 2120 1470 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2120 1440 0 1 {name=l122 lab=VSS}

T {---- Cascode bias ----} 0 1560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1640 0 0 {name=MBP l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} -20 1640 0 0 {name=l124 lab=vcp}
C {lab_pin.sym} 20 1670 0 1 {name=l125 lab=vcp}
C {lab_pin.sym} 20 1640 0 1 {name=l126 lab=VDD}
T {long diode, VCP about VDD - 1.16 V at 0.25 uA} 60 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1640 0 0 {name=MBPS l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1610 0 1 {name=l127 lab=vcp}
C {lab_pin.sym} 400 1640 0 0 {name=l128 lab=NB}
C {lab_pin.sym} 440 1670 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 440 1640 0 1 {name=l130 lab=VSS}
T {half a unit} 480 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1640 0 0 {name=MBN l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1610 0 1 {name=l131 lab=vcn}
C {lab_pin.sym} 820 1640 0 0 {name=l132 lab=vcn}
C {lab_pin.sym} 860 1670 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 860 1640 0 1 {name=l134 lab=VSS}
T {long diode, VCN about 0.9 V at 0.25 uA} 900 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1640 0 0 {name=MBNS l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1610 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1240 1640 0 0 {name=l136 lab=PB}
C {lab_pin.sym} 1280 1670 0 1 {name=l137 lab=vcn}
C {lab_pin.sym} 1280 1640 0 1 {name=l138 lab=VDD}
T {half a unit} 1320 1680 0 0 0.15 0.15 {}
