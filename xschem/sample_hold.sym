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
L 4 -80 60 80 60 {}
L 4 -80 -80 -80 60 {}
L 4 80 -80 80 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
L 4 -100 -60 -80 -60 {}
T {VDD} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {VSS} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IBIAS dir=in}
L 4 -100 -20 -80 -20 {}
T {IBIAS} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INT dir=in}
L 4 -100 0 -80 0 {}
T {INT} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SAMPLE dir=in}
L 4 -100 20 -80 20 {}
T {SAMPLE} -75 14 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=OUT dir=out}
L 4 80 40 100 40 {}
T {OUT} 75 34 0 1 0.2 0.2 {}
T {@symname} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -105 0 0 0.2 0.2 {hcenter=true}
