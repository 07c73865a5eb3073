v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=DP dir=inout}
T {DP} -75 -126 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=DN dir=inout}
T {DN} -75 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=T0 dir=in}
T {T0} -75 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=T1 dir=in}
T {T1} -75 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=T2 dir=in}
T {T2} -75 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=T3 dir=in}
T {T3} -75 -26 0 0 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=T4 dir=in}
T {T4} 75 -126 0 1 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=T5 dir=in}
T {T5} 75 -106 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=IBN dir=in}
T {IBN} 75 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
T {VDD} 75 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VSS dir=inout}
T {VSS} 75 -26 0 1 0.15 0.15 {}
T {@symname} -40 145 0 0 0.2 0.2 {}
T {@name} -40 -165 0 0 0.2 0.2 {}
