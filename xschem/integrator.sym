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
L 4 -80 70 80 70 {}
L 4 -80 -90 -80 70 {}
L 4 80 -90 80 70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
L 4 -100 -70 -80 -70 {}
T {VDD} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
L 4 -100 -50 -80 -50 {}
T {VSS} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IBIAS dir=in}
L 4 -100 -30 -80 -30 {}
T {IBIAS} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VCM dir=in}
L 4 -100 -10 -80 -10 {}
T {VCM} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=SUM dir=inout}
L 4 -100 10 -80 10 {}
T {SUM} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=RESET_N dir=in}
L 4 -100 30 -80 30 {}
T {RESET_N} -75 24 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=INT dir=out}
L 4 80 50 100 50 {}
T {INT} 75 44 0 1 0.2 0.2 {}
T {@symname} 0 75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -115 0 0 0.2 0.2 {hcenter=true}
