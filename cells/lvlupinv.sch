v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlupinv.sch  VDD inverter for PMOS switch gates} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 -270 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=A}
C {opin.sym} 0 -210 0 0 {name=p4 lab=Y}

T {---- Inverter ----} 0 -80 0 0 0.3 0.3 {}
T {A PMOS switch on Y turns on slowly and off fast, as an NMOS switch on A does. A shifter output starts its fall at VDD, so M1 turns on early in it.} 0 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l1a lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=A}
C {lab_pin.sym} 60 30 0 1 {name=l1c lab=Y}
C {lab_pin.sym} 60 0 0 1 {name=l1d lab=VDD}
T {strong, fast turn-off} 100 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 120 0 0 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 90 0 1 {name=l2a lab=Y}
C {lab_pin.sym} 20 120 0 0 {name=l2b lab=A}
C {lab_pin.sym} 60 150 0 1 {name=l2c lab=VSS}
C {lab_pin.sym} 60 120 0 1 {name=l2d lab=VSS}
T {weak, slow turn-on} 100 130 0 0 0.15 0.15 {}
