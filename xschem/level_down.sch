v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=DVSS}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=A}
C {opin.sym} -400 -560 0 0 {name=p4 lab=Y}
T {INVERTER ON VDDD} -100 -760 0 0 0.15 0.15 {}
T {A swings to VDD on HV gates, so the PMOS is held off with its gate above its source.} -100 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP1 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -570 0 1 {name=l2 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {VSG is only 1.08 V at slow_cold, so 4u for a sub-ns rise} 130 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MN1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -370 0 1 {name=l6 sig_type=std_logic lab=DVSS}
C {lab_pin.sym} -20 -400 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {full VDD gate drive, 1u is ample} 130 -410 0 0 0.15 0.15 {}
T {source on DVSS with the logic it drives; bulk on the substrate at VSS} 130 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 -500 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 -530 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 -470 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {Y route to the sequencer, 200 um of Metal2 at 0.1 fF/um} 530 -510 0 0 0.15 0.15 {}
