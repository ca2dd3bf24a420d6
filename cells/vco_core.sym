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
B 5 -122.5 7.5 -117.5 12.5 {name=VIN dir=in}
T {VIN} -95 4 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VDARK dir=in}
T {VDARK} -95 24 0 0 0.15 0.15 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=OUT dir=out}
T {OUT} 95 44 0 1 0.15 0.15 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=SUM dir=inout}
T {SUM} 95 64 0 1 0.15 0.15 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=INM dir=in}
T {INM} -95 44 0 0 0.15 0.15 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=P1 dir=in}
T {P1} -95 64 0 0 0.15 0.15 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=P2 dir=in}
T {P2} -95 84 0 0 0.15 0.15 {}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=P1E dir=in}
T {P1E} -95 104 0 0 0.15 0.15 {}
L 4 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=P2E dir=in}
T {P2E} -95 124 0 0 0.15 0.15 {}
L 4 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=Q1 dir=in}
T {Q1} -95 144 0 0 0.15 0.15 {}
L 4 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=Q2 dir=in}
T {Q2} -95 164 0 0 0.15 0.15 {}
L 4 -120 190 -100 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=Q1E dir=in}
T {Q1E} -95 184 0 0 0.15 0.15 {}
L 4 -120 210 -100 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=Q2E dir=in}
T {Q2E} -95 204 0 0 0.15 0.15 {}
L 4 -120 230 -100 230 {}
B 5 -122.5 227.5 -117.5 232.5 {name=WIR dir=in}
T {WIR} -95 224 0 0 0.15 0.15 {}
L 4 -120 250 -100 250 {}
B 5 -122.5 247.5 -117.5 252.5 {name=WIN dir=in}
T {WIN} -95 244 0 0 0.15 0.15 {}
L 4 -120 270 -100 270 {}
B 5 -122.5 267.5 -117.5 272.5 {name=WOR dir=in}
T {WOR} -95 264 0 0 0.15 0.15 {}
L 4 -120 290 -100 290 {}
B 5 -122.5 287.5 -117.5 292.5 {name=WOS dir=in}
T {WOS} -95 284 0 0 0.15 0.15 {}
L 4 -120 310 -100 310 {}
B 5 -122.5 307.5 -117.5 312.5 {name=CLR dir=in}
T {CLR} -95 304 0 0 0.15 0.15 {}
L 4 -120 330 -100 330 {}
B 5 -122.5 327.5 -117.5 332.5 {name=PB dir=in}
T {PB} -95 324 0 0 0.15 0.15 {}
L 4 -120 350 -100 350 {}
B 5 -122.5 347.5 -117.5 352.5 {name=NB dir=in}
T {NB} -95 344 0 0 0.15 0.15 {}
T {@symname} -40 375 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
