v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 170 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=VDD dir=inout}
T {VDD} 95 4 0 1 0.15 0.15 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=VSS dir=inout}
T {VSS} 95 24 0 1 0.15 0.15 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=OUT dir=in}
T {OUT} -95 4 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VDARK dir=in}
T {VDARK} -95 24 0 0 0.15 0.15 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=P1 dir=in}
T {P1} -95 44 0 0 0.15 0.15 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=P1E dir=in}
T {P1E} -95 64 0 0 0.15 0.15 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=P2 dir=in}
T {P2} -95 84 0 0 0.15 0.15 {}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=PB dir=in}
T {PB} -95 104 0 0 0.15 0.15 {}
L 4 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=NB dir=in}
T {NB} -95 124 0 0 0.15 0.15 {}
L 4 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=HI dir=out}
T {HI} 95 104 0 1 0.15 0.15 {}
L 4 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=LO dir=out}
T {LO} 95 124 0 1 0.15 0.15 {}
T {@symname} -40 175 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
