v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=LOP dir=in}
T {LOP} -75 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LON dir=in}
T {LON} -75 -26 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=GP dir=out}
T {GP} 75 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=GN dir=out}
T {GN} 75 -26 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
T {VDD} 75 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {VSS} 75 34 0 1 0.15 0.15 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -85 0 0 0.2 0.2 {}
