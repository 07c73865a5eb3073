v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=INP dir=in}
T {INP} -55 -86 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=INN dir=in}
T {INN} -55 -66 0 0 0.15 0.15 {}
B 5 57.5 -82.5 62.5 -77.5 {name=OUTP dir=out}
T {OUTP} 55 -86 0 1 0.15 0.15 {}
B 5 57.5 -62.5 62.5 -57.5 {name=OUTN dir=out}
T {OUTN} 55 -66 0 1 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VCMREF dir=in}
T {VCMREF} -55 -26 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=CMO dir=out}
T {CMO} 55 -6 0 1 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=CMC dir=in}
T {CMC} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=IBN dir=in}
T {IBN} -55 34 0 0 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=VDD dir=inout}
T {VDD} 55 54 0 1 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=VSS dir=inout}
T {VSS} 55 74 0 1 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
