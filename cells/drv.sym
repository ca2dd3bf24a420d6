v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -190 130 -190 {}
L 4 -130 190 130 190 {}
L 4 -130 -190 -130 190 {}
L 4 130 -190 130 190 {}
L 4 -150 -160 -130 -160 {}
L 4 -150 160 -130 160 {}
L 4 -150 -100 -130 -100 {}
L 4 130 -40 150 -40 {}
L 4 130 0 150 0 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
L 4 -150 80 -130 80 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=VDD dir=inout}
B 5 -152.5 157.5 -147.5 162.5 {name=VSS dir=inout}
B 5 -152.5 -102.5 -147.5 -97.5 {name=IDRV dir=inout}
B 5 147.5 -42.5 152.5 -37.5 {name=ELEC dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=VMID dir=inout}
B 5 -152.5 -42.5 -147.5 -37.5 {name=CATH dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=ANOD dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=ZERO dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=ISEL dir=in}
T {VDD} -125 -170 0 0 0.2 0.2 {}
T {VSS} -125 150 0 0 0.2 0.2 {}
T {IDRV} -125 -110 0 0 0.2 0.2 {}
T {ELEC} 125 -50 0 1 0.2 0.2 {}
T {VMID} 125 -10 0 1 0.2 0.2 {}
T {CATH} -125 -50 0 0 0.2 0.2 {}
T {ANOD} -125 -10 0 0 0.2 0.2 {}
T {ZERO} -125 30 0 0 0.2 0.2 {}
T {ISEL} -125 70 0 0 0.2 0.2 {}
T {@symname} -40 -220 0 0 0.3 0.3 {}
T {@name} 135 -215 0 0 0.2 0.2 {}
