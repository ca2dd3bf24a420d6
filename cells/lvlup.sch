v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlup.sch  VDDD to VDD level shifter, early, clamped low} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 -270 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 -240 0 1 {name=p3 lab=VDDD}
C {ipin.sym} 0 -210 0 0 {name=p4 lab=A}
C {ipin.sym} 0 -180 0 0 {name=p5 lab=VOK}
C {opin.sym} 0 -150 0 0 {name=p6 lab=Y}

T {---- Input complement on VDDD ----} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l1a lab=VDDD}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=A}
C {lab_pin.sym} 60 30 0 1 {name=l1c lab=AB}
C {lab_pin.sym} 60 0 0 1 {name=l1d lab=VDDD}
T {twice the NMOS, hv PMOS is weak at 1.08 V} 100 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 120 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 90 0 1 {name=l2a lab=AB}
C {lab_pin.sym} 20 120 0 0 {name=l2b lab=A}
C {lab_pin.sym} 60 150 0 1 {name=l2c lab=VSS}
C {lab_pin.sym} 60 120 0 1 {name=l2d lab=VSS}
T {minimum inverter} 100 130 0 0 0.15 0.15 {}

T {---- Latch ----} 400 -80 0 0 0.3 0.3 {}
T {M16 and M15 hold the latch in its clamp state while VOK is low, so VOK's edge does no more than a change of A.} 400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=M3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l3a lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l3b lab=Q}
C {lab_pin.sym} 460 30 0 1 {name=l3c lab=QB}
C {lab_pin.sym} 460 0 0 1 {name=l3d lab=VDD}
T {weak, so 1.08 V on M5 wins at 3.6 V} 500 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l4a lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l4b lab=QB}
C {lab_pin.sym} 820 30 0 1 {name=l4c lab=Q}
C {lab_pin.sym} 820 0 0 1 {name=l4d lab=VDD}
T {as M3} 860 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 120 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=l5a lab=QE}
C {lab_pin.sym} 420 120 0 0 {name=l5b lab=A}
C {lab_pin.sym} 460 150 0 1 {name=l5c lab=VSS}
C {lab_pin.sym} 460 120 0 1 {name=l5d lab=VSS}
T {wide, flips against M3 at VGS 1.08 V} 500 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -200 0 0 {name=M15 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=l15a lab=QB}
C {lab_pin.sym} 420 -200 0 0 {name=l15b lab=VOK}
C {lab_pin.sym} 460 -170 0 1 {name=l15c lab=QE}
C {lab_pin.sym} 460 -200 0 1 {name=l15d lab=VSS}
T {as M5, cuts it while VOK is low} 500 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l6a lab=Q}
C {lab_pin.sym} 780 120 0 0 {name=l6b lab=AB}
C {lab_pin.sym} 820 150 0 1 {name=l6c lab=VSS}
C {lab_pin.sym} 820 120 0 1 {name=l6d lab=VSS}
T {as M5} 860 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l16a lab=Q}
C {lab_pin.sym} 780 -200 0 0 {name=l16b lab=VOKB}
C {lab_pin.sym} 820 -170 0 1 {name=l16c lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l16d lab=VSS}
T {clamp, holds Q low while VOK is low} 860 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 120 0 0 {name=C3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 90 0 1 {name=lc3a lab=Q}
C {lab_pin.sym} 1200 150 0 1 {name=lc3b lab=VSS}
T {73 fF, absorbs M4's channel charge} 1240 130 0 0 0.15 0.15 {}

T {---- Output gated by VOK ----} 0 250 0 0 0.3 0.3 {}
T {Y is the inverse of QB. M12 clamps it while VOK is low, when the latch already holds QB high.} 0 285 0 0 0.2 0.2 {}
T {The weak pull-up charges C1 and the switch gates over about 150 ns, so a switch turns on late; M11 discharges them in about 10 ns.} 0 310 0 0 0.2 0.2 {}
T {The pull-up is kept short and C1 large, because the model moves a long channel's charge at once and Y is kicked by it.} 0 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 380 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 350 0 1 {name=l7a lab=VDD}
C {lab_pin.sym} 20 380 0 0 {name=l7b lab=VOK}
C {lab_pin.sym} 60 410 0 1 {name=l7c lab=VOKB}
C {lab_pin.sym} 60 380 0 1 {name=l7d lab=VDD}
T {minimum inverter} 100 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 500 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 470 0 1 {name=l8a lab=VOKB}
C {lab_pin.sym} 20 500 0 0 {name=l8b lab=VOK}
C {lab_pin.sym} 60 530 0 1 {name=l8c lab=VSS}
C {lab_pin.sym} 60 500 0 1 {name=l8d lab=VSS}
T {minimum inverter} 100 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 500 0 0 {name=M10 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l10a lab=VDD}
C {lab_pin.sym} 420 500 0 0 {name=l10b lab=QB}
C {lab_pin.sym} 460 530 0 1 {name=l10c lab=Y}
C {lab_pin.sym} 460 500 0 1 {name=l10d lab=VDD}
T {weak, sets the ramp with C1} 500 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=M11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l11a lab=Y}
C {lab_pin.sym} 780 500 0 0 {name=l11b lab=QB}
C {lab_pin.sym} 820 530 0 1 {name=l11c lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l11d lab=VSS}
T {wide, fast turn-off} 860 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 620 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l12a lab=Y}
C {lab_pin.sym} 780 620 0 0 {name=l12b lab=VOKB}
C {lab_pin.sym} 820 650 0 1 {name=l12c lab=VSS}
C {lab_pin.sym} 820 620 0 1 {name=l12d lab=VSS}
T {clamp, only holds a gate load} 860 630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 1 {name=lc1a lab=Y}
C {lab_pin.sym} 1200 530 0 1 {name=lc1b lab=VSS}
T {150 fF, sets the turn-on ramp whatever the load} 1240 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -200 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -230 0 1 {name=l17a lab=QE}
C {lab_pin.sym} 1220 -200 0 0 {name=l17b lab=VOKB}
C {lab_pin.sym} 1260 -170 0 1 {name=l17c lab=VSS}
C {lab_pin.sym} 1260 -200 0 1 {name=l17d lab=VSS}
T {holds QE while VOK is low, where M5 and M15 are both off} 1300 -190 0 0 0.15 0.15 {}
