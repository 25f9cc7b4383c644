v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 70 80 70 {}
L 4 -80 -50 -80 70 {}
L 4 80 -50 80 70 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VDD dir=inout}
L 4 -100 -30 -80 -30 {}
T {VDD} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VDDD dir=inout}
L 4 -100 -10 -80 -10 {}
T {VDDD} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout}
L 4 -100 10 -80 10 {}
T {VSS} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=DVSS dir=inout}
L 4 -100 30 -80 30 {}
T {DVSS} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=A dir=in}
L 4 -100 50 -80 50 {}
T {A} -75 44 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=Y dir=out}
L 4 80 -30 100 -30 {}
T {Y} 75 -36 0 1 0.2 0.2 {}
T {@symname} 0 75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -70 0 0 0.2 0.2 {hcenter=true}
