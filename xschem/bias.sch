v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -820 0 0 {name=p3 lab=IB_CMP}
C {opin.sym} -400 -780 0 0 {name=p4 lab=IB_MONO}
C {opin.sym} -400 -740 0 0 {name=p5 lab=IB_INT}
C {opin.sym} -400 -700 0 0 {name=p6 lab=IB_SH}
C {opin.sym} -400 -660 0 0 {name=p7 lab=IB_REF}
T {BETA MULTIPLIER CORE} -100 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MP1 w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -770 0 1 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 -800 0 0 {name=l3 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {reference diode: 5 uA, W/L 4 keeps VSG near 1.3 V, 64 um2 for matching} 130 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP2a w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -630 0 1 {name=l5 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 -570 0 1 {name=l6 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 -600 0 0 {name=l7 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -600 0 1 {name=l8 sig_type=std_logic lab=VR}
T {beta 4x: four units of MP1, body at own source} 130 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=MP2b w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -470 0 1 {name=l9 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 -410 0 1 {name=l10 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 -440 0 0 {name=l11 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -440 0 1 {name=l12 sig_type=std_logic lab=VR}
T {unit of the beta 4x device} 130 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=MP2c w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -310 0 1 {name=l13 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 -250 0 1 {name=l14 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 -280 0 0 {name=l15 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -280 0 1 {name=l16 sig_type=std_logic lab=VR}
T {unit of the beta 4x device} 130 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MP2d w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -150 0 1 {name=l17 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 -90 0 1 {name=l18 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 -120 0 0 {name=l19 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -120 0 1 {name=l20 sig_type=std_logic lab=VR}
T {unit of the beta 4x device} 130 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -800 0 0 {name=R1 w=1e-6 l=133e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -830 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -770 0 0 {name=l22 sig_type=std_logic lab=VR}
T {sets 5 uA: 34.6 kOhm, I ~ 1/(beta R^2)} 730 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -500 0 0 {name=MN1 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -530 0 1 {name=l23 sig_type=std_logic lab=NG}
C {lab_pin.sym} 620 -470 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -500 0 0 {name=l25 sig_type=std_logic lab=NG}
C {lab_pin.sym} 620 -500 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {NMOS mirror 1:1, 32 um2: its mismatch sets the core current} 730 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MN2 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -330 0 1 {name=l27 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -270 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -300 0 0 {name=l29 sig_type=std_logic lab=NG}
C {lab_pin.sym} 620 -300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {matches MN1} 730 -310 0 0 0.15 0.15 {}
T {START-UP} 1100 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -800 0 0 {name=MS1 w=0.5u l=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -830 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -770 0 1 {name=l32 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 -800 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -800 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {weak pull-up, 0.5 uA, the only static current of the start-up} 1330 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -600 0 0 {name=MS2 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -630 0 1 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -600 0 0 {name=l37 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1220 -600 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {2u/1u sinks far more than MS1 once NG carries the core current} 1330 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=MS3 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -430 0 1 {name=l39 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 -370 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -400 0 0 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 -400 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {1u/4u pulls PG low while the core is off, L limits the overshoot} 1330 -410 0 0 0.15 0.15 {}
T {OUTPUT MIRRORS} 1700 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -800 0 0 {name=MO1a w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 -830 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -770 0 1 {name=l44 sig_type=std_logic lab=IB_CMP}
C {lab_pin.sym} 1780 -800 0 0 {name=l45 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1820 -800 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {10 uA: two units of MP1, flat within 0.5% over the output range} 1930 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -600 0 0 {name=MO1b w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 -630 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -570 0 1 {name=l48 sig_type=std_logic lab=IB_CMP}
C {lab_pin.sym} 1780 -600 0 0 {name=l49 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1820 -600 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {unit of the 10 uA output} 1930 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -300 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 0 {name=l51 sig_type=std_logic lab=IB_CMP}
C {lab_pin.sym} 1800 -270 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {route to the block, 500 um of Metal2 at 0.1 fF/um} 1930 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -800 0 0 {name=MO2a w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2220 -830 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -770 0 1 {name=l54 sig_type=std_logic lab=IB_MONO}
C {lab_pin.sym} 2180 -800 0 0 {name=l55 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2220 -800 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {unit of the 10 uA output} 2330 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -600 0 0 {name=MO2b w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2220 -630 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -570 0 1 {name=l58 sig_type=std_logic lab=IB_MONO}
C {lab_pin.sym} 2180 -600 0 0 {name=l59 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2220 -600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {unit of the 10 uA output} 2330 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -300 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2200 -330 0 0 {name=l61 sig_type=std_logic lab=IB_MONO}
C {lab_pin.sym} 2200 -270 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {as CW1} 2330 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -800 0 0 {name=MO3a w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2620 -830 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -770 0 1 {name=l64 sig_type=std_logic lab=IB_INT}
C {lab_pin.sym} 2580 -800 0 0 {name=l65 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2620 -800 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {unit of the 10 uA output} 2730 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -600 0 0 {name=MO3b w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2620 -630 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -570 0 1 {name=l68 sig_type=std_logic lab=IB_INT}
C {lab_pin.sym} 2580 -600 0 0 {name=l69 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2620 -600 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {unit of the 10 uA output} 2730 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -300 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2600 -330 0 0 {name=l71 sig_type=std_logic lab=IB_INT}
C {lab_pin.sym} 2600 -270 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {as CW1} 2730 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -800 0 0 {name=MO4a w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 -830 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -770 0 1 {name=l74 sig_type=std_logic lab=IB_SH}
C {lab_pin.sym} 2980 -800 0 0 {name=l75 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3020 -800 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {unit of the 10 uA output} 3130 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -600 0 0 {name=MO4b w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 -630 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -570 0 1 {name=l78 sig_type=std_logic lab=IB_SH}
C {lab_pin.sym} 2980 -600 0 0 {name=l79 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3020 -600 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {unit of the 10 uA output} 3130 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -300 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 0 {name=l81 sig_type=std_logic lab=IB_SH}
C {lab_pin.sym} 3000 -270 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {as CW1} 3130 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -800 0 0 {name=MO5a w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3420 -830 0 0 {name=n901 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -770 0 0 {name=n902 sig_type=std_logic lab=IB_REF}
C {lab_pin.sym} 3380 -800 0 0 {name=n903 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3420 -800 0 0 {name=n904 sig_type=std_logic lab=VDD}
T {10 uA for the gate reference, none with IB_REF on VDD} 3440 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -600 0 0 {name=MO5b w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3420 -630 0 0 {name=n905 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -570 0 0 {name=n906 sig_type=std_logic lab=IB_REF}
C {lab_pin.sym} 3380 -600 0 0 {name=n907 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3420 -600 0 0 {name=n908 sig_type=std_logic lab=VDD}
T {unit of the 10 uA output} 3440 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3400 -300 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3400 -330 0 0 {name=n909 sig_type=std_logic lab=IB_REF}
C {lab_pin.sym} 3400 -270 0 0 {name=n910 sig_type=std_logic lab=VSS}
T {as CW1} 3530 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 100 0 0 {name=CW5 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l83 sig_type=std_logic lab=PG}
C {lab_pin.sym} 0 130 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {PG spans the core and the ten output units, about 250 um} 130 90 0 0 0.15 0.15 {}
