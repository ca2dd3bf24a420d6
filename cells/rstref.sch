v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rstref.sch  reset level one follower VGS above VDARK} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VDARK}
C {opin.sym} -200 -110 0 0 {name=p4 lab=VRST}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=NB}

T {---- Copy of the pixel sink, PMOS mirror ----} 100 -80 0 0 0.3 0.3 {}
N 140 0 460 0 {}
C {lab_wire.sym} 300 0 0 0 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 80 0 1 {name=M2
l=12u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 180 50 180 0 {}
N 180 80 140 80 {}
C {lab_pin.sym} 140 80 0 0 {name=l2 lab=VDD}
N 220 80 300 80 {}
N 300 80 380 80 {}
C {lab_wire.sym} 260 80 0 0 {name=l3 lab=MIR}
N 180 110 180 150 {}
N 180 150 300 150 {}
N 300 150 300 80 {}
N 180 150 180 210 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 80 0 0 {name=M3
l=12u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 420 50 420 0 {}
N 420 80 460 80 {}
C {lab_pin.sym} 460 80 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 240 0 0 {name=M1
l=16u
w=4.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 140 240 100 240 {}
C {lab_pin.sym} 100 240 0 0 {name=l5 lab=NB}
N 180 240 220 240 {}
C {lab_pin.sym} 220 240 0 1 {name=l6 lab=VSS}
N 180 270 180 310 {}
C {lab_pin.sym} 180 310 0 0 {name=l7 lab=VSS}
T {M1 is the pixel's sink, same size on the same NB, so the replica
runs at the pixel's current wherever NB and the process put it.
M2 and M3, 3 by 12 um, turn it round in strong inversion (gm/I
about 5) for 0.45 mV of dark sigma. M3 keeps 0.3 V over its
saturation voltage at slow, where VDD - VRST is 0.57 V.} 60 560 0 0 0.15 0.15 {}

T {---- Replica of the pixel follower ----} 560 100 0 0 0.3 0.3 {}
N 420 110 420 170 {}
N 340 170 420 170 {}
N 420 170 540 170 {}
N 540 170 620 170 {}
N 620 170 740 170 {}
N 740 170 820 170 {}
N 820 170 900 170 {}
C {lab_pin.sym} 900 170 0 1 {name=l8 lab=VRST}
N 420 170 420 200 {}
N 340 170 340 230 {}
N 340 230 340 320 {}
N 340 320 340 410 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 230 0 0 {name=M4
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 230 380 230 {}
N 420 230 460 230 {}
C {lab_pin.sym} 460 230 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=M5
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 320 380 320 {}
N 420 320 460 320 {}
C {lab_pin.sym} 460 320 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 410 0 0 {name=M6
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 410 380 410 {}
N 420 410 460 410 {}
C {lab_pin.sym} 460 410 0 1 {name=l11 lab=VSS}
N 420 260 420 290 {}
C {lab_wire.sym} 420 275 0 0 {name=l12 lab=MIDA1}
N 420 350 420 380 {}
C {lab_wire.sym} 420 365 0 0 {name=l13 lab=MIDA2}
N 420 440 420 490 {}
N 620 170 620 200 {}
N 540 170 540 230 {}
N 540 230 540 320 {}
N 540 320 540 410 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 230 0 0 {name=M7
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 230 580 230 {}
N 620 230 660 230 {}
C {lab_pin.sym} 660 230 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 320 0 0 {name=M8
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 320 580 320 {}
N 620 320 660 320 {}
C {lab_pin.sym} 660 320 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 410 0 0 {name=M9
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 410 580 410 {}
N 620 410 660 410 {}
C {lab_pin.sym} 660 410 0 1 {name=l16 lab=VSS}
N 620 260 620 290 {}
C {lab_wire.sym} 620 275 0 0 {name=l17 lab=MIDB1}
N 620 350 620 380 {}
C {lab_wire.sym} 620 365 0 0 {name=l18 lab=MIDB2}
N 620 440 620 490 {}
N 820 170 820 200 {}
N 740 170 740 230 {}
N 740 230 740 320 {}
N 740 320 740 410 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 230 0 0 {name=M10
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 230 780 230 {}
N 820 230 860 230 {}
C {lab_pin.sym} 860 230 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 320 0 0 {name=M11
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 320 780 320 {}
N 820 320 860 320 {}
C {lab_pin.sym} 860 320 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 410 0 0 {name=M12
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 410 780 410 {}
N 820 410 860 410 {}
C {lab_pin.sym} 860 410 0 1 {name=l21 lab=VSS}
N 820 260 820 290 {}
C {lab_wire.sym} 820 275 0 0 {name=l22 lab=MIDC1}
N 820 350 820 380 {}
C {lab_wire.sym} 820 365 0 0 {name=l23 lab=MIDC2}
N 820 440 820 490 {}
N 420 490 620 490 {}
N 620 490 820 490 {}
N 620 490 620 520 {}
C {lab_pin.sym} 620 520 0 0 {name=l24 lab=VDARK}
T {M4 to M12 are nine units of the pixel follower, three in series by
three in parallel: its W/L at nine times its area, so the replica
gives 0.65 mV of dark sigma against the follower's 1.8 mV.
The replica is not on PD, so its area costs no signal.} 380 560 0 0 0.15 0.15 {}
