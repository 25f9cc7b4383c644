v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -860 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -500 -820 0 0 {name=p3 lab=VSS}
C {iopin.sym} -500 -800 0 0 {name=p6 lab=DVSS}
C {ipin.sym} -500 -760 0 0 {name=p4 lab=A}
C {opin.sym} -500 -720 0 0 {name=p5 lab=Y}
T {INPUT INVERTER ON VDDD} -200 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -800 0 0 {name=MP1 w=6u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -80 -830 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -80 -770 0 1 {name=l2 sig_type=std_logic lab=AB}
C {lab_pin.sym} -120 -800 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} -80 -800 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {HV PMOS at 1.08 V has little overdrive, so 6u} 30 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -600 0 0 {name=MN1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -80 -630 0 1 {name=l5 sig_type=std_logic lab=AB}
C {lab_pin.sym} -80 -570 0 1 {name=l6 sig_type=std_logic lab=DVSS}
C {lab_pin.sym} -120 -600 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} -80 -600 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1u is enough for the light AB node} 30 -610 0 0 0.15 0.15 {}
T {source on DVSS, so the logic pair carries this stage's current; bulk on the substrate at VSS} 30 -580 0 0 0.15 0.15 {}
T {CROSS-COUPLED STAGE} 400 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -800 0 0 {name=MP2 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 520 -830 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -770 0 1 {name=l10 sig_type=std_logic lab=QB}
C {lab_pin.sym} 480 -800 0 0 {name=l11 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 -800 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {weak loads: the pull-down at 1.08 V gate drive must win} 630 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -800 0 0 {name=MP3 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -830 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -770 0 1 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 880 -800 0 0 {name=l15 sig_type=std_logic lab=QB}
C {lab_pin.sym} 920 -800 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {matches MP2} 1030 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -600 0 0 {name=MN2 w=10u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.4p as=3.4p pd=20.68u ps=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 520 -630 0 1 {name=l17 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 -570 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -600 0 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 520 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {pull-downs 10u: 2 ns at slow_cold with 1.08 V on the gate} 630 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -600 0 0 {name=MN3 w=10u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.4p as=3.4p pd=20.68u ps=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -630 0 1 {name=l21 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 -570 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -600 0 0 {name=l23 sig_type=std_logic lab=AB}
C {lab_pin.sym} 920 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {matches MN2} 1030 -610 0 0 0.15 0.15 {}
T {VDDD-GOOD DETECTOR} 1400 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -800 0 0 {name=MP4 w=0.5u l=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 -830 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -770 0 1 {name=l26 sig_type=std_logic lab=MISSING}
C {lab_pin.sym} 1480 -800 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -800 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {0.5 uA pull-up, drawn only while VDDD is up} 1630 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -600 0 0 {name=MN4 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 -630 0 1 {name=l29 sig_type=std_logic lab=MISSING}
C {lab_pin.sym} 1520 -570 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -600 0 0 {name=l31 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1520 -600 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {1u/1u trips at 0.67 to 0.87 V of VDDD against MP4} 1630 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -850 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -880 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -820 0 0 {name=l34 sig_type=std_logic lab=MISSING}
T {54 fF: MISSING follows a fast VDD ramp before MP4 can pull it up} 2030 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -600 0 0 {name=MN5 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1920 -630 0 1 {name=l35 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1920 -570 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -600 0 0 {name=l37 sig_type=std_logic lab=MISSING}
C {lab_pin.sym} 1920 -600 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {2u holds Q low against MP3, so Y is low, while VDDD is missing} 2030 -610 0 0 0.15 0.15 {}
T {OUTPUT BUFFER ON VDD} 2400 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -800 0 0 {name=MP6 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2520 -830 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 -770 0 1 {name=l40 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2480 -800 0 0 {name=l41 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2520 -800 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {small first stage keeps Q light} 2630 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -600 0 0 {name=MN6 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2520 -630 0 1 {name=l43 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2520 -570 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 -600 0 0 {name=l45 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2520 -600 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {drives only the final stage gates} 2630 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -800 0 0 {name=MP7 w=12u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.28p as=4.08p pd=12.76u ps=25.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2920 -830 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -770 0 1 {name=l48 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2880 -800 0 0 {name=l49 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2920 -800 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {12u in two fingers: 300 fF rises in 0.6 ns} 3030 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -600 0 0 {name=MN7 w=5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2920 -630 0 1 {name=l51 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2920 -570 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 -600 0 0 {name=l53 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2920 -600 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {5u: fall matched to the rise} 3030 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3300 -700 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3300 -730 0 0 {name=l55 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3300 -670 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {Y route, 200 um of Metal2 at 0.1 fF/um} 3430 -710 0 0 0.15 0.15 {}
