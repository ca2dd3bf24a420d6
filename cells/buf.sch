v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf.sch  folded-cascode OTA with NMOS follower} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=INP}
C {opin.sym} -200 -110 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=PB}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=NB}

T {---- Folded-cascode OTA, PMOS pair ----} 400 20 0 0 0.3 0.3 {}
T {The pair's 0.54 uA per side folds into sinks of 0.77 uA, so about 0.22 uA runs in each cascode (0.17 at slow).} 400 55 0 0 0.15 0.15 {}
N 100 120 500 120 {}
N 500 120 1060 120 {}
N 1060 120 1680 120 {}
C {lab_wire.sym} 780 120 0 0 {name=l1 lab=VDD}
N 100 760 500 760 {}
N 500 760 1060 760 {}
N 1060 760 1240 760 {}
N 1240 760 1680 760 {}
C {lab_wire.sym} 780 760 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 300 0 0 {name=M1
l=2u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 780 270 780 250 {}
C {lab_pin.sym} 780 250 0 0 {name=l3 lab=VDD}
N 740 300 710 300 {}
C {lab_pin.sym} 710 300 0 0 {name=l4 lab=PB}
N 780 300 830 300 {}
C {lab_pin.sym} 830 300 0 1 {name=l5 lab=VDD}
N 780 330 780 360 {}
N 680 360 710 360 {}
N 710 360 780 360 {}
N 780 360 850 360 {}
N 850 360 880 360 {}
C {lab_wire.sym} 760 360 0 0 {name=l6 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 410 0 0 {name=M2
l=3u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 680 360 680 380 {}
N 640 410 610 410 {}
C {lab_pin.sym} 610 410 0 0 {name=l7 lab=INP}
N 680 410 710 410 {}
N 710 410 710 360 {}
N 680 440 680 590 {}
N 500 590 680 590 {}
C {lab_wire.sym} 620 590 0 0 {name=l8 lab=FOLDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 410 0 1 {name=M3
l=3u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 880 360 880 380 {}
N 920 410 950 410 {}
C {lab_pin.sym} 950 410 0 1 {name=l9 lab=OUT}
N 880 410 850 410 {}
N 850 410 850 360 {}
N 880 440 880 590 {}
N 880 590 1060 590 {}
C {lab_wire.sym} 1000 590 0 0 {name=l10 lab=FOLDR}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 660 0 1 {name=M4
l=16u
w=7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 630 500 590 {}
N 500 690 500 760 {}
N 500 660 450 660 {}
C {lab_pin.sym} 450 660 0 0 {name=l11 lab=VSS}
N 540 660 1020 660 {}
C {lab_wire.sym} 800 660 0 0 {name=l12 lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 660 0 0 {name=M5
l=16u
w=7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1060 630 1060 590 {}
N 1060 690 1060 760 {}
N 1060 660 1110 660 {}
C {lab_pin.sym} 1110 660 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 520 0 0 {name=M6
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 550 500 590 {}
N 500 520 550 520 {}
C {lab_pin.sym} 550 520 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 520 0 1 {name=M7
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1060 550 1060 590 {}
N 1060 520 1010 520 {}
C {lab_pin.sym} 1010 520 0 0 {name=l15 lab=VSS}
N 1100 520 1140 520 {}
C {lab_pin.sym} 1140 520 0 1 {name=l16 lab=CASC}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 1 {name=M8
l=6u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 170 500 120 {}
N 500 200 450 200 {}
C {lab_pin.sym} 450 200 0 0 {name=l17 lab=VDD}
N 500 230 500 260 {}
N 500 260 500 490 {}
N 540 200 540 260 {}
N 540 260 500 260 {}
N 540 200 1020 200 {}
C {lab_wire.sym} 800 200 0 0 {name=l18 lab=MIRROR}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=M9
l=6u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1060 170 1060 120 {}
N 1060 200 1110 200 {}
C {lab_pin.sym} 1110 200 0 1 {name=l19 lab=VDD}
N 1060 230 1060 300 {}
N 1060 300 1060 490 {}
T {M1 is two units, a 1 uA tail.
M2 and M3, 24 by 3 um with each well on its source, are sized for offset:
0.75 mV of sigma from their VT, and a gm/I near 18 that divides the sinks' and
mirror's current errors.
M4 and M5 keep the NB unit's W/L at 7 by 16 um for 0.65 mV of offset sigma.
M6 and M7 are the cascodes. M8 and M9 at 3 by 6 um give 0.3 mV; larger, their
gate capacitance on MIRROR costs phase margin.
M9 has no cascode, so GATE reaches 2.5 V at VDD = 3.0 V.} 400 800 0 0 0.15 0.15 {}

T {---- Cascode bias ----} 0 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 200 0 0 {name=M10
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 100 170 100 120 {}
N 60 200 30 200 {}
C {lab_pin.sym} 30 200 0 0 {name=l20 lab=PB}
N 100 200 150 200 {}
C {lab_pin.sym} 150 200 0 1 {name=l21 lab=VDD}
N 100 230 100 520 {}
N 100 520 100 600 {}
N 100 600 100 630 {}
C {lab_wire.sym} 100 400 0 0 {name=l22 lab=CASC}
N 100 520 460 520 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 660 0 0 {name=M11
l=6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 60 660 60 600 {}
N 60 600 100 600 {}
N 100 690 100 760 {}
N 100 660 150 660 {}
C {lab_pin.sym} 150 660 0 1 {name=l23 lab=VSS}
T {M10 is a unit, 0.5 uA of cascode bias.
M11 is a long diode that puts the fold nodes near 0.33 V.} 0 800 0 0 0.15 0.15 {}

T {---- Follower and compensation ----} 1200 20 0 0 0.3 0.3 {}
N 1060 300 1240 300 {}
N 1240 300 1640 300 {}
C {lab_wire.sym} 1160 300 0 0 {name=l24 lab=GATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 300 0 0 {name=M12
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1680 270 1680 120 {}
N 1680 300 1730 300 {}
C {lab_pin.sym} 1730 300 0 1 {name=l25 lab=VSS}
N 1680 330 1680 400 {}
N 1680 400 1680 490 {}
N 1680 400 1760 400 {}
C {lab_pin.sym} 1760 400 0 1 {name=l26 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 520 0 0 {name=M13
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1640 520 1600 520 {}
C {lab_pin.sym} 1600 520 0 0 {name=l27 lab=NB}
N 1680 520 1730 520 {}
C {lab_pin.sym} 1730 520 0 1 {name=l28 lab=VSS}
N 1680 550 1680 760 {}
C {sg13g2_pr/cap_cmim.sym} 1240 370 0 1 {name=C1
model=cap_cmim
w=21u
l=21u
m=1
spiceprefix=X
}
N 1240 300 1240 340 {}
N 1240 400 1240 760 {}
T {M12 is the follower, M13 its unit sink of 0.5 uA.
C1 on GATE, 0.66 pF, is the dominant pole, loop unity gain near 1.7 MHz;
it grew with the pair and mirror to keep 65 deg of margin.} 1200 800 0 0 0.15 0.15 {}
