v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=CMP}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=RMONO}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ARM}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=KEEP}
C {opin.sym} -400 -320 0 0 {name=p8 lab=GATE}
C {opin.sym} -400 -280 0 0 {name=p9 lab=RESET_N}
T {BIAS} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {10 uA in} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB1 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {5 uA to the PMOS diode} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MB2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS diode for the timing comparator} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MB3 w=0.4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.136p as=0.136p pd=1.48u ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {1 uA tail, a slow amplifier for a stable loop} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MB4A w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=HC}
C {lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=HS1}
C {lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {ten units of MB0 in series sink 0.95 uA from C3} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MB4B w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=HS1}
C {lab_pin.sym} 2020 30 0 0 {name=l22 sig_type=std_logic lab=HS2}
C {lab_pin.sym} 1980 0 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MB4C w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=HS2}
C {lab_pin.sym} 2420 30 0 0 {name=l26 sig_type=std_logic lab=HS3}
C {lab_pin.sym} 2380 0 0 0 {name=l27 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MB4D w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 sig_type=std_logic lab=HS3}
C {lab_pin.sym} 2820 30 0 0 {name=l30 sig_type=std_logic lab=HS4}
C {lab_pin.sym} 2780 0 0 0 {name=l31 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MB4E w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=HS4}
C {lab_pin.sym} 20 330 0 0 {name=l34 sig_type=std_logic lab=HS5}
C {lab_pin.sym} -20 300 0 0 {name=l35 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MB4F w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=HS5}
C {lab_pin.sym} 420 330 0 0 {name=l38 sig_type=std_logic lab=HS6}
C {lab_pin.sym} 380 300 0 0 {name=l39 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MB4G w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 270 0 0 {name=l41 sig_type=std_logic lab=HS6}
C {lab_pin.sym} 820 330 0 0 {name=l42 sig_type=std_logic lab=HS7}
C {lab_pin.sym} 780 300 0 0 {name=l43 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MB4H w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 270 0 0 {name=l45 sig_type=std_logic lab=HS7}
C {lab_pin.sym} 1220 330 0 0 {name=l46 sig_type=std_logic lab=HS8}
C {lab_pin.sym} 1180 300 0 0 {name=l47 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MB4I w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 270 0 0 {name=l49 sig_type=std_logic lab=HS8}
C {lab_pin.sym} 1620 330 0 0 {name=l50 sig_type=std_logic lab=HS9}
C {lab_pin.sym} 1580 300 0 0 {name=l51 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1620 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MB4J w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 270 0 0 {name=l53 sig_type=std_logic lab=HS9}
C {lab_pin.sym} 2020 330 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l55 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2020 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {SUPPLY DIVIDER} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RU1 w=1e-6 l=385e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 630 0 0 {name=l58 sig_type=std_logic lab=VU}
T {three matched 100 kOhm units, VREF = VDD/3 sets both k1 and k2} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RU2 w=1e-6 l=385e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l59 sig_type=std_logic lab=VU}
C {lab_pin.sym} 400 630 0 0 {name=l60 sig_type=std_logic lab=VREF}
T {matched unit} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RU3 w=1e-6 l=385e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l61 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 630 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {matched unit, VREF tap} 840 640 0 0 0.15 0.15 {}
T {RMONO CURRENT} 0 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MO1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 870 0 0 {name=l63 sig_type=std_logic lab=OD}
C {lab_pin.sym} 20 930 0 0 {name=l64 sig_type=std_logic lab=OT}
C {lab_pin.sym} -20 900 0 0 {name=l65 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 900 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {amplifier forces VREF onto RMONO} 40 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MO2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 870 0 0 {name=l67 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 930 0 0 {name=l68 sig_type=std_logic lab=OT}
C {lab_pin.sym} 380 900 0 0 {name=l69 sig_type=std_logic lab=RMONO}
C {lab_pin.sym} 420 900 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {matched to MO1, 8 um2 for 0.3 % of k1} 440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MO3 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 870 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 930 0 0 {name=l72 sig_type=std_logic lab=OD}
C {lab_pin.sym} 780 900 0 0 {name=l73 sig_type=std_logic lab=OD}
C {lab_pin.sym} 820 900 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {mirror load} 840 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MO4 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 870 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 930 0 0 {name=l76 sig_type=std_logic lab=G}
C {lab_pin.sym} 1180 900 0 0 {name=l77 sig_type=std_logic lab=OD}
C {lab_pin.sym} 1220 900 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {matched to MO3} 1240 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=CC model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l79 sig_type=std_logic lab=G}
C {lab_pin.sym} 1600 930 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {1 pF dominant pole, stable with 5 pF on the pin} 1640 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MF w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.4p as=3.4p pd=20.68u ps=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 870 0 0 {name=l81 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2020 930 0 0 {name=l82 sig_type=std_logic lab=RMONO}
C {lab_pin.sym} 1980 900 0 0 {name=l83 sig_type=std_logic lab=G}
C {lab_pin.sym} 2020 900 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {follower keeps the pin at low impedance} 2040 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 900 0 0 {name=MP1A w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 870 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 930 0 0 {name=l86 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2380 900 0 0 {name=l87 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2420 900 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {four units carry the 11 uA of RMONO} 2440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 900 0 0 {name=MP1B w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 870 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 930 0 0 {name=l90 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2780 900 0 0 {name=l91 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2820 900 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP1C w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1170 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l94 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 1200 0 0 {name=l95 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 1200 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MP1D w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 1170 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1230 0 0 {name=l98 sig_type=std_logic lab=DP}
C {lab_pin.sym} 380 1200 0 0 {name=l99 sig_type=std_logic lab=DP}
C {lab_pin.sym} 420 1200 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MP2 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 1170 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1230 0 0 {name=l102 sig_type=std_logic lab=DN}
C {lab_pin.sym} 780 1200 0 0 {name=l103 sig_type=std_logic lab=DP}
C {lab_pin.sym} 820 1200 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {one unit, a quarter of the RMONO current, 32 um2 for 0.3 %} 840 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MN1 w=2u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 1170 0 0 {name=l105 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1220 1230 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=l107 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1220 1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {long for matching, 0.4 % per device} 1240 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MN2 w=2u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 1170 0 0 {name=l109 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1620 1230 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=l111 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1620 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {discharges C2, long so the current holds as VC falls} 1640 1240 0 0 0.15 0.15 {}
T {TIMING} 0 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=M1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1470 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1530 0 0 {name=l114 sig_type=std_logic lab=VC}
C {lab_pin.sym} -20 1500 0 0 {name=l115 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1500 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {recharges C2 to VDD in 13 ns once the gate closes} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=C2 model=cap_cmim w=40.13e-6 l=40.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l117 sig_type=std_logic lab=VC}
C {lab_pin.sym} 400 1530 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {2.42 pF sets 2.0 us with 100 kOhm} 440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MCT w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 1470 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1530 0 0 {name=l120 sig_type=std_logic lab=TT}
C {lab_pin.sym} 780 1500 0 0 {name=l121 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 1500 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {5 uA tail} 840 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MC1 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 1470 0 0 {name=l123 sig_type=std_logic lab=TT}
C {lab_pin.sym} 1220 1530 0 0 {name=l124 sig_type=std_logic lab=TD}
C {lab_pin.sym} 1180 1500 0 0 {name=l125 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1220 1500 0 0 {name=l126 sig_type=std_logic lab=TT}
T {timing comparator, C2 against VDD/3} 1240 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MC2 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 1470 0 0 {name=l127 sig_type=std_logic lab=TT}
C {lab_pin.sym} 1620 1530 0 0 {name=l128 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1580 1500 0 0 {name=l129 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1620 1500 0 0 {name=l130 sig_type=std_logic lab=TT}
T {matched to MC1} 1640 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MC3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 1470 0 0 {name=l131 sig_type=std_logic lab=TD}
C {lab_pin.sym} 2020 1530 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1500 0 0 {name=l133 sig_type=std_logic lab=TD}
C {lab_pin.sym} 2020 1500 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {mirror load} 2040 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1500 0 0 {name=MC4 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 1470 0 0 {name=l135 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2420 1530 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 1500 0 0 {name=l137 sig_type=std_logic lab=TD}
C {lab_pin.sym} 2420 1500 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {matched to MC3} 2440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1500 0 0 {name=MC5 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 1470 0 0 {name=l139 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2820 1530 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 1500 0 0 {name=l141 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2820 1500 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {second stage at the current density of MC3} 2840 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MC6 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1770 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=l144 sig_type=std_logic lab=T2}
C {lab_pin.sym} -20 1800 0 0 {name=l145 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1800 0 0 {name=l146 sig_type=std_logic lab=VDD}
T {5 uA load, copy of MCT} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MC7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 1770 0 0 {name=l147 sig_type=std_logic lab=TB}
C {lab_pin.sym} 420 1830 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1800 0 0 {name=l149 sig_type=std_logic lab=T2}
C {lab_pin.sym} 420 1800 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {sharpens the slow ramp of T2} 440 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1800 0 0 {name=MC8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 1770 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1830 0 0 {name=l152 sig_type=std_logic lab=TB}
C {lab_pin.sym} 780 1800 0 0 {name=l153 sig_type=std_logic lab=T2}
C {lab_pin.sym} 820 1800 0 0 {name=l154 sig_type=std_logic lab=VDD}
T {twice the NMOS width} 840 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MC9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 1770 0 0 {name=l155 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 1830 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1800 0 0 {name=l157 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1220 1800 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {RST ends the gate, and at power-up C2 starts empty so RST clears the latch} 1240 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MC10 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 1770 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1830 0 0 {name=l160 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1580 1800 0 0 {name=l161 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1620 1800 0 0 {name=l162 sig_type=std_logic lab=VDD}
T {drives the reset NMOS of the latch} 1640 1840 0 0 0.15 0.15 {}
T {DIFFERENTIATOR} 0 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l163 sig_type=std_logic lab=D}
C {lab_pin.sym} 0 2130 0 0 {name=l164 sig_type=std_logic lab=CMP}
T {100 fF, CMP rising lifts D by 2.8 V, bottom plate on the driven side} 40 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 2100 0 0 {name=RD w=0.5e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2070 0 0 {name=l165 sig_type=std_logic lab=D}
C {lab_pin.sym} 400 2130 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {20 kOhm, D decays in 2.3 ns} 440 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2100 0 0 {name=MDC w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 2070 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2130 0 0 {name=l168 sig_type=std_logic lab=D}
C {lab_pin.sym} 780 2100 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2100 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {clamps D at -0.7 V on the falling edge} 840 2140 0 0 0.15 0.15 {}
T {LATCH} 0 2280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MS w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 2370 0 0 {name=l171 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 2430 0 0 {name=l172 sig_type=std_logic lab=NS}
C {lab_pin.sym} -20 2400 0 0 {name=l173 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 2400 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {set pulls QB low while enabled} 40 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=MEN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 2370 0 0 {name=l175 sig_type=std_logic lab=NS}
C {lab_pin.sym} 420 2430 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2400 0 0 {name=l177 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 2400 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {arms the set only after the hold-off} 440 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=MQ w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 2370 0 0 {name=l179 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 2430 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 2400 0 0 {name=l181 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 2400 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {holds QB low while the gate is open} 840 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=PQ w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 2370 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2430 0 0 {name=l184 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1180 2400 0 0 {name=l185 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 2400 0 0 {name=l186 sig_type=std_logic lab=VDD}
T {weak, the set stack overrides it} 1240 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2400 0 0 {name=CPU model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 2430 0 0 {name=l188 sig_type=std_logic lab=QB}
T {20 fF lifts QB with VDD so the latch powers up reset} 1640 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2400 0 0 {name=MR1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 2370 0 0 {name=l189 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2020 2430 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 2400 0 0 {name=l191 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2020 2400 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {Q = NOR(RST, QB)} 2040 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2400 0 0 {name=MR2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 2370 0 0 {name=l193 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 2430 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 2400 0 0 {name=l195 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 2400 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {latch feedback from QB} 2440 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2400 0 0 {name=PR1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 2370 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 2430 0 0 {name=l198 sig_type=std_logic lab=QP}
C {lab_pin.sym} 2780 2400 0 0 {name=l199 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2820 2400 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {series PMOS of the NOR} 2840 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=PR2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 2670 0 0 {name=l201 sig_type=std_logic lab=QP}
C {lab_pin.sym} 20 2730 0 0 {name=l202 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 2700 0 0 {name=l203 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 2700 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {series PMOS of the NOR} 40 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2700 0 0 {name=MG1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 2670 0 0 {name=l205 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 420 2730 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2700 0 0 {name=l207 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 2700 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {GATE driver straight from QB for the short set path} 440 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2700 0 0 {name=MG2 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 2670 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2730 0 0 {name=l210 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 780 2700 0 0 {name=l211 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 2700 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {GATE rises in 0.3 ns into 80 fF} 840 2740 0 0 0.15 0.15 {}
T {RESET OUTPUT} 0 2880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=PN1 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 2970 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3030 0 0 {name=l214 sig_type=std_logic lab=RA}
C {lab_pin.sym} -20 3000 0 0 {name=l215 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 3000 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {RSTI = NOR(Q, ARM, KEEP)} 40 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3000 0 0 {name=PN2 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 2970 0 0 {name=l217 sig_type=std_logic lab=RA}
C {lab_pin.sym} 420 3030 0 0 {name=l218 sig_type=std_logic lab=RB}
C {lab_pin.sym} 380 3000 0 0 {name=l219 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 420 3000 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {series PMOS of the NOR3} 440 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3000 0 0 {name=PN3 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 2970 0 0 {name=l221 sig_type=std_logic lab=RB}
C {lab_pin.sym} 820 3030 0 0 {name=l222 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 780 3000 0 0 {name=l223 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 820 3000 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {series PMOS of the NOR3} 840 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=MN3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 2970 0 0 {name=l225 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1220 3030 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 3000 0 0 {name=l227 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 3000 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {NOR3 pull-down} 1240 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3000 0 0 {name=MN4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 2970 0 0 {name=l229 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1620 3030 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 3000 0 0 {name=l231 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1620 3000 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {NOR3 pull-down} 1640 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3000 0 0 {name=MN5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 2970 0 0 {name=l233 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 2020 3030 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 3000 0 0 {name=l235 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 2020 3000 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {NOR3 pull-down} 2040 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 3000 0 0 {name=MD1 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 2970 0 0 {name=l237 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 2420 3030 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 3000 0 0 {name=l239 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 2420 3000 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {drives 200 fF of reset switch and wire} 2440 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 3000 0 0 {name=MD2 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 2970 0 0 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 3030 0 0 {name=l242 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 2780 3000 0 0 {name=l243 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 2820 3000 0 0 {name=l244 sig_type=std_logic lab=VDD}
T {0.5 ns edge into 230 fF} 2840 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3300 0 0 {name=MD3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 3270 0 0 {name=l245 sig_type=std_logic lab=RNI}
C {lab_pin.sym} 20 3330 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 3300 0 0 {name=l247 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 20 3300 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {internal copy of RESET_N} 40 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3300 0 0 {name=MD4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 3270 0 0 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 3330 0 0 {name=l250 sig_type=std_logic lab=RNI}
C {lab_pin.sym} 380 3300 0 0 {name=l251 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 420 3300 0 0 {name=l252 sig_type=std_logic lab=VDD}
T {minimum size, gate load only} 440 3340 0 0 0.15 0.15 {}
T {HOLD-OFF} 0 3480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MH w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 3570 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3630 0 0 {name=l254 sig_type=std_logic lab=HC}
C {lab_pin.sym} -20 3600 0 0 {name=l255 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 20 3600 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {charges C3 while RESET_N is high} 40 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 3600 0 0 {name=C3 model=cap_cmim w=13.48e-6 l=13.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 3570 0 0 {name=l257 sig_type=std_logic lab=HC}
C {lab_pin.sym} 400 3630 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {0.27 pF, 0.95 uA takes it to the trip of MH1 in 540 ns} 440 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3600 0 0 {name=MH1 w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 3570 0 0 {name=l259 sig_type=std_logic lab=HB}
C {lab_pin.sym} 820 3630 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 3600 0 0 {name=l261 sig_type=std_logic lab=HC}
C {lab_pin.sym} 820 3600 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {long devices limit the current on the slow ramp} 840 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3600 0 0 {name=MH2 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 3570 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3630 0 0 {name=l264 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1180 3600 0 0 {name=l265 sig_type=std_logic lab=HC}
C {lab_pin.sym} 1220 3600 0 0 {name=l266 sig_type=std_logic lab=VDD}
T {long devices, trip near VDD/2} 1240 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3600 0 0 {name=MH3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 3570 0 0 {name=l267 sig_type=std_logic lab=H2}
C {lab_pin.sym} 1620 3630 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 3600 0 0 {name=l269 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1620 3600 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {restores a sharp edge} 1640 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3600 0 0 {name=MH4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 3570 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 3630 0 0 {name=l272 sig_type=std_logic lab=H2}
C {lab_pin.sym} 1980 3600 0 0 {name=l273 sig_type=std_logic lab=HB}
C {lab_pin.sym} 2020 3600 0 0 {name=l274 sig_type=std_logic lab=VDD}
T {twice the NMOS width} 2040 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 3600 0 0 {name=ME1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 3570 0 0 {name=l275 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2420 3630 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 3600 0 0 {name=l277 sig_type=std_logic lab=H2}
C {lab_pin.sym} 2420 3600 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {EN = NOR(H2, RNI)} 2440 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 3600 0 0 {name=ME2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 3570 0 0 {name=l279 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2820 3630 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 3600 0 0 {name=l281 sig_type=std_logic lab=RNI}
C {lab_pin.sym} 2820 3600 0 0 {name=l282 sig_type=std_logic lab=VSS}
T {NOR pull-down} 2840 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3900 0 0 {name=PE1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 3870 0 0 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3930 0 0 {name=l284 sig_type=std_logic lab=EP}
C {lab_pin.sym} -20 3900 0 0 {name=l285 sig_type=std_logic lab=H2}
C {lab_pin.sym} 20 3900 0 0 {name=l286 sig_type=std_logic lab=VDD}
T {series PMOS of the NOR} 40 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3900 0 0 {name=PE2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 3870 0 0 {name=l287 sig_type=std_logic lab=EP}
C {lab_pin.sym} 420 3930 0 0 {name=l288 sig_type=std_logic lab=EN}
C {lab_pin.sym} 380 3900 0 0 {name=l289 sig_type=std_logic lab=RNI}
C {lab_pin.sym} 420 3900 0 0 {name=l290 sig_type=std_logic lab=VDD}
T {series PMOS of the NOR} 440 3940 0 0 0.15 0.15 {}
T {WIRE LOADS} 0 4080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 4200 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 4170 0 0 {name=l291 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 0 4230 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {GATE to level_down and the channel, 300 um of Metal2} 40 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 4200 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 4170 0 0 {name=l293 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 400 4230 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {RESET_N to the integrator, 300 um of Metal2} 440 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 4200 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 4170 0 0 {name=l295 sig_type=std_logic lab=VC}
C {lab_pin.sym} 800 4230 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {VC, 50 um} 840 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 4200 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 4170 0 0 {name=l297 sig_type=std_logic lab=D}
C {lab_pin.sym} 1200 4230 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {D, 30 um} 1240 4240 0 0 0.15 0.15 {}
