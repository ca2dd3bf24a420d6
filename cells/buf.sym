v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 7 -100 -100 -80 -100 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 -100 60 -80 60 {}
L 7 100 -100 80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=OUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=PB dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=NB dir=in}
T {VDD} -75 -106 0 0 0.2 0.2 {}
T {VSS} -75 -66 0 0 0.2 0.2 {}
T {INP} -75 -26 0 0 0.2 0.2 {}
T {PB} -75 14 0 0 0.2 0.2 {}
T {NB} -75 54 0 0 0.2 0.2 {}
T {OUT} 75 -106 0 1 0.2 0.2 {}
T {@symname} -30 -140 0 0 0.25 0.25 {}
T {@name} -30 124 0 0 0.2 0.2 {}
