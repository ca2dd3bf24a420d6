v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv.sch  biphasic current driver of the electrode} 0 -400 0 0 0.5 0.5 {}
T {---- Ports ----} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} 0 -240 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 -210 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 -180 0 1 {name=p3 lab=IDRV}
C {iopin.sym} 0 -150 0 1 {name=p4 lab=ELEC}
C {iopin.sym} 0 -120 0 1 {name=p5 lab=VMID}
C {ipin.sym} 200 -240 0 0 {name=p6 lab=CATH}
C {ipin.sym} 200 -210 0 0 {name=p7 lab=ANOD}
C {ipin.sym} 200 -180 0 0 {name=p8 lab=ZERO}
C {ipin.sym} 200 -150 0 0 {name=p9 lab=ISEL}

N 200 100 500 100 {}
N 500 100 640 100 {}
N 640 100 880 100 {}
N 880 100 1360 100 {}
N 1360 100 1620 100 {}
N 1620 100 1720 100 {}
N 1720 100 1920 100 {}
N 1920 100 2200 100 {}
C {lab_wire.sym} 1120 100 0 0 {name=l1 lab=VDD}
N 0 820 200 820 {}
N 200 820 380 820 {}
N 380 820 640 820 {}
N 640 820 880 820 {}
N 880 820 1040 820 {}
N 1040 820 1360 820 {}
N 1360 820 1620 820 {}
N 1620 820 1920 820 {}
N 1920 820 2200 820 {}
C {lab_wire.sym} 1120 820 0 0 {name=l2 lab=VSS}

T {---- Reference branches ----} 0 0 0 0 0.3 0.3 {}
T {M4 and M5 make a low-voltage cascode diode on PG.} 0 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 750 0 1 {name=M1 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 780 0 820 {}
N 0 720 0 690 {}
N 0 690 0 620 {}
C {lab_pin.sym} 0 620 0 0 {name=l3 lab=IDRV}
N 40 750 40 690 {}
N 40 690 0 690 {}
N 0 750 -50 750 {}
C {lab_pin.sym} -50 750 0 0 {name=l4 lab=VSS}
N 40 750 160 750 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 750 0 0 {name=M2 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 200 780 200 820 {}
N 200 750 250 750 {}
C {lab_pin.sym} 250 750 0 1 {name=l5 lab=VSS}
N 200 660 200 720 {}
C {lab_wire.sym} 200 690 0 0 {name=l6 lab=ncopy}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 630 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 160 630 130 630 {}
C {lab_pin.sym} 130 630 0 0 {name=l7 lab=VCN}
N 200 630 250 630 {}
C {lab_pin.sym} 250 630 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 750 0 0 {name=M2u[9:1] l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 780 380 820 {}
N 340 750 310 750 {}
C {lab_pin.sym} 310 750 0 0 {name=l103 lab=IDRV}
N 380 750 430 750 {}
C {lab_pin.sym} 430 750 0 1 {name=l104 lab=VSS}
N 380 660 380 720 {}
C {lab_wire.sym} 380 690 0 0 {name=l105 lab=ncopyu}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 630 0 0 {name=M3u[9:1] l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 630 310 630 {}
C {lab_pin.sym} 310 630 0 0 {name=l106 lab=GN}
N 380 630 430 630 {}
C {lab_pin.sym} 430 630 0 1 {name=l107 lab=VSS}
N 380 600 380 570 {}
C {lab_pin.sym} 380 570 0 1 {name=l108 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 170 0 0 {name=M4,M4u[9:1] l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 200 140 200 100 {}
N 200 170 250 170 {}
C {lab_pin.sym} 250 170 0 1 {name=l9 lab=VDD}
N 160 170 60 170 {}
N 60 170 60 450 {}
N 60 450 200 450 {}
N 200 200 200 260 {}
C {lab_wire.sym} 200 230 0 0 {name=l10 lab=pref}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 290 0 1 {name=M5,M5u[9:1] l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 290 270 290 {}
C {lab_pin.sym} 270 290 0 1 {name=l11 lab=VCP}
N 200 290 150 290 {}
C {lab_pin.sym} 150 290 0 0 {name=l12 lab=VDD}
N 200 320 200 450 {}
N 200 450 200 600 {}
C {lab_wire.sym} 200 540 0 0 {name=l13 lab=PG}
T {M1, M2 and M4 are 80 um2 units at 1 uA. The anodic copy is ten NMOS units (M2, M2u) into ten PMOS diode units
(M4, M4u), 1600 um2, because a single pair set 0.5 % sigma of imbalance. Each unit is its own mismatch draw.
M3, M3u, M5 and M5u are cascode units of 2 and 4 um2, so the copy and the reference see the VDS of the sinks and sources.} 0 850 0 0 0.15 0.15 {}

T {---- Cascode bias ----} 480 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 750 0 0 {name=M6 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 640 780 640 820 {}
N 600 750 570 750 {}
C {lab_pin.sym} 570 750 0 0 {name=l14 lab=IDRV}
N 640 750 690 750 {}
C {lab_pin.sym} 690 750 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 170 0 1 {name=M7 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 640 140 640 100 {}
N 640 170 590 170 {}
C {lab_pin.sym} 590 170 0 0 {name=l16 lab=VDD}
N 680 170 680 230 {}
N 680 230 640 230 {}
N 680 170 840 170 {}
N 640 200 640 230 {}
N 640 230 640 460 {}
N 640 460 640 720 {}
C {lab_wire.sym} 640 600 0 0 {name=l17 lab=VCP}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 170 0 0 {name=M8 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 880 140 880 100 {}
N 880 170 930 170 {}
C {lab_pin.sym} 930 170 0 1 {name=l18 lab=VDD}
N 880 200 880 500 {}
N 880 500 880 690 {}
N 880 690 880 720 {}
C {lab_wire.sym} 880 600 0 0 {name=l19 lab=VCN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 1 {name=M9 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 780 880 820 {}
N 920 750 920 690 {}
N 920 690 880 690 {}
N 880 750 830 750 {}
C {lab_pin.sym} 830 750 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1040 560 0 1 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 880 500 1040 500 {}
N 1040 500 1040 530 {}
N 1040 590 1040 820 {}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 500 370 500 100 {}
N 500 430 500 460 {}
N 500 460 640 460 {}
T {M6 is a quarter unit, 0.25 uA, and M8 copies it.
M7 and M9 are long diodes, leaving 0.5 V on the source units and 0.45 V on the sink units.
C1 and C2 hold 0.6 pF each for the reference cascodes M3 and M5, whose gates never switch.} 480 850 0 0 0.15 0.15 {}

T {---- Output stage ----} 1280 0 0 0 0.3 0.3 {}
T {Sources above ELEC, sinks below. Each cascode gate ramps to its bias or is clamped to the rail, so the mirrors stay biased between phases.} 1280 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 750 0 0 {name=M10,M10u[9:1] l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1360 780 1360 820 {}
N 1320 750 1290 750 {}
C {lab_pin.sym} 1290 750 0 0 {name=l21 lab=IDRV}
N 1360 750 1410 750 {}
C {lab_pin.sym} 1410 750 0 1 {name=l22 lab=VSS}
N 1360 670 1360 720 {}
C {lab_wire.sym} 1360 695 0 0 {name=l23 lab=sink1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 640 0 1 {name=M11,M11u[9:1] l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1360 640 1310 640 {}
C {lab_pin.sym} 1310 640 0 0 {name=l24 lab=VSS}
N 1400 640 1620 640 {}
C {lab_wire.sym} 1500 640 0 0 {name=l25 lab=GC1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 750 0 1 {name=M12,M12u[19:1] l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2200 780 2200 820 {}
N 2240 750 2270 750 {}
C {lab_pin.sym} 2270 750 0 1 {name=l26 lab=IDRV}
N 2200 750 2150 750 {}
C {lab_pin.sym} 2150 750 0 0 {name=l27 lab=VSS}
N 2200 670 2200 720 {}
C {lab_wire.sym} 2200 695 0 0 {name=l28 lab=sink2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 640 0 0 {name=M13,M13u[19:1] l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2200 640 2250 640 {}
C {lab_pin.sym} 2250 640 0 1 {name=l29 lab=VSS}
N 1920 640 2160 640 {}
C {lab_wire.sym} 2040 640 0 0 {name=l30 lab=GC2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 170 0 0 {name=M14,M14u[9:1] l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1360 140 1360 100 {}
N 1320 170 1290 170 {}
C {lab_pin.sym} 1290 170 0 0 {name=l31 lab=PG}
N 1360 170 1410 170 {}
C {lab_pin.sym} 1410 170 0 1 {name=l32 lab=VDD}
N 1360 200 1360 250 {}
C {lab_wire.sym} 1360 225 0 0 {name=l33 lab=source1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 280 0 1 {name=M15,M15u[9:1] l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1360 280 1310 280 {}
C {lab_pin.sym} 1310 280 0 0 {name=l34 lab=VDD}
N 1400 280 1620 280 {}
C {lab_wire.sym} 1500 280 0 0 {name=l35 lab=GP1}
N 1360 310 1360 460 {}
N 1360 460 1360 610 {}
N 1360 460 2200 460 {}
N 2200 460 2460 460 {}
C {lab_wire.sym} 2320 460 0 0 {name=l36 lab=ELEC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 170 0 1 {name=M16,M16u[19:1] l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2200 140 2200 100 {}
N 2240 170 2270 170 {}
C {lab_pin.sym} 2270 170 0 1 {name=l37 lab=PG}
N 2200 170 2150 170 {}
C {lab_pin.sym} 2150 170 0 0 {name=l38 lab=VDD}
N 2200 200 2200 250 {}
C {lab_wire.sym} 2200 225 0 0 {name=l39 lab=source2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 280 0 0 {name=M17,M17u[19:1] l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2200 280 2250 280 {}
C {lab_pin.sym} 2250 280 0 1 {name=l40 lab=VDD}
N 1920 280 2160 280 {}
C {lab_wire.sym} 2040 280 0 0 {name=l41 lab=GP2}
N 2200 310 2200 460 {}
N 2200 460 2200 610 {}
T {M10 and M14 are rows of ten 80 um2 units, 10 uA. M12 and M16 are rows of twenty more, 20 uA with ISEL, 4800 um2 in all.
Every unit is an instance of its own (M10u[9:1] and so on), so the arrays mismatch as drawn units.
M11, M13, M15 and M17 are cascode and switch at once, VDSAT 0.13 V in the sink and 0.14 V in the source.} 1280 850 0 0 0.15 0.15 {}

T {---- Enable logic ----} 0 980 0 0 0.3 0.3 {}
T {The shifters turn CATH and ANOD on over hundreds of ns, so the gate switches take the sharp inverter outputs (CATHB, ANODD) in place of the pins, and a ramp switch and its clamp overlap for one inverter delay at most. ISEL only sets static switches.} 0 1015 0 0 0.15 0.15 {}
N 100 1060 360 1060 {}
N 360 1060 660 1060 {}
N 660 1060 920 1060 {}
N 920 1060 1220 1060 {}
N 1220 1060 1520 1060 {}
C {lab_wire.sym} 1380 1060 0 0 {name=l42 lab=VDD}
N 100 1340 360 1340 {}
N 360 1340 660 1340 {}
N 660 1340 920 1340 {}
N 920 1340 1220 1340 {}
N 1220 1340 1520 1340 {}
C {lab_wire.sym} 1380 1340 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 1140 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 100 1110 100 1060 {}
N 100 1140 150 1140 {}
C {lab_pin.sym} 150 1140 0 1 {name=l44 lab=VDD}
N 60 1140 60 1200 {}
N 60 1200 60 1260 {}
N 60 1200 20 1200 {}
C {lab_pin.sym} 20 1200 0 0 {name=l45 lab=CATH}
N 100 1170 100 1200 {}
N 100 1200 100 1230 {}
N 100 1200 320 1200 {}
C {lab_wire.sym} 200 1200 0 0 {name=l46 lab=CATHB}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 1260 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 1290 100 1340 {}
N 100 1260 150 1260 {}
C {lab_pin.sym} 150 1260 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1140 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 1110 660 1060 {}
N 660 1140 710 1140 {}
C {lab_pin.sym} 710 1140 0 1 {name=l48 lab=VDD}
N 620 1140 620 1200 {}
N 620 1200 620 1260 {}
N 620 1200 580 1200 {}
C {lab_pin.sym} 580 1200 0 0 {name=l49 lab=ANOD}
N 660 1170 660 1200 {}
N 660 1200 660 1230 {}
N 660 1200 880 1200 {}
C {lab_wire.sym} 760 1200 0 0 {name=l50 lab=ANODB}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1260 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 1290 660 1340 {}
N 660 1260 710 1260 {}
C {lab_pin.sym} 710 1260 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1140 0 0 {name=M24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 1110 1220 1060 {}
N 1220 1140 1270 1140 {}
C {lab_pin.sym} 1270 1140 0 1 {name=l52 lab=VDD}
N 1180 1140 1180 1200 {}
N 1180 1200 1180 1260 {}
N 1180 1200 1140 1200 {}
C {lab_pin.sym} 1140 1200 0 0 {name=l53 lab=ZERO}
N 1220 1170 1220 1200 {}
N 1220 1200 1220 1230 {}
N 1220 1200 1300 1200 {}
C {lab_pin.sym} 1300 1200 0 1 {name=l54 lab=ZEROB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1260 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 1290 1220 1340 {}
N 1220 1260 1270 1260 {}
C {lab_pin.sym} 1270 1260 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1140 0 0 {name=M28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 360 1110 360 1060 {}
N 360 1140 410 1140 {}
C {lab_pin.sym} 410 1140 0 1 {name=l56 lab=VDD}
N 320 1140 320 1200 {}
N 320 1200 320 1260 {}
N 360 1170 360 1200 {}
N 360 1200 360 1230 {}
N 360 1200 440 1200 {}
C {lab_pin.sym} 440 1200 0 1 {name=l57 lab=CATHD}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1260 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 360 1290 360 1340 {}
N 360 1260 410 1260 {}
C {lab_pin.sym} 410 1260 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1140 0 0 {name=M30 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 1110 920 1060 {}
N 920 1140 970 1140 {}
C {lab_pin.sym} 970 1140 0 1 {name=l59 lab=VDD}
N 880 1140 880 1200 {}
N 880 1200 880 1260 {}
N 920 1170 920 1200 {}
N 920 1200 920 1230 {}
N 920 1200 1000 1200 {}
C {lab_pin.sym} 1000 1200 0 1 {name=l60 lab=ANODD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1260 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 1290 920 1340 {}
N 920 1260 970 1260 {}
C {lab_pin.sym} 970 1260 0 1 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1140 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 1110 1520 1060 {}
N 1520 1140 1570 1140 {}
C {lab_pin.sym} 1570 1140 0 1 {name=l62 lab=VDD}
N 1480 1140 1480 1200 {}
N 1480 1200 1480 1260 {}
N 1480 1200 1440 1200 {}
C {lab_pin.sym} 1440 1200 0 0 {name=l63 lab=ISEL}
N 1520 1170 1520 1200 {}
N 1520 1200 1520 1230 {}
N 1520 1200 1600 1200 {}
C {lab_pin.sym} 1600 1200 0 1 {name=l64 lab=ISELB}
T {static, ISEL is a strap} 1440 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1260 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 1290 1520 1340 {}
N 1520 1260 1570 1260 {}
C {lab_pin.sym} 1570 1260 0 1 {name=l65 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 500 0 0 {name=M52 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l89 lab=VDD}
N 1580 500 1550 500 {}
C {lab_pin.sym} 1550 500 0 0 {name=l90 lab=VCP}
N 1620 500 1670 500 {}
C {lab_pin.sym} 1670 500 0 1 {name=l91 lab=VDD}
N 1620 530 1620 550 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 580 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 580 1550 580 {}
C {lab_pin.sym} 1550 580 0 0 {name=l67 lab=CATHB}
N 1620 580 1670 580 {}
C {lab_pin.sym} 1670 580 0 1 {name=l68 lab=VDD}
N 1620 610 1620 640 {}
N 1620 640 1620 670 {}
N 1620 640 1760 640 {}
N 1760 640 1770 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 700 0 0 {name=M53 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1760 640 1760 655 {}
N 1760 655 1760 670 {}
N 1720 700 1720 655 {}
N 1720 655 1760 655 {}
N 1760 700 1800 700 {}
C {lab_pin.sym} 1800 700 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1760 730 0 0 {name=l93 lab=VSS}
T {M52 charges GC1 at 0.25 uA and M53, a copy of M9, holds it at VCN's level.
The cascode gates ramp over about a microsecond, so ELEC charges sink1 and sink2 slowly.
VCN itself is never switched: taking GC1 from C1 pulled VCN down by 0.3 V.} 1800 740 0 0 0.15 0.15 {}
N 1770 640 1770 510 {}
N 1770 510 1920 510 {}
N 1920 510 1920 550 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 700 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 730 1620 820 {}
N 1580 700 1550 700 {}
C {lab_pin.sym} 1550 700 0 0 {name=l69 lab=CATHB}
N 1620 700 1670 700 {}
C {lab_pin.sym} 1670 700 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 580 0 1 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1960 580 1990 580 {}
C {lab_pin.sym} 1990 580 0 1 {name=l71 lab=ISEL}
N 1920 580 1870 580 {}
C {lab_pin.sym} 1870 580 0 0 {name=l72 lab=VSS}
N 1920 610 1920 640 {}
N 1920 640 1920 670 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 700 0 1 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1920 730 1920 820 {}
N 1960 700 1990 700 {}
C {lab_pin.sym} 1990 700 0 1 {name=l73 lab=ISELB}
N 1920 700 1870 700 {}
C {lab_pin.sym} 1870 700 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 340 0 0 {name=M44 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 340 1550 340 {}
C {lab_pin.sym} 1550 340 0 0 {name=l76 lab=ANODD}
N 1620 340 1670 340 {}
C {lab_pin.sym} 1670 340 0 1 {name=l77 lab=VSS}
N 1620 370 1620 380 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 410 0 0 {name=M54 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 410 1550 410 {}
C {lab_pin.sym} 1550 410 0 0 {name=l75 lab=IDRV}
N 1620 410 1670 410 {}
C {lab_pin.sym} 1670 410 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1620 440 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 220 0 0 {name=M55 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1720 190 1720 100 {}
N 1720 250 1720 265 {}
N 1720 265 1720 280 {}
N 1680 220 1680 265 {}
N 1680 265 1720 265 {}
N 1720 220 1750 220 {}
C {lab_pin.sym} 1750 220 0 1 {name=l96 lab=VDD}
T {M54 pulls GP1 at 0.25 uA and M55, a copy of M7, holds it at VCP's level, the mirror of GC1's ramp.} 1280 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 220 0 0 {name=M45 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 190 1620 100 {}
N 1580 220 1550 220 {}
C {lab_pin.sym} 1550 220 0 0 {name=l78 lab=ANODD}
N 1620 220 1670 220 {}
C {lab_pin.sym} 1670 220 0 1 {name=l79 lab=VDD}
N 1620 250 1620 280 {}
N 1620 280 1620 310 {}
N 1620 280 1720 280 {}
N 1720 280 1770 280 {}
N 1770 280 1770 410 {}
N 1770 410 1920 410 {}
N 1920 410 1920 370 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 340 2 0 {name=M46 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1960 340 1990 340 {}
C {lab_pin.sym} 1990 340 0 1 {name=l80 lab=ISELB}
N 1920 340 1870 340 {}
C {lab_pin.sym} 1870 340 0 0 {name=l81 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 220 0 1 {name=M47 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1920 190 1920 100 {}
N 1960 220 1990 220 {}
C {lab_pin.sym} 1990 220 0 1 {name=l82 lab=ISEL}
N 1920 220 1870 220 {}
C {lab_pin.sym} 1870 220 0 0 {name=l83 lab=VDD}
N 1920 250 1920 280 {}
N 1920 280 1920 310 {}

T {---- Zero switch ----} 2380 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 490 0 0 {name=M50 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 490 2390 490 {}
C {lab_pin.sym} 2390 490 0 0 {name=l84 lab=ZERO}
N 2460 490 2510 490 {}
C {lab_pin.sym} 2510 490 0 1 {name=l85 lab=VSS}
N 2460 460 2700 460 {}
N 2460 520 2460 560 {}
N 2460 560 2700 560 {}
C {lab_wire.sym} 2580 560 0 0 {name=l86 lab=VMID}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 490 0 1 {name=M51 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2740 490 2770 490 {}
C {lab_pin.sym} 2770 490 0 1 {name=l87 lab=ZEROB}
N 2700 490 2650 490 {}
C {lab_pin.sym} 2650 490 0 0 {name=l88 lab=VDD}
N 2700 520 2700 560 {}
T {M50 with M51 is under 1 kOhm at VMID, slow corner.
M51 is twice M50 for equal strength.} 2380 600 0 0 0.15 0.15 {}

T {---- Copy enable ----} 2880 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 180 0 0 {name=M56 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3000 150 3000 120 {}
C {lab_pin.sym} 3000 120 0 0 {name=l109 lab=VDD}
N 3000 180 3050 180 {}
C {lab_pin.sym} 3050 180 0 1 {name=l110 lab=VDD}
N 2960 180 2930 180 {}
C {lab_pin.sym} 2930 180 0 0 {name=l111 lab=VCP}
N 3000 210 3000 230 {}
C {lab_wire.sym} 3000 220 0 0 {name=l112 lab=rampc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 260 0 0 {name=M57 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3000 260 3050 260 {}
C {lab_pin.sym} 3050 260 0 1 {name=l113 lab=VDD}
N 2960 260 2930 260 {}
C {lab_pin.sym} 2930 260 0 0 {name=l114 lab=ANODB}
N 3000 290 3000 320 {}
N 3000 320 3000 350 {}
C {lab_wire.sym} 3000 305 0 0 {name=l115 lab=GN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 380 0 0 {name=M58 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2960 380 2960 320 {}
N 2960 320 3000 320 {}
N 3000 410 3000 440 {}
C {lab_pin.sym} 3000 440 0 0 {name=l116 lab=VSS}
N 3000 380 3040 380 {}
C {lab_pin.sym} 3040 380 0 1 {name=l117 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 380 0 0 {name=M59 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3220 350 3220 320 {}
C {lab_pin.sym} 3220 320 0 0 {name=l118 lab=GN}
N 3180 380 3150 380 {}
C {lab_pin.sym} 3150 380 0 0 {name=l119 lab=ANODB}
N 3220 410 3220 440 {}
C {lab_pin.sym} 3220 440 0 0 {name=l120 lab=VSS}
N 3220 380 3270 380 {}
C {lab_pin.sym} 3270 380 0 1 {name=l121 lab=VSS}
T {M2u and M3u, nine of the ten copy units, conduct only in the anodic phase,
so the rest current stays at M2's 1 uA and the extra 9 uA flows only while the source is on.
M56 charges GN at 0.25 uA through M57 and M58, a copy of M9, holds it at VCN's level.
M59 clears GN outside the phase, so M2u sit in triode with their drains at VSS.
ZERO can't serve as the enable, because it is low at rest.} 2880 480 0 0 0.15 0.15 {}

T {---- Edge charge compensation ----} 2380 700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2440 800 0 0 {name=C3 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2440 770 0 0 {name=l97 lab=IDRV}
C {lab_pin.sym} 2440 830 0 0 {name=l98 lab=CATHB}
C {sg13g2_pr/cap_cmim.sym} 2640 800 0 0 {name=C4 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 770 0 0 {name=l99 lab=PG}
C {lab_pin.sym} 2640 830 0 0 {name=l100 lab=ANODD}
T {A unit whose drain leaves the rail gives up a third of its channel charge to its gate line,
which raised IDRV by 80 mV and the first microsecond's current to 1.6 times the setting.
C3 and C4, 0.3 pF each, take that charge back with the enable edge; the bottom plate rides the inverter output.} 2380 870 0 0 0.15 0.15 {}
C {lab_wire.sym} 1620 540 0 0 {name=l101 lab=rampn}
C {lab_wire.sym} 1620 375 0 0 {name=l102 lab=rampp}
