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
T {HI and LO are valid at the end of P2 and held low while P1E auto-zeroes the preamplifiers.} -400 375 0 0 0.2 0.2 {}

T {---- PMOS gate drivers ----} 0 -120 0 0 0.3 0.3 {}
T {Strong pull-up, weak pull-down: each PMOS switch turns on slowly and off fast, as the shifters drive NMOS.} 0 -85 0 0 0.15 0.15 {}
N -40 20 20 20 {}
N 20 20 380 20 {}
N 380 20 740 20 {}
C {lab_pin.sym} -40 20 0 0 {name=l1 lab=VDD}
N -40 260 20 260 {}
N 20 260 380 260 {}
N 380 260 740 260 {}
C {lab_pin.sym} -40 260 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MD1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 80 20 50 {}
N 20 50 20 20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MD1N l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 200 20 230 {}
N 20 230 20 260 {}
N -20 80 -40 80 {}
N -40 80 -40 140 {}
N -40 140 -40 200 {}
N -40 200 -20 200 {}
N -80 140 -40 140 {}
C {lab_pin.sym} -80 140 0 0 {name=l3 lab=P1}
N 20 110 20 140 {}
N 20 140 20 170 {}
N 20 140 140 140 {}
C {lab_pin.sym} 140 140 0 1 {name=l4 lab=P1B}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 80 0 0 {name=MD2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 80 380 50 {}
N 380 50 380 20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 200 0 0 {name=MD2N l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 200 380 230 {}
N 380 230 380 260 {}
N 340 80 320 80 {}
N 320 80 320 140 {}
N 320 140 320 200 {}
N 320 200 340 200 {}
N 280 140 320 140 {}
C {lab_pin.sym} 280 140 0 0 {name=l5 lab=P1E}
N 380 110 380 140 {}
N 380 140 380 170 {}
N 380 140 500 140 {}
C {lab_pin.sym} 500 140 0 1 {name=l6 lab=P1EB}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 80 0 0 {name=MD3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 740 80 740 50 {}
N 740 50 740 20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MD3N l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 200 740 230 {}
N 740 230 740 260 {}
N 700 80 680 80 {}
N 680 80 680 140 {}
N 680 140 680 200 {}
N 680 200 700 200 {}
N 640 140 680 140 {}
C {lab_pin.sym} 640 140 0 0 {name=l7 lab=P2}
N 740 110 740 140 {}
N 740 140 740 170 {}
N 740 140 860 140 {}
C {lab_pin.sym} 860 140 0 1 {name=l8 lab=P2B}

T {---- VHI = (VDD + VDARK) / 2 comparator: input capacitors, PMOS preamplifier, output NOR ----} 0 430 0 0 0.3 0.3 {}
N 140 650 860 650 {}
N 860 650 1800 650 {}
N 1800 650 1980 650 {}
C {lab_wire.sym} 1300 650 0 0 {name=l9 lab=gh}
C {sg13g2_pr/cap_cmim.sym} 140 700 0 0 {name=C1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 140 650 140 670 {}
N 140 730 140 750 {}
C {sg13g2_pr/cap_cmim.sym} 860 700 0 0 {name=C2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 860 650 860 670 {}
N 860 730 860 750 {}
N 20 750 140 750 {}
N 140 750 260 750 {}
N 260 750 500 750 {}
C {lab_wire.sym} 420 750 0 0 {name=l10 lab=ah0}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 2 1 {name=MH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MH2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 750 20 770 {}
C {lab_pin.sym} -20 800 0 0 {name=l11 lab=P1B}
N 20 800 20 830 {}
N 20 830 20 860 {}
C {lab_pin.sym} 20 860 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 800 0 0 {name=MH3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 750 260 770 {}
C {lab_pin.sym} 220 800 0 0 {name=l13 lab=P2}
N 260 800 370 800 {}
C {lab_pin.sym} 370 800 0 1 {name=l14 lab=VSS}
N 260 830 260 890 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 800 0 0 {name=MH4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 750 500 770 {}
C {lab_pin.sym} 460 800 0 0 {name=l15 lab=P2B}
N 500 800 610 800 {}
C {lab_pin.sym} 610 800 0 1 {name=l16 lab=VDD}
N 500 830 500 890 {}
N 740 750 860 750 {}
N 860 750 980 750 {}
N 980 750 1220 750 {}
C {lab_wire.sym} 1140 750 0 0 {name=l17 lab=ah1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MH5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 750 740 770 {}
C {lab_pin.sym} 700 800 0 0 {name=l18 lab=P2}
N 740 800 850 800 {}
C {lab_pin.sym} 850 800 0 1 {name=l19 lab=VSS}
N 740 830 740 890 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 800 0 0 {name=MH6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 980 750 980 770 {}
C {lab_pin.sym} 940 800 0 0 {name=l20 lab=P2B}
N 980 800 1090 800 {}
C {lab_pin.sym} 1090 800 0 1 {name=l21 lab=VDD}
N 980 830 980 890 {}
N 1220 750 1220 770 {}
C {lab_pin.sym} 1180 800 0 0 {name=l22 lab=P1}
N 1220 800 1330 800 {}
C {lab_pin.sym} 1330 800 0 1 {name=l23 lab=VSS}
N 1220 830 1220 860 {}
C {lab_pin.sym} 1220 860 0 1 {name=l24 lab=VDARK}
N 260 890 500 890 {}
N 500 890 740 890 {}
N 740 890 980 890 {}
C {lab_wire.sym} 640 890 0 0 {name=l25 lab=OUT}

N 2020 500 2220 500 {}
N 2220 500 2440 500 {}
N 2440 500 2660 500 {}
C {lab_wire.sym} 2120 500 0 0 {name=l26 lab=VDD}
N 2020 860 2220 860 {}
N 2220 860 2440 860 {}
N 2440 860 2660 860 {}
N 2660 860 2860 860 {}
C {lab_wire.sym} 2120 860 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1760 680 0 0 {name=l28 lab=P1EB}
N 1800 680 1910 680 {}
C {lab_pin.sym} 1910 680 0 1 {name=l29 lab=VDD}
N 1800 710 1800 725 {}
N 1800 725 2020 725 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 650 0 0 {name=MH7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 650 2020 620 {}
N 2020 620 2020 500 {}
N 2020 680 2020 725 {}
N 2020 725 2020 770 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MH8 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 680 0 0 {name=MH9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l30 lab=NB}
N 2020 800 2020 830 {}
N 2020 830 2020 860 {}
N 2020 725 2160 725 {}
N 2160 725 2160 650 {}
N 2160 650 2180 650 {}
C {lab_wire.sym} 2110 725 0 0 {name=l31 lab=oh1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 650 0 0 {name=MH10 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2220 650 2220 620 {}
N 2220 620 2220 500 {}
N 2220 680 2220 725 {}
N 2220 725 2220 770 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 800 0 0 {name=MH11 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 800 0 0 {name=l32 lab=NB}
N 2220 800 2220 830 {}
N 2220 830 2220 860 {}
N 2220 725 2380 725 {}
N 2380 650 2400 650 {}
N 2380 650 2380 725 {}
N 2380 725 2380 800 {}
N 2380 800 2400 800 {}
C {lab_wire.sym} 2330 725 0 0 {name=l33 lab=oh2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 650 0 0 {name=MH12 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2440 650 2440 620 {}
N 2440 620 2440 500 {}
N 2440 680 2440 725 {}
N 2440 725 2440 770 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 800 0 0 {name=MH13 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2440 800 2440 830 {}
N 2440 830 2440 860 {}
N 2440 725 2600 725 {}
N 2600 660 2600 725 {}
N 2600 725 2600 800 {}
N 2600 660 2620 660 {}
N 2600 800 2620 800 {}
C {lab_wire.sym} 2550 725 0 0 {name=l34 lab=hb}
N 2660 550 2660 520 {}
N 2660 520 2660 500 {}
C {lab_pin.sym} 2620 550 0 0 {name=l35 lab=P1E}
N 2660 580 2660 630 {}
C {lab_wire.sym} 2660 605 0 0 {name=l36 lab=hx}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 660 0 0 {name=MH14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2660 660 2770 660 {}
C {lab_pin.sym} 2770 660 0 1 {name=l37 lab=VDD}
N 2660 690 2660 740 {}
N 2660 740 2660 770 {}
N 2660 740 2860 740 {}
N 2860 740 2860 770 {}
N 2860 740 2960 740 {}
C {lab_pin.sym} 2960 740 0 1 {name=l38 lab=HI}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 800 0 0 {name=MH15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 550 0 0 {name=MH16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2660 800 2660 830 {}
N 2660 830 2660 860 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 800 0 0 {name=MH17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 800 0 0 {name=l39 lab=P1E}
N 2860 800 2860 830 {}
N 2860 830 2860 860 {}
T {C1 and C2 are 100 fF each, the two halves of the divider.
MH3 with MH4 and MH5 with MH6 are transmission gates, OUT over 0.9 to 2.5 V.
MH7 has a gain of about 200 at 0.25 uA, and MH8 is half a unit. The second stage is matched to the first.
MH9 is the auto-zero switch, small: its charge offsets the input.
MH12 and MH13 are long, which keeps the current small while OH2 rests near its trip point in P1.
HI and LO are NOR gates with P1E: low while the comparators auto-zero, so the logic's inputs never rest at mid-rail.
MH16 is twice MH14's width, in series with it. MH17 is as MH15.} 0 940 0 0 0.15 0.15 {}

T {---- VLO = 0.75 VDARK comparator: input capacitors, NMOS preamplifier, output NOR ----} 0 1150 0 0 0.3 0.3 {}
N 140 1550 580 1550 {}
N 580 1550 1020 1550 {}
N 1020 1550 1460 1550 {}
N 1460 1550 2000 1550 {}
N 2000 1550 2180 1550 {}
C {lab_wire.sym} 1700 1550 0 0 {name=l40 lab=gl}
C {sg13g2_pr/cap_cmim.sym} 140 1600 0 0 {name=C3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
N 140 1550 140 1570 {}
N 140 1630 140 1650 {}
C {sg13g2_pr/cap_cmim.sym} 580 1600 0 0 {name=C4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
N 580 1550 580 1570 {}
N 580 1630 580 1650 {}
C {sg13g2_pr/cap_cmim.sym} 1020 1600 0 0 {name=C5 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
N 1020 1550 1020 1570 {}
N 1020 1630 1020 1650 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1600 0 0 {name=C6 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
N 1460 1550 1460 1570 {}
N 1460 1630 1460 1650 {}
N 20 1650 140 1650 {}
N 140 1650 260 1650 {}
N 260 1650 500 1650 {}
N 500 1650 580 1650 {}
N 580 1650 1020 1650 {}
C {lab_wire.sym} 820 1650 0 0 {name=l41 lab=al0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1700 0 0 {name=ML1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1700 0 0 {name=ML2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1650 20 1670 {}
C {lab_pin.sym} -20 1700 0 0 {name=l42 lab=P1}
N 20 1700 130 1700 {}
C {lab_pin.sym} 130 1700 0 1 {name=l43 lab=VSS}
N 20 1730 20 1760 {}
C {lab_pin.sym} 20 1760 0 0 {name=l44 lab=VDARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1700 0 0 {name=ML3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 1650 260 1670 {}
C {lab_pin.sym} 220 1700 0 0 {name=l45 lab=P2}
N 260 1700 370 1700 {}
C {lab_pin.sym} 370 1700 0 1 {name=l46 lab=VSS}
N 260 1730 260 1790 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1700 0 0 {name=ML4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 1650 500 1670 {}
C {lab_pin.sym} 460 1700 0 0 {name=l47 lab=P2B}
N 500 1700 610 1700 {}
C {lab_pin.sym} 610 1700 0 1 {name=l48 lab=VDD}
N 500 1730 500 1790 {}
N 1320 1650 1460 1650 {}
N 1460 1650 1560 1650 {}
N 1560 1650 1800 1650 {}
C {lab_wire.sym} 1720 1650 0 0 {name=l49 lab=al1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1700 0 0 {name=ML5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 1650 1320 1670 {}
C {lab_pin.sym} 1280 1700 0 0 {name=l50 lab=P2}
N 1320 1700 1430 1700 {}
C {lab_pin.sym} 1430 1700 0 1 {name=l51 lab=VSS}
N 1320 1730 1320 1790 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1700 0 0 {name=ML6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1560 1650 1560 1670 {}
C {lab_pin.sym} 1520 1700 0 0 {name=l52 lab=P2B}
N 1560 1700 1670 1700 {}
C {lab_pin.sym} 1670 1700 0 1 {name=l53 lab=VDD}
N 1560 1730 1560 1790 {}
N 1800 1650 1800 1670 {}
C {lab_pin.sym} 1760 1700 0 0 {name=l54 lab=P1}
N 1800 1700 1800 1730 {}
N 1800 1730 1800 1760 {}
C {lab_pin.sym} 1800 1760 0 1 {name=l55 lab=VSS}
N 260 1790 500 1790 {}
N 500 1790 1320 1790 {}
N 1320 1790 1560 1790 {}
C {lab_wire.sym} 900 1790 0 0 {name=l56 lab=OUT}

N 2220 1250 2420 1250 {}
N 2420 1250 2640 1250 {}
C {lab_wire.sym} 2320 1250 0 0 {name=l57 lab=VDD}
N 2220 1610 2420 1610 {}
N 2420 1610 2640 1610 {}
N 2640 1610 2840 1610 {}
C {lab_wire.sym} 2320 1610 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1960 1520 0 0 {name=l59 lab=P1E}
N 2000 1520 2110 1520 {}
C {lab_pin.sym} 2110 1520 0 1 {name=l60 lab=VSS}
N 2000 1490 2000 1475 {}
N 2000 1475 2220 1475 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1550 0 0 {name=ML7 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1400 0 0 {name=ML8 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1520 2 1 {name=ML9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1400 0 0 {name=l61 lab=PB}
N 2220 1400 2220 1370 {}
N 2220 1370 2220 1250 {}
N 2220 1430 2220 1475 {}
N 2220 1475 2220 1520 {}
N 2220 1550 2220 1580 {}
N 2220 1580 2220 1610 {}
N 2220 1475 2360 1475 {}
N 2360 1475 2360 1550 {}
N 2360 1550 2380 1550 {}
C {lab_wire.sym} 2310 1475 0 0 {name=l62 lab=ol1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1550 0 0 {name=ML10 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1400 0 0 {name=ML11 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1400 0 0 {name=l63 lab=PB}
N 2420 1400 2420 1370 {}
N 2420 1370 2420 1250 {}
N 2420 1430 2420 1475 {}
N 2420 1475 2420 1520 {}
N 2420 1550 2420 1580 {}
N 2420 1580 2420 1610 {}
N 2420 1475 2580 1475 {}
N 2580 1410 2600 1410 {}
N 2580 1410 2580 1475 {}
N 2580 1475 2580 1550 {}
N 2580 1550 2600 1550 {}
C {lab_wire.sym} 2530 1475 0 0 {name=l64 lab=ol2}
N 2640 1300 2640 1270 {}
N 2640 1270 2640 1250 {}
C {lab_pin.sym} 2600 1300 0 0 {name=l65 lab=P1E}
N 2640 1330 2640 1380 {}
C {lab_wire.sym} 2640 1355 0 0 {name=l66 lab=lx}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 1410 0 0 {name=ML12 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2640 1410 2750 1410 {}
C {lab_pin.sym} 2750 1410 0 1 {name=l67 lab=VDD}
N 2640 1440 2640 1490 {}
N 2640 1490 2640 1520 {}
N 2640 1490 2840 1490 {}
N 2840 1490 2840 1520 {}
N 2840 1490 2940 1490 {}
C {lab_pin.sym} 2940 1490 0 1 {name=l68 lab=LO}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 1550 0 0 {name=ML13 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 1300 0 0 {name=ML14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2640 1550 2640 1580 {}
N 2640 1580 2640 1610 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 1550 0 0 {name=ML15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 1550 0 0 {name=l69 lab=P1E}
N 2840 1550 2840 1580 {}
N 2840 1580 2840 1610 {}
T {C3 to C6 are 50 fF units: three of the four on VDARK, one on VSS.
ML7 has a gain of about 200 at 0.25 uA, and ML8 is half a unit. The second stage is matched to the first.
ML9 is the auto-zero switch, small: its charge offsets the input.
ML14 is short, so ML12 sets LO's rise. ML15 holds LO low in P1E.} 0 1840 0 0 0.15 0.15 {}
