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

T {---- Reference branches ----} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 100 0 0 {name=M1 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l1a lab=IDRV}
C {lab_pin.sym} 20 100 0 0 {name=l1b lab=IDRV}
C {lab_pin.sym} 60 130 0 1 {name=l1c lab=VSS}
C {lab_pin.sym} 60 100 0 1 {name=l1d lab=VSS}
T {80 um2 unit for 0.2 % sigma at 1 uA} 100 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M2 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l2a lab=ncopy}
C {lab_pin.sym} 380 100 0 0 {name=l2b lab=IDRV}
C {lab_pin.sym} 420 130 0 1 {name=l2c lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l2d lab=VSS}
T {sink unit, feeds the anodic reference} 460 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l3a lab=PG}
C {lab_pin.sym} 380 -20 0 0 {name=l3b lab=VCN}
C {lab_pin.sym} 420 10 0 1 {name=l3c lab=ncopy}
C {lab_pin.sym} 420 -20 0 1 {name=l3d lab=VSS}
T {cascode unit, copy VDS equals the sinks} 460 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -20 0 0 {name=M4 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -50 0 1 {name=l4a lab=VDD}
C {lab_pin.sym} 780 -20 0 0 {name=l4b lab=PG}
C {lab_pin.sym} 820 10 0 1 {name=l4c lab=pref}
C {lab_pin.sym} 820 -20 0 1 {name=l4d lab=VDD}
T {80 um2 unit, 0.2 % sigma at 1 uA} 860 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l5a lab=pref}
C {lab_pin.sym} 780 100 0 0 {name=l5b lab=VCP}
C {lab_pin.sym} 820 130 0 1 {name=l5c lab=PG}
C {lab_pin.sym} 820 100 0 1 {name=l5d lab=VDD}
T {cascode unit, reference VSD equals the sources} 860 110 0 0 0.15 0.15 {}

T {---- Cascode bias ----} 1200 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 100 0 0 {name=M6 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l6a lab=VCP}
C {lab_pin.sym} 1220 100 0 0 {name=l6b lab=IDRV}
C {lab_pin.sym} 1260 130 0 1 {name=l6c lab=VSS}
C {lab_pin.sym} 1260 100 0 1 {name=l6d lab=VSS}
T {quarter unit, 0.25 uA} 1300 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -20 0 0 {name=M7 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -50 0 1 {name=l7a lab=VDD}
C {lab_pin.sym} 1220 -20 0 0 {name=l7b lab=VCP}
C {lab_pin.sym} 1260 10 0 1 {name=l7c lab=VCP}
C {lab_pin.sym} 1260 -20 0 1 {name=l7d lab=VDD}
T {long diode, leaves 0.5 V on the source units} 1300 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -20 0 0 {name=M8 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -50 0 1 {name=l8a lab=VDD}
C {lab_pin.sym} 1580 -20 0 0 {name=l8b lab=VCP}
C {lab_pin.sym} 1620 10 0 1 {name=l8c lab=VCN}
C {lab_pin.sym} 1620 -20 0 1 {name=l8d lab=VDD}
T {copy of M7, 0.25 uA} 1660 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=M9 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l9a lab=VCN}
C {lab_pin.sym} 1580 100 0 0 {name=l9b lab=VCN}
C {lab_pin.sym} 1620 130 0 1 {name=l9c lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l9d lab=VSS}
T {long diode, leaves 0.45 V on the sink units} 1660 110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 100 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 70 0 1 {name=lc1a lab=VCN}
C {lab_pin.sym} 2000 130 0 1 {name=lc1b lab=VSS}
T {0.6 pF against 0.1 pF of switched cascode gates} 2040 110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -20 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -50 0 1 {name=lc2a lab=VDD}
C {lab_pin.sym} 2000 10 0 1 {name=lc2b lab=VCP}
T {as C1} 2040 -10 0 0 0.15 0.15 {}

T {---- Cathodic sink ----} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 560 0 0 {name=M10 l=20u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 530 0 1 {name=l10a lab=sink1}
C {lab_pin.sym} 20 560 0 0 {name=l10b lab=IDRV}
C {lab_pin.sym} 60 590 0 1 {name=l10c lab=VSS}
C {lab_pin.sym} 60 560 0 1 {name=l10d lab=VSS}
T {ten units, 10 uA} 100 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 420 0 0 {name=M11 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 390 0 1 {name=l11a lab=ELEC}
C {lab_pin.sym} 20 420 0 0 {name=l11b lab=GC1}
C {lab_pin.sym} 60 450 0 1 {name=l11c lab=sink1}
C {lab_pin.sym} 60 420 0 1 {name=l11d lab=VSS}
T {cascode and switch, VDSAT 0.13 V} 100 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 560 0 0 {name=M12 l=20u w=4u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l12a lab=sink2}
C {lab_pin.sym} 380 560 0 0 {name=l12b lab=IDRV}
C {lab_pin.sym} 420 590 0 1 {name=l12c lab=VSS}
C {lab_pin.sym} 420 560 0 1 {name=l12d lab=VSS}
T {twenty units, 20 uA with ISEL} 460 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 420 0 0 {name=M13 l=1u w=2u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l13a lab=ELEC}
C {lab_pin.sym} 380 420 0 0 {name=l13b lab=GC2}
C {lab_pin.sym} 420 450 0 1 {name=l13c lab=sink2}
C {lab_pin.sym} 420 420 0 1 {name=l13d lab=VSS}
T {as M11} 460 430 0 0 0.15 0.15 {}

T {---- Anodic source ----} 800 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 420 0 0 {name=M14 l=10u w=8u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 1 {name=l14a lab=VDD}
C {lab_pin.sym} 820 420 0 0 {name=l14b lab=PG}
C {lab_pin.sym} 860 450 0 1 {name=l14c lab=source1}
C {lab_pin.sym} 860 420 0 1 {name=l14d lab=VDD}
T {ten units, 10 uA} 900 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 560 0 0 {name=M15 l=1u w=4u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 530 0 1 {name=l15a lab=source1}
C {lab_pin.sym} 820 560 0 0 {name=l15b lab=GP1}
C {lab_pin.sym} 860 590 0 1 {name=l15c lab=ELEC}
C {lab_pin.sym} 860 560 0 1 {name=l15d lab=VDD}
T {cascode and switch, VDSAT 0.14 V} 900 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 420 0 0 {name=M16 l=10u w=8u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l16a lab=VDD}
C {lab_pin.sym} 1180 420 0 0 {name=l16b lab=PG}
C {lab_pin.sym} 1220 450 0 1 {name=l16c lab=source2}
C {lab_pin.sym} 1220 420 0 1 {name=l16d lab=VDD}
T {twenty units, 20 uA with ISEL} 1260 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 560 0 0 {name=M17 l=1u w=4u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l17a lab=source2}
C {lab_pin.sym} 1180 560 0 0 {name=l17b lab=GP2}
C {lab_pin.sym} 1220 590 0 1 {name=l17c lab=ELEC}
C {lab_pin.sym} 1220 560 0 1 {name=l17d lab=VDD}
T {as M15} 1260 570 0 0 0.15 0.15 {}

T {---- Enable logic ----} 0 700 0 0 0.3 0.3 {}
T {The shifters turn CATH and ANOD on over hundreds of ns, so M40 and M45 take the sharp second inverter outputs (CATHD, ANODD) in place of the pins, and a bias switch and its clamp overlap for one inverter delay at most. ISEL only sets static switches.} 0 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 820 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 790 0 1 {name=l20a lab=VDD}
C {lab_pin.sym} 20 820 0 0 {name=l20b lab=CATH}
C {lab_pin.sym} 60 850 0 1 {name=l20c lab=CATHB}
C {lab_pin.sym} 60 820 0 1 {name=l20d lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 920 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 890 0 1 {name=l21a lab=CATHB}
C {lab_pin.sym} 20 920 0 0 {name=l21b lab=CATH}
C {lab_pin.sym} 60 950 0 1 {name=l21c lab=VSS}
C {lab_pin.sym} 60 920 0 1 {name=l21d lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 820 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 790 0 1 {name=l22a lab=VDD}
C {lab_pin.sym} 220 820 0 0 {name=l22b lab=ANOD}
C {lab_pin.sym} 260 850 0 1 {name=l22c lab=ANODB}
C {lab_pin.sym} 260 820 0 1 {name=l22d lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 920 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 890 0 1 {name=l23a lab=ANODB}
C {lab_pin.sym} 220 920 0 0 {name=l23b lab=ANOD}
C {lab_pin.sym} 260 950 0 1 {name=l23c lab=VSS}
C {lab_pin.sym} 260 920 0 1 {name=l23d lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 820 0 0 {name=M24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 790 0 1 {name=l24a lab=VDD}
C {lab_pin.sym} 420 820 0 0 {name=l24b lab=ZERO}
C {lab_pin.sym} 460 850 0 1 {name=l24c lab=ZEROB}
C {lab_pin.sym} 460 820 0 1 {name=l24d lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 920 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 890 0 1 {name=l25a lab=ZEROB}
C {lab_pin.sym} 420 920 0 0 {name=l25b lab=ZERO}
C {lab_pin.sym} 460 950 0 1 {name=l25c lab=VSS}
C {lab_pin.sym} 460 920 0 1 {name=l25d lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 820 0 0 {name=M28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 790 0 1 {name=l28a lab=VDD}
C {lab_pin.sym} 620 820 0 0 {name=l28b lab=CATHB}
C {lab_pin.sym} 660 850 0 1 {name=l28c lab=CATHD}
C {lab_pin.sym} 660 820 0 1 {name=l28d lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 920 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 890 0 1 {name=l29a lab=CATHD}
C {lab_pin.sym} 620 920 0 0 {name=l29b lab=CATHB}
C {lab_pin.sym} 660 950 0 1 {name=l29c lab=VSS}
C {lab_pin.sym} 660 920 0 1 {name=l29d lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 820 0 0 {name=M30 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 790 0 1 {name=l30a lab=VDD}
C {lab_pin.sym} 820 820 0 0 {name=l30b lab=ANODB}
C {lab_pin.sym} 860 850 0 1 {name=l30c lab=ANODD}
C {lab_pin.sym} 860 820 0 1 {name=l30d lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 920 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 890 0 1 {name=l31a lab=ANODD}
C {lab_pin.sym} 820 920 0 0 {name=l31b lab=ANODB}
C {lab_pin.sym} 860 950 0 1 {name=l31c lab=VSS}
C {lab_pin.sym} 860 920 0 1 {name=l31d lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 820 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 790 0 1 {name=l26a lab=VDD}
C {lab_pin.sym} 1340 820 0 0 {name=l26b lab=ISEL}
C {lab_pin.sym} 1380 850 0 1 {name=l26c lab=ISELB}
C {lab_pin.sym} 1380 820 0 1 {name=l26d lab=VDD}
T {static, ISEL is a strap} 1420 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 920 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 890 0 1 {name=l27a lab=ISELB}
C {lab_pin.sym} 1340 920 0 0 {name=l27b lab=ISEL}
C {lab_pin.sym} 1380 950 0 1 {name=l27c lab=VSS}
C {lab_pin.sym} 1380 920 0 1 {name=l27d lab=VSS}

T {---- Cascode gate switches ----} 0 1150 0 0 0.3 0.3 {}
T {Each cascode gate is passed to its bias line or clamped to the rail, so the mirrors stay biased between phases. The ISEL units follow the base units through static switches.} 0 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1300 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1270 0 1 {name=l40a lab=VCN}
C {lab_pin.sym} 20 1300 0 0 {name=l40b lab=CATHD}
C {lab_pin.sym} 60 1330 0 1 {name=l40c lab=GC1}
C {lab_pin.sym} 60 1300 0 1 {name=l40d lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1420 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1390 0 1 {name=l41a lab=GC1}
C {lab_pin.sym} 20 1420 0 0 {name=l41b lab=CATHB}
C {lab_pin.sym} 60 1450 0 1 {name=l41c lab=VSS}
C {lab_pin.sym} 60 1420 0 1 {name=l41d lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1300 0 0 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1270 0 1 {name=l42a lab=GC1}
C {lab_pin.sym} 220 1300 0 0 {name=l42b lab=ISEL}
C {lab_pin.sym} 260 1330 0 1 {name=l42c lab=GC2}
C {lab_pin.sym} 260 1300 0 1 {name=l42d lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1420 0 0 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1390 0 1 {name=l43a lab=GC2}
C {lab_pin.sym} 220 1420 0 0 {name=l43b lab=ISELB}
C {lab_pin.sym} 260 1450 0 1 {name=l43c lab=VSS}
C {lab_pin.sym} 260 1420 0 1 {name=l43d lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1300 0 0 {name=M44 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1270 0 1 {name=l44a lab=VCP}
C {lab_pin.sym} 420 1300 0 0 {name=l44b lab=ANODB}
C {lab_pin.sym} 460 1330 0 1 {name=l44c lab=GP1}
C {lab_pin.sym} 460 1300 0 1 {name=l44d lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1420 0 0 {name=M45 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1390 0 1 {name=l45a lab=VDD}
C {lab_pin.sym} 420 1420 0 0 {name=l45b lab=ANODD}
C {lab_pin.sym} 460 1450 0 1 {name=l45c lab=GP1}
C {lab_pin.sym} 460 1420 0 1 {name=l45d lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1300 0 0 {name=M46 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l46a lab=GP1}
C {lab_pin.sym} 620 1300 0 0 {name=l46b lab=ISELB}
C {lab_pin.sym} 660 1330 0 1 {name=l46c lab=GP2}
C {lab_pin.sym} 660 1300 0 1 {name=l46d lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1420 0 0 {name=M47 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1390 0 1 {name=l47a lab=VDD}
C {lab_pin.sym} 620 1420 0 0 {name=l47b lab=ISEL}
C {lab_pin.sym} 660 1450 0 1 {name=l47c lab=GP2}
C {lab_pin.sym} 660 1420 0 1 {name=l47d lab=VDD}

T {---- Zero switch ----} 1000 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1300 0 0 {name=M50 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l50a lab=ELEC}
C {lab_pin.sym} 1020 1300 0 0 {name=l50b lab=ZERO}
C {lab_pin.sym} 1060 1330 0 1 {name=l50c lab=VMID}
C {lab_pin.sym} 1060 1300 0 1 {name=l50d lab=VSS}
T {with M51 under 1 kOhm at VMID, slow corner} 1100 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1420 0 0 {name=M51 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1390 0 1 {name=l51a lab=ELEC}
C {lab_pin.sym} 1020 1420 0 0 {name=l51b lab=ZEROB}
C {lab_pin.sym} 1060 1450 0 1 {name=l51c lab=VMID}
C {lab_pin.sym} 1060 1420 0 1 {name=l51d lab=VDD}
T {twice M50 for equal strength} 1100 1430 0 0 0.15 0.15 {}
