v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvldn.sch  VDD to VDDD level shifter, non-inverting} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=VDDD}
C {iopin.sym} 0 -270 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=A}
C {opin.sym} 0 -210 0 0 {name=p4 lab=Y}

T {---- Two inverters on VDDD ----} 0 -80 0 0 0.3 0.3 {}
T {The first gate takes VDD logic on hv oxide, so Y idles low when A is low.} 0 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l1a lab=VDDD}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=A}
C {lab_pin.sym} 60 30 0 1 {name=l1c lab=YB}
C {lab_pin.sym} 60 0 0 1 {name=l1d lab=VDDD}
T {twice the NMOS, hv PMOS is weak at 1.08 V} 100 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 120 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 90 0 1 {name=l2a lab=YB}
C {lab_pin.sym} 20 120 0 0 {name=l2b lab=A}
C {lab_pin.sym} 60 150 0 1 {name=l2c lab=VSS}
C {lab_pin.sym} 60 120 0 1 {name=l2d lab=VSS}
T {minimum inverter} 100 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3a lab=VDDD}
C {lab_pin.sym} 380 0 0 0 {name=l3b lab=YB}
C {lab_pin.sym} 420 30 0 1 {name=l3c lab=Y}
C {lab_pin.sym} 420 0 0 1 {name=l3d lab=VDDD}
T {as M1} 460 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l4a lab=Y}
C {lab_pin.sym} 380 120 0 0 {name=l4b lab=YB}
C {lab_pin.sym} 420 150 0 1 {name=l4c lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=l4d lab=VSS}
T {as M2} 460 130 0 0 0.15 0.15 {}
