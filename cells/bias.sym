v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 60 -80 60 {}
L 7 -100 0 -80 0 {}
L 7 80 -40 100 -40 {}
L 7 80 0 100 0 {}
L 7 80 40 100 40 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=PB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=NB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=IDRV dir=out}
T {VDD} -75 -66 0 0 0.2 0.2 {}
T {VSS} -75 54 0 0 0.2 0.2 {}
T {IREF} -75 -6 0 0 0.2 0.2 {}
T {PB} 75 -46 0 1 0.2 0.2 {}
T {NB} 75 -6 0 1 0.2 0.2 {}
T {IDRV} 75 34 0 1 0.2 0.2 {}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} -30 84 0 0 0.2 0.2 {}
