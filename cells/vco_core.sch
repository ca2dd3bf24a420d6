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

T {---- CS1, sampling capacitor ----} 0 -70 0 0 0.3 0.3 {}
T {MS1C and MS1D are small: their charge lands on the summing node.} 0 -35 0 0 0.15 0.15 {}
N 20 70 20 40 {}
C {lab_pin.sym} 20 40 0 0 {name=l1 lab=VDARK}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=P1E}
N 20 100 130 100 {}
C {lab_pin.sym} 130 100 0 1 {name=l3 lab=VSS}
N 320 70 320 40 {}
C {lab_pin.sym} 320 40 0 1 {name=l4 lab=SUM}
C {lab_pin.sym} 280 100 0 0 {name=l5 lab=P2E}
N 320 100 430 100 {}
C {lab_pin.sym} 430 100 0 1 {name=l6 lab=VSS}
N 20 130 20 150 {}
N 320 130 320 150 {}
N 20 150 180 150 {}
N 180 150 320 150 {}
N 180 150 180 170 {}
C {lab_wire.sym} 150 150 0 0 {name=l7 lab=si1}
C {sg13g2_pr/cap_cmim.sym} 180 200 0 0 {name=CS1 model=cap_cmim w=4.03u l=4.03u m=2 spiceprefix=X}
T {two 25 fF units} 195 232 0 0 0.15 0.15 {}
N 180 230 180 250 {}
N 20 250 180 250 {}
N 180 250 320 250 {}
N 20 250 20 270 {}
N 320 250 320 270 {}
C {lab_wire.sym} 150 250 0 0 {name=l8 lab=so1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MS1A l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=P1}
N 20 300 130 300 {}
C {lab_pin.sym} 130 300 0 1 {name=l10 lab=VSS}
N 20 330 20 360 {}
C {lab_pin.sym} 20 360 0 0 {name=l11 lab=VDARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MS1B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 2 1 {name=MS1C l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 2 1 {name=MS1D l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l12 lab=P2}
N 320 300 430 300 {}
C {lab_pin.sym} 430 300 0 1 {name=l13 lab=VSS}
N 320 330 320 360 {}
C {lab_pin.sym} 320 360 0 1 {name=l14 lab=VIN}

T {---- CS2, second sampling capacitor ----} 640 -70 0 0 0.3 0.3 {}
T {Q1 and Q1E stay on in the 50 Hz range, so both plates rest on VDARK.} 640 -35 0 0 0.15 0.15 {}
N 660 70 660 40 {}
C {lab_pin.sym} 660 40 0 0 {name=l15 lab=VDARK}
C {lab_pin.sym} 620 100 0 0 {name=l16 lab=Q1E}
N 660 100 770 100 {}
C {lab_pin.sym} 770 100 0 1 {name=l17 lab=VSS}
N 960 70 960 40 {}
C {lab_pin.sym} 960 40 0 1 {name=l18 lab=SUM}
C {lab_pin.sym} 920 100 0 0 {name=l19 lab=Q2E}
N 960 100 1070 100 {}
C {lab_pin.sym} 1070 100 0 1 {name=l20 lab=VSS}
N 660 130 660 150 {}
N 960 130 960 150 {}
N 660 150 820 150 {}
N 820 150 960 150 {}
N 820 150 820 170 {}
C {lab_wire.sym} 790 150 0 0 {name=l21 lab=si2}
C {sg13g2_pr/cap_cmim.sym} 820 200 0 0 {name=CS2 model=cap_cmim w=4.03u l=4.03u m=2 spiceprefix=X}
T {twin of CS1, common centroid} 835 232 0 0 0.15 0.15 {}
N 820 230 820 250 {}
N 660 250 820 250 {}
N 820 250 960 250 {}
N 660 250 660 270 {}
N 960 250 960 270 {}
C {lab_wire.sym} 790 250 0 0 {name=l22 lab=so2}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 300 0 0 {name=MS2A l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 300 0 0 {name=l23 lab=Q1}
N 660 300 770 300 {}
C {lab_pin.sym} 770 300 0 1 {name=l24 lab=VSS}
N 660 330 660 360 {}
C {lab_pin.sym} 660 360 0 0 {name=l25 lab=VDARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 300 0 0 {name=MS2B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 100 2 1 {name=MS2C l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 100 2 1 {name=MS2D l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 300 0 0 {name=l26 lab=Q2}
N 960 300 1070 300 {}
C {lab_pin.sym} 1070 300 0 1 {name=l27 lab=VSS}
N 960 330 960 360 {}
C {lab_pin.sym} 960 360 0 1 {name=l28 lab=VIN}

T {---- CW, window capacitor and its ramps ----} 1280 -70 0 0 0.3 0.3 {}
T {The inner plate joins the summing node only in a window cycle. WIR and WIN break before make.} 1280 -35 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1460 200 0 0 {name=CW model=cap_cmim w=71.6u l=71.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 100 2 1 {name=MWIR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 70 1300 40 {}
C {lab_pin.sym} 1300 40 0 0 {name=l29 lab=VDARK}
C {lab_pin.sym} 1260 100 0 0 {name=l30 lab=WIR}
N 1300 100 1410 100 {}
C {lab_pin.sym} 1410 100 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 100 2 1 {name=MWIN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1600 70 1600 40 {}
C {lab_pin.sym} 1600 40 0 1 {name=l32 lab=SUM}
C {lab_pin.sym} 1560 100 0 0 {name=l33 lab=WIN}
N 1600 100 1710 100 {}
C {lab_pin.sym} 1710 100 0 1 {name=l34 lab=VSS}
N 1300 130 1300 150 {}
N 1600 130 1600 150 {}
N 1300 150 1460 150 {}
N 1460 150 1600 150 {}
N 1460 150 1460 170 {}
C {lab_wire.sym} 1430 150 0 0 {name=l35 lab=wi}
T {CW VDARK / CINT = 1.0 V window} 1475 232 0 0 0.15 0.15 {}
N 1460 230 1460 250 {}
N 1300 250 1460 250 {}
N 1460 250 1600 250 {}
N 1300 250 1300 270 {}
N 1600 250 1600 270 {}
C {lab_wire.sym} 1430 250 0 0 {name=l36 lab=wo}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 300 0 0 {name=MWOS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 300 0 0 {name=l37 lab=WOS}
N 1300 300 1410 300 {}
C {lab_pin.sym} 1410 300 0 1 {name=l38 lab=VSS}
N 1300 330 1300 390 {}
C {lab_wire.sym} 1300 360 0 0 {name=l39 lab=rs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 420 0 0 {name=MRS l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 420 0 0 {name=l40 lab=NB}
N 1300 420 1300 450 {}
N 1300 450 1300 480 {}
C {lab_pin.sym} 1300 480 0 0 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 300 0 0 {name=MWOR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 300 0 0 {name=l42 lab=WOR}
N 1600 300 1710 300 {}
C {lab_pin.sym} 1710 300 0 1 {name=l43 lab=VSS}
N 1600 330 1600 390 {}
C {lab_wire.sym} 1600 360 0 0 {name=l44 lab=rr}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 420 2 0 {name=MRR l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1600 420 1600 450 {}
N 1600 450 1600 480 {}
C {lab_pin.sym} 1600 480 0 0 {name=l45 lab=VDARK}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 420 0 0 {name=MRD l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1800 420 1800 390 {}
N 1800 390 1800 360 {}
C {lab_pin.sym} 1800 360 0 1 {name=l46 lab=VDARK}
N 1640 420 1720 420 {}
N 1720 420 1760 420 {}
N 1720 420 1720 480 {}
N 1720 480 1800 480 {}
N 1800 450 1800 480 {}
N 1800 480 1800 510 {}
C {lab_wire.sym} 1780 480 0 0 {name=l47 lab=rg}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 540 0 0 {name=MRN l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 540 0 0 {name=l48 lab=NB}
N 1800 540 1800 570 {}
N 1800 570 1800 600 {}
C {lab_pin.sym} 1800 600 0 0 {name=l49 lab=VSS}
T {Each step of the outer plate is a 0.5 uA ramp, half the OTA's slew current, about 20 us for 10 pC.
The ramp source ends in triode at its rail, so the plate keeps a DC path at rest.
MWIR carries the off-node ramp, 0.5 uA. MWIN puts 7.7 pF on the node, well inside the OTA's own time.
MRS is one unit and ramps the plate down to VSS. MRR mirrors MRD from VDARK and ramps it up to VDARK.
MRD is a diode in its own well at VDARK, RG 0.34 to 0.50 V. MRN is one unit.} 1280 640 0 0 0.15 0.15 {}

T {---- Folded-cascode OTA, NMOS pair at VDARK ----} 100 760 0 0 0.3 0.3 {}
T {Fold sources of 1 uA against a 1 uA tail give 1 uA of slew current either way, twice the ramp.} 100 795 0 0 0.15 0.15 {}
N -360 860 -110 860 {}
N -110 860 180 860 {}
N 180 860 980 860 {}
C {lab_wire.sym} 620 860 0 0 {name=l50 lab=VDD}
N -360 1380 -110 1380 {}
N -110 1380 180 1380 {}
N 180 1380 980 1380 {}
C {lab_wire.sym} 620 1380 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 1050 0 1 {name=CI1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 1200 2 0 {name=CI2 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2040 1170 0 1 {name=CL model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 2 1 {name=MCLR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1160 0 0 {name=MT l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1040 0 0 {name=M1 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1040 0 1 {name=M2 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 920 0 1 {name=MPA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 180 890 180 860 {}
N 180 920 180 890 {}
C {lab_pin.sym} 220 920 0 1 {name=l52 lab=PB}
N 180 950 180 980 {}
N 180 980 180 1030 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 920 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 980 890 980 860 {}
N 980 920 980 890 {}
C {lab_pin.sym} 940 920 0 0 {name=l53 lab=PB}
N 980 950 980 980 {}
N 980 980 980 1030 {}
C {lab_pin.sym} 380 1040 0 0 {name=l54 lab=VDARK}
N 420 1010 420 980 {}
N 180 980 420 980 {}
C {lab_wire.sym} 300 980 0 0 {name=l55 lab=xa}
C {lab_pin.sym} 780 1040 0 1 {name=l56 lab=INM}
N 740 1010 740 980 {}
N 740 980 980 980 {}
C {lab_wire.sym} 900 980 0 0 {name=l57 lab=xb}
N 420 1040 740 1040 {}
C {lab_wire.sym} 600 1040 0 0 {name=l58 lab=VSS}
N 420 1070 420 1100 {}
N 420 1100 580 1100 {}
N 580 1100 740 1100 {}
N 740 1070 740 1100 {}
C {lab_wire.sym} 700 1100 0 0 {name=l59 lab=tail}
N 580 1100 580 1130 {}
C {lab_pin.sym} 540 1160 0 0 {name=l60 lab=NB}
N 580 1160 580 1190 {}
N 580 1190 580 1220 {}
C {lab_pin.sym} 580 1220 0 1 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1060 0 1 {name=MCA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1060 0 1 {name=l62 lab=vcp}
N 180 1060 70 1060 {}
C {lab_pin.sym} 70 1060 0 0 {name=l63 lab=VDD}
N 180 1090 180 1120 {}
N 180 1120 180 1150 {}
N 180 1120 300 1120 {}
N 300 1120 300 1300 {}
C {lab_wire.sym} 270 1120 0 0 {name=l64 lab=ya}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1060 0 0 {name=MCB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1060 0 0 {name=l65 lab=vcp}
N 980 1060 1090 1060 {}
C {lab_pin.sym} 1090 1060 0 1 {name=l66 lab=VDD}
N 980 1090 980 1120 {}
N 980 1120 980 1150 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1180 0 1 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1180 0 1 {name=l67 lab=vcn}
N 180 1180 70 1180 {}
C {lab_pin.sym} 70 1180 0 0 {name=l68 lab=VSS}
N 180 1210 180 1270 {}
C {lab_wire.sym} 180 1240 0 0 {name=l69 lab=za}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1180 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1180 0 0 {name=l70 lab=vcn}
N 980 1180 1090 1180 {}
C {lab_pin.sym} 1090 1180 0 1 {name=l71 lab=VSS}
N 980 1210 980 1270 {}
C {lab_wire.sym} 980 1240 0 0 {name=l72 lab=zb}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1300 0 1 {name=MMA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 1300 180 1330 {}
N 180 1330 180 1380 {}
N 220 1300 300 1300 {}
N 300 1300 940 1300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1300 0 0 {name=MMB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 1300 980 1330 {}
N 980 1330 980 1380 {}
T {M1 and M2 are wide and long: weak inversion for gm and offset. MT is two units, a 1 uA tail.
MPA and MPB are two units each, 1 uA fold sources. MCA and MCB are cascodes at 0.5 uA, low VSG for headroom.
MNA and MNB are cascodes at 0.5 uA. MMA and MMB mirror at 0.5 uA, long for matching.} 100 1410 0 0 0.15 0.15 {}

T {---- Cascode bias ----} -440 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 980 0 0 {name=MBP l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -360 980 -360 950 {}
N -360 950 -360 860 {}
N -400 980 -430 980 {}
N -430 980 -430 1040 {}
N -430 1040 -360 1040 {}
N -360 1010 -360 1040 {}
N -360 1040 -360 1110 {}
C {lab_wire.sym} -360 1080 0 0 {name=l73 lab=vcp}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 1140 0 0 {name=MBPS l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -400 1140 0 0 {name=l74 lab=NB}
N -360 1140 -360 1170 {}
N -360 1170 -360 1380 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -130 1140 0 0 {name=MBN l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -130 980 0 0 {name=MBNS l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -150 980 0 0 {name=l75 lab=PB}
N -110 980 -110 950 {}
N -110 950 -110 860 {}
N -110 1010 -110 1080 {}
N -110 1080 -110 1110 {}
C {lab_wire.sym} -110 1050 0 0 {name=l76 lab=vcn}
N -150 1140 -180 1140 {}
N -180 1140 -180 1080 {}
N -180 1080 -110 1080 {}
N -110 1140 -110 1170 {}
N -110 1170 -110 1380 {}
T {MBP: long diode, VCP about VDD - 1.16 V at 0.25 uA.
MBN: long diode, VCN about 0.9 V at 0.25 uA.
MBPS and MBNS are half a unit each.} -440 1410 0 0 0.15 0.15 {}

T {---- CINT, clear and load ----} 1100 760 0 0 0.3 0.3 {}
T {The OTA's inverting input INM is tied to SUM outside the cell, so int_pm can open the loop at a gate.} 1100 795 0 0 0.15 0.15 {}
N 1140 940 1220 940 {}
N 1220 940 1560 940 {}
C {lab_pin.sym} 1140 940 0 0 {name=l77 lab=SUM}
N 980 1120 1220 1120 {}
N 1220 1120 1560 1120 {}
N 1560 1120 2040 1120 {}
C {lab_wire.sym} 1420 1120 0 0 {name=l78 lab=OUT}
N 1220 940 1220 1010 {}
N 1220 1070 1220 1120 {}
C {lab_pin.sym} 1180 1040 0 0 {name=l79 lab=CLR}
N 1220 1040 1330 1040 {}
C {lab_pin.sym} 1330 1040 0 1 {name=l80 lab=VSS}
N 1560 940 1560 1020 {}
N 1560 1080 1560 1120 {}
N 1560 1120 1560 1170 {}
N 1560 1230 1560 1260 {}
C {lab_pin.sym} 1560 1260 0 0 {name=l81 lab=SUM}
T {CI1 and CI2 are the halves of CINT, each under 5,625 um2 (MIM.g).} 1600 980 0 0 0.15 0.15 {}
N 2040 1120 2040 1140 {}
N 2040 1200 2040 1230 {}
C {lab_pin.sym} 2040 1230 0 0 {name=l82 lab=VSS}
T {CL: 1 pF on OUT takes the comparators' kick, so the summing node stays within 0.1 V.} 1940 1260 0 0 0.15 0.15 {}
