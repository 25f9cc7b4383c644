v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -1340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -1280 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -300 -1220 0 0 {name=p4 lab=INT}
C {ipin.sym} -300 -1160 0 0 {name=p5 lab=SAMPLE}
C {opin.sym} -300 -1100 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/rppd.sym} 200 -1400 0 0 {name=R1 w=1e-6 l=19.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1430 0 1 {name=l1 sig_type=std_logic lab=INT}
C {lab_pin.sym} 200 -1370 0 1 {name=l2 sig_type=std_logic lab=SERIES}
T {R1: 5 kOhm limits the step current drawn from INT} 270 -1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -1400 0 0 {name=M1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 -1430 0 1 {name=l3 sig_type=std_logic lab=SAMPLE_B}
C {lab_pin.sym} 740 -1370 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -1400 0 0 {name=l5 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 740 -1400 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {M1: inverter} 790 -1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1400 0 0 {name=M2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 -1430 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -1370 0 1 {name=l8 sig_type=std_logic lab=SAMPLE_B}
C {lab_pin.sym} 1220 -1400 0 0 {name=l9 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 1260 -1400 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {M2: inverter} 1310 -1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -1400 0 0 {name=M3 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 -1430 0 1 {name=l11 sig_type=std_logic lab=SERIES}
C {lab_pin.sym} 1780 -1370 0 1 {name=l12 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 1740 -1400 0 0 {name=l13 sig_type=std_logic lab=SAMPLE_D}
C {lab_pin.sym} 1780 -1400 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {M3: outer switch} 1830 -1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -1400 0 0 {name=M4 w=16u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2300 -1430 0 1 {name=l15 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 2300 -1370 0 1 {name=l16 sig_type=std_logic lab=SERIES}
C {lab_pin.sym} 2260 -1400 0 0 {name=l17 sig_type=std_logic lab=SAMPLE_DB}
C {lab_pin.sym} 2300 -1400 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {M4: outer switch} 2350 -1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -1400 0 0 {name=M5 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 -1430 0 1 {name=l19 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 2820 -1370 0 1 {name=l20 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2780 -1400 0 0 {name=l21 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 2820 -1400 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {M5: inner switch} 2870 -1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -1180 0 0 {name=M6 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -1210 0 1 {name=l23 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 -1150 0 1 {name=l24 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 180 -1180 0 0 {name=l25 sig_type=std_logic lab=SAMPLE_B}
C {lab_pin.sym} 220 -1180 0 1 {name=l26 sig_type=std_logic lab=OUT}
T {M6: inner switch} 270 -1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -1180 0 0 {name=M18 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 -1210 0 1 {name=l27 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 740 -1150 0 1 {name=l28 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 700 -1180 0 0 {name=l29 sig_type=std_logic lab=SAMPLE_D}
C {lab_pin.sym} 740 -1180 0 1 {name=l30 sig_type=std_logic lab=OUT}
T {M18: dummy} 790 -1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -1180 0 0 {name=M7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 -1210 0 1 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1260 -1150 0 1 {name=l32 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 1220 -1180 0 0 {name=l33 sig_type=std_logic lab=SAMPLE_DB}
C {lab_pin.sym} 1260 -1180 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {M7: drives the middle node in hold} 1310 -1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -1180 0 0 {name=M8 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 -1210 0 1 {name=l35 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 1780 -1150 0 1 {name=l36 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1740 -1180 0 0 {name=l37 sig_type=std_logic lab=SAMPLE_D}
C {lab_pin.sym} 1780 -1180 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {M8: drives the middle node in hold} 1830 -1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -1180 0 0 {name=M19 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2300 -1210 0 1 {name=l39 sig_type=std_logic lab=SAMPLE_D}
C {lab_pin.sym} 2300 -1150 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -1180 0 0 {name=l41 sig_type=std_logic lab=SAMPLE_B}
C {lab_pin.sym} 2300 -1180 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {M19: second inverter} 2350 -1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -1180 0 0 {name=M20 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 -1210 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -1150 0 1 {name=l44 sig_type=std_logic lab=SAMPLE_D}
C {lab_pin.sym} 2780 -1180 0 0 {name=l45 sig_type=std_logic lab=SAMPLE_B}
C {lab_pin.sym} 2820 -1180 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {M20: second inverter} 2870 -1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -960 0 0 {name=M21 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -990 0 1 {name=l47 sig_type=std_logic lab=SAMPLE_DB}
C {lab_pin.sym} 220 -930 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -960 0 0 {name=l49 sig_type=std_logic lab=SAMPLE_D}
C {lab_pin.sym} 220 -960 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {M21: third inverter} 270 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -960 0 0 {name=M22 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 -990 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -930 0 1 {name=l52 sig_type=std_logic lab=SAMPLE_DB}
C {lab_pin.sym} 700 -960 0 0 {name=l53 sig_type=std_logic lab=SAMPLE_D}
C {lab_pin.sym} 740 -960 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {M22: third inverter} 790 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1240 -960 0 0 {name=C1 model=cap_cmim w=44.6e-6 l=44.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -990 0 1 {name=l55 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1240 -930 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {C1: Ch 3 pF} 1310 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -960 0 0 {name=M9 w=2.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 -990 0 1 {name=l57 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1780 -930 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 -960 0 0 {name=l59 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1780 -960 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {M9: bias diode, one unit of 10 uA} 1830 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -960 0 0 {name=M10 w=10u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.9p as=2.65p pd=11.52u ps=17.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2300 -990 0 1 {name=l61 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2300 -930 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -960 0 0 {name=l63 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2300 -960 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {M10: tail} 2350 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -960 0 0 {name=M11 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.8p as=6.8p pd=20.76u ps=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 -990 0 1 {name=l65 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 2820 -930 0 1 {name=l66 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2780 -960 0 0 {name=l67 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2820 -960 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {M11: input pair} 2870 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -740 0 0 {name=M12 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.8p as=6.8p pd=20.76u ps=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -770 0 1 {name=l69 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 220 -710 0 1 {name=l70 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -740 0 0 {name=l71 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 -740 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {M12: input pair} 270 -790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -740 0 0 {name=M13 w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.4p as=3.4p pd=20.68u ps=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 -770 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -710 0 1 {name=l74 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 700 -740 0 0 {name=l75 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 740 -740 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {M13: mirror} 790 -790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -740 0 0 {name=M14 w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.4p as=3.4p pd=20.68u ps=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 -770 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -710 0 1 {name=l78 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1220 -740 0 0 {name=l79 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 1260 -740 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {M14: mirror} 1310 -790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -740 0 0 {name=M15 w=200u l=1u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X
ad=38p as=41p pd=207.6u ps=228.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 -770 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -710 0 1 {name=l82 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1740 -740 0 0 {name=l83 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1780 -740 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {M15: output driver} 1830 -790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -740 0 0 {name=M16 w=100u l=1u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X
ad=19p as=19.75p pd=115.2u ps=120.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2300 -770 0 1 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2300 -710 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -740 0 0 {name=l87 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2300 -740 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {M16: output sink} 2350 -790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 -740 0 0 {name=R2 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -770 0 1 {name=l89 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 2800 -710 0 1 {name=l90 sig_type=std_logic lab=ZERO}
T {R2: nulling resistor} 2870 -790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 -520 0 0 {name=C2 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -550 0 1 {name=l91 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 200 -490 0 1 {name=l92 sig_type=std_logic lab=OUT}
T {C2: Miller capacitor} 270 -570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 -520 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 -550 0 1 {name=l93 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 720 -490 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {C3: wire} 790 -570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1240 -520 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1240 -550 0 1 {name=l95 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 -490 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {C4: wire} 1310 -570 0 0 0.15 0.15 {}
