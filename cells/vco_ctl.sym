v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 370 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=VDD dir=inout}
T {VDD} 95 4 0 1 0.15 0.15 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=VSS dir=inout}
T {VSS} 95 24 0 1 0.15 0.15 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=CLKH dir=in}
T {CLKH} -95 4 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=RSTH dir=in}
T {RSTH} -95 24 0 0 0.15 0.15 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=SMP dir=in}
T {SMP} -95 44 0 0 0.15 0.15 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=RNG dir=in}
T {RNG} -95 64 0 0 0.15 0.15 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=HI dir=in}
T {HI} -95 84 0 0 0.15 0.15 {}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=LO dir=in}
T {LO} -95 104 0 0 0.15 0.15 {}
L 4 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=NB dir=in}
T {NB} -95 124 0 0 0.15 0.15 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=P1 dir=out}
T {P1} 95 44 0 1 0.15 0.15 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=P1B dir=out}
T {P1B} 95 64 0 1 0.15 0.15 {}
L 4 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=P2 dir=out}
T {P2} 95 84 0 1 0.15 0.15 {}
L 4 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=P2B dir=out}
T {P2B} 95 104 0 1 0.15 0.15 {}
L 4 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=P1E dir=out}
T {P1E} 95 124 0 1 0.15 0.15 {}
L 4 100 150 120 150 {}
B 5 117.5 147.5 122.5 152.5 {name=P2E dir=out}
T {P2E} 95 144 0 1 0.15 0.15 {}
L 4 100 170 120 170 {}
B 5 117.5 167.5 122.5 172.5 {name=P2EB dir=out}
T {P2EB} 95 164 0 1 0.15 0.15 {}
L 4 100 190 120 190 {}
B 5 117.5 187.5 122.5 192.5 {name=B2 dir=out}
T {B2} 95 184 0 1 0.15 0.15 {}
L 4 100 210 120 210 {}
B 5 117.5 207.5 122.5 212.5 {name=B2E dir=out}
T {B2E} 95 204 0 1 0.15 0.15 {}
L 4 100 230 120 230 {}
B 5 117.5 227.5 122.5 232.5 {name=RNGB dir=out}
T {RNGB} 95 224 0 1 0.15 0.15 {}
L 4 100 250 120 250 {}
B 5 117.5 247.5 122.5 252.5 {name=WL dir=out}
T {WL} 95 244 0 1 0.15 0.15 {}
L 4 100 270 120 270 {}
B 5 117.5 267.5 122.5 272.5 {name=WH dir=out}
T {WH} 95 264 0 1 0.15 0.15 {}
L 4 100 290 120 290 {}
B 5 117.5 287.5 122.5 292.5 {name=CMPCLK dir=out}
T {CMPCLK} 95 284 0 1 0.15 0.15 {}
L 4 100 310 120 310 {}
B 5 117.5 307.5 122.5 312.5 {name=CMPCLKB dir=out}
T {CMPCLKB} 95 304 0 1 0.15 0.15 {}
L 4 100 330 120 330 {}
B 5 117.5 327.5 122.5 332.5 {name=CLR dir=out}
T {CLR} 95 324 0 1 0.15 0.15 {}
L 4 100 350 120 350 {}
B 5 117.5 347.5 122.5 352.5 {name=EVTH dir=out}
T {EVTH} 95 344 0 1 0.15 0.15 {}
T {@symname} -40 375 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
