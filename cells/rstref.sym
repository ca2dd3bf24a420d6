v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 -100 40 -80 40 {}
L 7 100 -80 80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDARK dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=VRST dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=NB dir=in}
T {VDD} -75 -86 0 0 0.2 0.2 {}
T {VSS} -75 -46 0 0 0.2 0.2 {}
T {VDARK} -75 -6 0 0 0.2 0.2 {}
T {NB} -75 34 0 0 0.2 0.2 {}
T {VRST} 75 -86 0 1 0.2 0.2 {}
T {@symname} -30 -120 0 0 0.25 0.25 {}
T {@name} -30 104 0 0 0.2 0.2 {}
