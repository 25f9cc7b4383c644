v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
L 4 -100 -80 -80 -80 {}
T {VDD} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
L 4 -100 -60 -80 -60 {}
T {VSS} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IBIAS dir=in}
L 4 -100 -40 -80 -40 {}
T {IBIAS} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CMP dir=in}
L 4 -100 -20 -80 -20 {}
T {CMP} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IDIS dir=in}
L 4 -100 0 -80 0 {}
T {IDIS} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ARM dir=in}
L 4 -100 20 -80 20 {}
T {ARM} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=KEEP dir=in}
L 4 -100 40 -80 40 {}
T {KEEP} -75 34 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=GATE dir=out}
L 4 80 60 100 60 {}
T {GATE} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=RESET_N dir=out}
L 4 80 80 100 80 {}
T {RESET_N} 75 74 0 1 0.2 0.2 {}
T {@symname} 0 120 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -140 0 0 0.2 0.2 {hcenter=true}
