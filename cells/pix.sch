v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pix.sch  pixel reset switch and source follower} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=PD}
C {opin.sym} -200 -110 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=VRST}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=RSTB}
C {ipin.sym} -200 -20 0 0 {name=p7 lab=NB}

T {---- Reset switch ----} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 60 0 0 {name=M1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 120 30 120 0 {}
C {lab_pin.sym} 120 0 0 0 {name=l1 lab=VRST}
N 80 60 40 60 {}
C {lab_pin.sym} 40 60 0 0 {name=l2 lab=RSTB}
N 120 60 160 60 {}
C {lab_pin.sym} 160 60 0 1 {name=l3 lab=VDD}
N 120 90 120 180 {}
N 120 180 300 180 {}
C {lab_wire.sym} 200 180 0 0 {name=l4 lab=PD}
T {M1 is near minimum for little
reset feedthrough onto PD.} -60 420 0 0 0.15 0.15 {}

T {---- Follower and sink ----} 300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 180 0 0 {name=M2
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 150 340 0 {}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=VDD}
N 340 180 380 180 {}
C {lab_pin.sym} 380 180 0 1 {name=l6 lab=VSS}
N 340 210 340 300 {}
N 340 250 440 250 {}
C {lab_pin.sym} 440 250 0 1 {name=l7 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 330 0 0 {name=M3
l=16u
w=4.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 300 330 260 330 {}
C {lab_pin.sym} 260 330 0 0 {name=l8 lab=NB}
N 340 330 380 330 {}
C {lab_pin.sym} 380 330 0 1 {name=l9 lab=VSS}
N 340 360 340 400 {}
C {lab_pin.sym} 340 400 0 0 {name=l10 lab=VSS}
T {M2, 10 um2, is the largest follower that keeps PD near 60 fF
(0.96 V of signal at full light); its Vt gives 1.8 mV of dark sigma.
It is long against drain-induced barrier lowering, because it works
at about 2 V of VDS and its replica at VGS.
M3 carries about 0.5 uA from NB at the unit's W/L; 4.7 by 16 um
gives 0.6 mV of dark sigma. rstref holds an identical copy.} 260 420 0 0 0.15 0.15 {}
