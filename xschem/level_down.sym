v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 60 80 60 {}
L 4 -80 -40 -80 60 {}
L 4 80 -40 80 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDDD dir=inout}
L 4 -100 -20 -80 -20 {}
T {VDDD} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {VSS} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DVSS dir=inout}
L 4 -100 20 -80 20 {}
T {DVSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=A dir=in}
L 4 -100 40 -80 40 {}
T {A} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Y dir=out}
L 4 80 -20 100 -20 {}
T {Y} 75 -26 0 1 0.2 0.2 {}
T {@symname} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
