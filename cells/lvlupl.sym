v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 160 100 160 {}
L 4 -100 -20 -100 160 {}
L 4 100 -20 100 160 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VDD dir=inout}
T {VDD} -95 10 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VSS dir=inout}
T {VSS} -95 50 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VDDD dir=inout}
T {VDDD} -95 90 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=A dir=in}
T {A} -95 130 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=VOK dir=in}
T {VOK} -95 170 0 0 0.2 0.2 {}
L 4 100 220 120 220 {}
B 5 117.5 217.5 122.5 222.5 {name=Y dir=out}
T {Y} 95 210 0 1 0.2 0.2 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} 105 -45 0 0 0.2 0.2 {}
