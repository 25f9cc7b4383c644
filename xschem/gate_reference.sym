v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
L 4 -100 -60 -80 -60 {}
T {VDD} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {VSS} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IBIAS dir=in}
L 4 -100 -20 -80 -20 {}
T {IBIAS} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RMONO dir=inout}
L 4 -100 0 -80 0 {}
T {RMONO} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=IDIS_A dir=out}
L 4 80 20 100 20 {}
T {IDIS_A} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=IDIS_B dir=out}
L 4 80 40 100 40 {}
T {IDIS_B} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=IDIS_C dir=out}
L 4 80 60 100 60 {}
T {IDIS_C} 75 54 0 1 0.2 0.2 {}
T {@symname} 0 100 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -120 0 0 0.2 0.2 {hcenter=true}
