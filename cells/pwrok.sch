v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwrok.sch  VDDD and bias presence detector} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 -270 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 -240 0 1 {name=p3 lab=VDDD}
C {ipin.sym} 0 -210 0 0 {name=p4 lab=PB}
C {opin.sym} 0 -180 0 0 {name=p5 lab=VOK}

T {---- VDDD detector ----} 0 -80 0 0 0.3 0.3 {}
T {LOW is high while VDDD is under about 0.9 V and PB carries current.} 0 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 0 0 0 {name=M1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l1a lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=PB}
C {lab_pin.sym} 60 30 0 1 {name=l1c lab=LOW}
C {lab_pin.sym} 60 0 0 1 {name=l1d lab=VDD}
T {PB unit, 0.5 uA} 100 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 120 0 0 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 90 0 1 {name=l2a lab=LOW}
C {lab_pin.sym} 20 120 0 0 {name=l2b lab=VDDD}
C {lab_pin.sym} 60 150 0 1 {name=l2c lab=VSS}
C {lab_pin.sym} 60 120 0 1 {name=l2d lab=VSS}
T {0.5 uA at VGS 0.88 V, half a unit} 100 130 0 0 0.15 0.15 {}

T {---- Bias check ----} 400 -80 0 0 0.3 0.3 {}
T {GOOD rises only on PB current. M5 pulls it down when PB is missing and VDDD is present, and C1 holds it low when both are missing.} 400 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l3a lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l3b lab=PB}
C {lab_pin.sym} 460 30 0 1 {name=l3c lab=GOOD}
C {lab_pin.sym} 460 0 0 1 {name=l3d lab=VDD}
T {PB unit, 0.5 uA} 500 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 120 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=l4a lab=GOOD}
C {lab_pin.sym} 420 120 0 0 {name=l4b lab=LOW}
C {lab_pin.sym} 460 150 0 1 {name=l4c lab=VSS}
C {lab_pin.sym} 460 120 0 1 {name=l4d lab=VSS}
T {minimum, outruns M3} 500 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=M5 l=80u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l5a lab=GOOD}
C {lab_pin.sym} 780 120 0 0 {name=l5b lab=VDDD}
C {lab_pin.sym} 820 150 0 1 {name=l5c lab=VSS}
C {lab_pin.sym} 820 120 0 1 {name=l5d lab=VSS}
T {weak, 0.15 uA at 1.32 V against 0.5 uA of M3} 860 130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 120 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 90 0 1 {name=lc1a lab=GOOD}
C {lab_pin.sym} 1200 150 0 1 {name=lc1b lab=VSS}
T {55 fF against coupling from the VDD ramp} 1240 130 0 0 0.15 0.15 {}

T {---- Output buffer ----} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 380 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 350 0 1 {name=l6a lab=VDD}
C {lab_pin.sym} 20 380 0 0 {name=l6b lab=GOOD}
C {lab_pin.sym} 60 410 0 1 {name=l6c lab=GOODB}
C {lab_pin.sym} 60 380 0 1 {name=l6d lab=VDD}
T {minimum inverter} 100 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 500 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 470 0 1 {name=l7a lab=GOODB}
C {lab_pin.sym} 20 500 0 0 {name=l7b lab=GOOD}
C {lab_pin.sym} 60 530 0 1 {name=l7c lab=VSS}
C {lab_pin.sym} 60 500 0 1 {name=l7d lab=VSS}
T {minimum inverter} 100 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 380 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 1 {name=l8a lab=VDD}
C {lab_pin.sym} 380 380 0 0 {name=l8b lab=GOODB}
C {lab_pin.sym} 420 410 0 1 {name=l8c lab=VOK}
C {lab_pin.sym} 420 380 0 1 {name=l8d lab=VDD}
T {drives five lvlup inputs} 460 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l9a lab=VOK}
C {lab_pin.sym} 380 500 0 0 {name=l9b lab=GOODB}
C {lab_pin.sym} 420 530 0 1 {name=l9c lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l9d lab=VSS}
T {as M7} 460 510 0 0 0.15 0.15 {}
