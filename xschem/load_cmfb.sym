v {xschem version=3.4.5 file_version=1.2}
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
B 5 -82.5 -62.5 -77.5 -57.5 {name=QCM dir=in}
T {QCM} -75 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VCMQ dir=in}
T {VCMQ} -75 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VCTRL dir=out}
T {VCTRL} -75 -26 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=IBN dir=in}
T {IBN} 75 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
T {VDD} 75 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VSS dir=inout}
T {VSS} 75 -26 0 1 0.15 0.15 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -105 0 0 0.2 0.2 {}
