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
C {ipin.sym} -400 -440 0 0 {name=p5 lab=IDIS}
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
T {PMOS diode for the timing comparator and the floor} 840 40 0 0 0.15 0.15 {}
T {SUPPLY DIVIDER} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RU1A w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=ls1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 630 0 0 {name=ls2 sig_type=std_logic lab=U1_1}
T {RU1, three matched 100 kOhm resistors, VREF = VDD/3 as in the gate reference, so the supply cancels} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RU1B w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=ls3 sig_type=std_logic lab=U1_1}
C {lab_pin.sym} 400 630 0 0 {name=ls4 sig_type=std_logic lab=U1_2}
T {eleven 35 um units in series, interleaved with RU2 and RU3 in the layout} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RU1C w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=ls5 sig_type=std_logic lab=U1_2}
C {lab_pin.sym} 800 630 0 0 {name=ls6 sig_type=std_logic lab=U1_3}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RU1D w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=ls7 sig_type=std_logic lab=U1_3}
C {lab_pin.sym} 1200 630 0 0 {name=ls8 sig_type=std_logic lab=U1_4}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RU1E w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=ls9 sig_type=std_logic lab=U1_4}
C {lab_pin.sym} 1600 630 0 0 {name=ls10 sig_type=std_logic lab=U1_5}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RU1F w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=ls11 sig_type=std_logic lab=U1_5}
C {lab_pin.sym} 2000 630 0 0 {name=ls12 sig_type=std_logic lab=U1_6}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RU1G w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=ls13 sig_type=std_logic lab=U1_6}
C {lab_pin.sym} 2400 630 0 0 {name=ls14 sig_type=std_logic lab=U1_7}
C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=RU1H w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 0 {name=ls15 sig_type=std_logic lab=U1_7}
C {lab_pin.sym} 2800 630 0 0 {name=ls16 sig_type=std_logic lab=U1_8}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RU1I w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=ls17 sig_type=std_logic lab=U1_8}
C {lab_pin.sym} 0 930 0 0 {name=ls18 sig_type=std_logic lab=U1_9}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RU1J w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=ls19 sig_type=std_logic lab=U1_9}
C {lab_pin.sym} 400 930 0 0 {name=ls20 sig_type=std_logic lab=U1_10}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RU1K w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=ls21 sig_type=std_logic lab=U1_10}
C {lab_pin.sym} 800 930 0 0 {name=ls22 sig_type=std_logic lab=VU}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RU2A w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=ls23 sig_type=std_logic lab=VU}
C {lab_pin.sym} 1200 930 0 0 {name=ls24 sig_type=std_logic lab=U2_1}
T {RU2, matched to RU1} 1240 940 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RU2B w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=ls25 sig_type=std_logic lab=U2_1}
C {lab_pin.sym} 1600 930 0 0 {name=ls26 sig_type=std_logic lab=U2_2}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RU2C w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=ls27 sig_type=std_logic lab=U2_2}
C {lab_pin.sym} 2000 930 0 0 {name=ls28 sig_type=std_logic lab=U2_3}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=RU2D w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 870 0 0 {name=ls29 sig_type=std_logic lab=U2_3}
C {lab_pin.sym} 2400 930 0 0 {name=ls30 sig_type=std_logic lab=U2_4}
C {sg13g2_pr/rppd.sym} 2800 900 0 0 {name=RU2E w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 870 0 0 {name=ls31 sig_type=std_logic lab=U2_4}
C {lab_pin.sym} 2800 930 0 0 {name=ls32 sig_type=std_logic lab=U2_5}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RU2F w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=ls33 sig_type=std_logic lab=U2_5}
C {lab_pin.sym} 0 1230 0 0 {name=ls34 sig_type=std_logic lab=U2_6}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RU2G w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=ls35 sig_type=std_logic lab=U2_6}
C {lab_pin.sym} 400 1230 0 0 {name=ls36 sig_type=std_logic lab=U2_7}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RU2H w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=ls37 sig_type=std_logic lab=U2_7}
C {lab_pin.sym} 800 1230 0 0 {name=ls38 sig_type=std_logic lab=U2_8}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RU2I w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=ls39 sig_type=std_logic lab=U2_8}
C {lab_pin.sym} 1200 1230 0 0 {name=ls40 sig_type=std_logic lab=U2_9}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RU2J w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=ls41 sig_type=std_logic lab=U2_9}
C {lab_pin.sym} 1600 1230 0 0 {name=ls42 sig_type=std_logic lab=U2_10}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RU2K w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=ls43 sig_type=std_logic lab=U2_10}
C {lab_pin.sym} 2000 1230 0 0 {name=ls44 sig_type=std_logic lab=VREF}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=RU3A w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=ls45 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2400 1230 0 0 {name=ls46 sig_type=std_logic lab=U3_1}
T {RU3, matched to RU1, VREF tap} 2440 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=RU3B w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=ls47 sig_type=std_logic lab=U3_1}
C {lab_pin.sym} 2800 1230 0 0 {name=ls48 sig_type=std_logic lab=U3_2}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RU3C w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=ls49 sig_type=std_logic lab=U3_2}
C {lab_pin.sym} 0 1530 0 0 {name=ls50 sig_type=std_logic lab=U3_3}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=RU3D w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 0 {name=ls51 sig_type=std_logic lab=U3_3}
C {lab_pin.sym} 400 1530 0 0 {name=ls52 sig_type=std_logic lab=U3_4}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RU3E w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1470 0 0 {name=ls53 sig_type=std_logic lab=U3_4}
C {lab_pin.sym} 800 1530 0 0 {name=ls54 sig_type=std_logic lab=U3_5}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=RU3F w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=ls55 sig_type=std_logic lab=U3_5}
C {lab_pin.sym} 1200 1530 0 0 {name=ls56 sig_type=std_logic lab=U3_6}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=RU3G w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1470 0 0 {name=ls57 sig_type=std_logic lab=U3_6}
C {lab_pin.sym} 1600 1530 0 0 {name=ls58 sig_type=std_logic lab=U3_7}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=RU3H w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 0 {name=ls59 sig_type=std_logic lab=U3_7}
C {lab_pin.sym} 2000 1530 0 0 {name=ls60 sig_type=std_logic lab=U3_8}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=RU3I w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1470 0 0 {name=ls61 sig_type=std_logic lab=U3_8}
C {lab_pin.sym} 2400 1530 0 0 {name=ls62 sig_type=std_logic lab=U3_9}
C {sg13g2_pr/rppd.sym} 2800 1500 0 0 {name=RU3J w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1470 0 0 {name=ls63 sig_type=std_logic lab=U3_9}
C {lab_pin.sym} 2800 1530 0 0 {name=ls64 sig_type=std_logic lab=U3_10}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RU3K w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=ls65 sig_type=std_logic lab=U3_10}
C {lab_pin.sym} 0 1830 0 0 {name=ls66 sig_type=std_logic lab=VSS}
T {DISCHARGE CURRENT} 0 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2400 0 0 {name=MFL w=0.5u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 2370 0 0 {name=n901 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2430 0 0 {name=n902 sig_type=std_logic lab=IDIS}
C {lab_pin.sym} 780 2400 0 0 {name=n903 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 2400 0 0 {name=n904 sig_type=std_logic lab=VDD}
T {1/160 of the W/L of MB2, a floor of about 1 % of IDIS that ends a gate within 200 us with no IDIS} 840 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MN1 w=2u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 2370 0 0 {name=l105 sig_type=std_logic lab=IDIS}
C {lab_pin.sym} 1220 2430 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2400 0 0 {name=l107 sig_type=std_logic lab=IDIS}
C {lab_pin.sym} 1220 2400 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {IDIS from the gate reference, long for matching, 0.4 % per device} 1240 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=MN2 w=2u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 2370 0 0 {name=l109 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1620 2430 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 2400 0 0 {name=l111 sig_type=std_logic lab=IDIS}
C {lab_pin.sym} 1620 2400 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {discharges C2, long so the current holds as VC falls} 1640 2440 0 0 0.15 0.15 {}
T {TIMING} 0 2580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=M1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 2670 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2730 0 0 {name=l114 sig_type=std_logic lab=VC}
C {lab_pin.sym} -20 2700 0 0 {name=l115 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 2700 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {recharges C2 to VDD in 13 ns once the gate closes} 40 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 2700 0 0 {name=C2A model=cap_cmim w=20.04e-6 l=20.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2670 0 0 {name=l117 sig_type=std_logic lab=VC}
C {lab_pin.sym} 400 2730 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {2.42 pF in four units sets 2.0 us with 100 kOhm} 440 2740 0 0 0.15 0.15 {}
T {the kit's MIM is at most 30 um a side, and four 20.04 um units with their edges give the 2.42 pF of one 40.13 um square} 440 2770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3000 0 0 {name=C2B model=cap_cmim w=20.04e-6 l=20.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2970 0 0 {name=ls67 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2000 3030 0 0 {name=ls68 sig_type=std_logic lab=VSS}
T {unit of C2} 2040 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 3000 0 0 {name=C2C model=cap_cmim w=20.04e-6 l=20.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2970 0 0 {name=ls69 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2400 3030 0 0 {name=ls70 sig_type=std_logic lab=VSS}
T {unit of C2} 2440 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 3000 0 0 {name=C2D model=cap_cmim w=20.04e-6 l=20.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 2970 0 0 {name=ls71 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2800 3030 0 0 {name=ls72 sig_type=std_logic lab=VSS}
T {unit of C2} 2840 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2700 0 0 {name=MCT w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 2670 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2730 0 0 {name=l120 sig_type=std_logic lab=TT}
C {lab_pin.sym} 780 2700 0 0 {name=l121 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 2700 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {5 uA tail} 840 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2700 0 0 {name=MC1 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 2670 0 0 {name=l123 sig_type=std_logic lab=TT}
C {lab_pin.sym} 1220 2730 0 0 {name=l124 sig_type=std_logic lab=TD}
C {lab_pin.sym} 1180 2700 0 0 {name=l125 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1220 2700 0 0 {name=l126 sig_type=std_logic lab=TT}
T {timing comparator, C2 against VDD/3} 1240 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2700 0 0 {name=MC2 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 2670 0 0 {name=l127 sig_type=std_logic lab=TT}
C {lab_pin.sym} 1620 2730 0 0 {name=l128 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1580 2700 0 0 {name=l129 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1620 2700 0 0 {name=l130 sig_type=std_logic lab=TT}
T {matched to MC1} 1640 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2700 0 0 {name=MC3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 2670 0 0 {name=l131 sig_type=std_logic lab=TD}
C {lab_pin.sym} 2020 2730 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 2700 0 0 {name=l133 sig_type=std_logic lab=TD}
C {lab_pin.sym} 2020 2700 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {mirror load} 2040 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2700 0 0 {name=MC4 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 2670 0 0 {name=l135 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2420 2730 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 2700 0 0 {name=l137 sig_type=std_logic lab=TD}
C {lab_pin.sym} 2420 2700 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {matched to MC3} 2440 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2700 0 0 {name=MC5 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 2670 0 0 {name=l139 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2820 2730 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 2700 0 0 {name=l141 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2820 2700 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {second stage at the current density of MC3} 2840 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MC6 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 2970 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3030 0 0 {name=l144 sig_type=std_logic lab=T2}
C {lab_pin.sym} -20 3000 0 0 {name=l145 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 3000 0 0 {name=l146 sig_type=std_logic lab=VDD}
T {5 uA load, copy of MCT} 40 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=MC7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 2970 0 0 {name=l147 sig_type=std_logic lab=TB}
C {lab_pin.sym} 420 3030 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 3000 0 0 {name=l149 sig_type=std_logic lab=T2}
C {lab_pin.sym} 420 3000 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {sharpens the slow ramp of T2} 440 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3000 0 0 {name=MC8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 2970 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3030 0 0 {name=l152 sig_type=std_logic lab=TB}
C {lab_pin.sym} 780 3000 0 0 {name=l153 sig_type=std_logic lab=T2}
C {lab_pin.sym} 820 3000 0 0 {name=l154 sig_type=std_logic lab=VDD}
T {twice the NMOS width} 840 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=MC9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 2970 0 0 {name=l155 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 3030 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 3000 0 0 {name=l157 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1220 3000 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {RST ends the gate, and at power-up C2 starts empty so RST clears the latch} 1240 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3000 0 0 {name=MC10 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 2970 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 3030 0 0 {name=l160 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1580 3000 0 0 {name=l161 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1620 3000 0 0 {name=l162 sig_type=std_logic lab=VDD}
T {drives the reset NMOS of the latch} 1640 3040 0 0 0.15 0.15 {}
T {DIFFERENTIATOR} 0 3180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l163 sig_type=std_logic lab=D}
C {lab_pin.sym} 0 3330 0 0 {name=l164 sig_type=std_logic lab=CMP}
T {100 fF, CMP rising lifts D by 2.8 V, bottom plate on the driven side} 40 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 3300 0 0 {name=RDA w=0.5e-6 l=9.625e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3270 0 0 {name=ls73 sig_type=std_logic lab=D}
C {lab_pin.sym} 400 3330 0 0 {name=ls74 sig_type=std_logic lab=DR1}
T {20 kOhm in four units in series, D decays in 2.3 ns} 440 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 3300 0 0 {name=RDB w=0.5e-6 l=9.625e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3270 0 0 {name=ls75 sig_type=std_logic lab=DR1}
C {lab_pin.sym} 1200 3330 0 0 {name=ls76 sig_type=std_logic lab=DR2}
T {unit of RD, drawn as one block} 1240 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 3300 0 0 {name=RDC w=0.5e-6 l=9.625e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3270 0 0 {name=ls77 sig_type=std_logic lab=DR2}
C {lab_pin.sym} 1600 3330 0 0 {name=ls78 sig_type=std_logic lab=DR3}
C {sg13g2_pr/rppd.sym} 2000 3300 0 0 {name=RDD w=0.5e-6 l=9.625e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 3270 0 0 {name=ls79 sig_type=std_logic lab=DR3}
C {lab_pin.sym} 2000 3330 0 0 {name=ls80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3300 0 0 {name=MDC w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 3270 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3330 0 0 {name=l168 sig_type=std_logic lab=D}
C {lab_pin.sym} 780 3300 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3300 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {clamps D at -0.7 V on the falling edge} 840 3340 0 0 0.15 0.15 {}
T {LATCH} 0 3480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=MS w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 3570 0 0 {name=l171 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 3630 0 0 {name=l172 sig_type=std_logic lab=NS}
C {lab_pin.sym} -20 3600 0 0 {name=l173 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 3600 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {set pulls QB low while enabled} 40 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3600 0 0 {name=MEN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 3570 0 0 {name=l175 sig_type=std_logic lab=NS}
C {lab_pin.sym} 420 3630 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 3600 0 0 {name=l177 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 3600 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {arms the set only after the hold-off} 440 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3600 0 0 {name=MQ w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 3570 0 0 {name=l179 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 3630 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 3600 0 0 {name=l181 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 3600 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {holds QB low while the gate is open} 840 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3600 0 0 {name=PQ w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 3570 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3630 0 0 {name=l184 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1180 3600 0 0 {name=l185 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 3600 0 0 {name=l186 sig_type=std_logic lab=VDD}
T {weak, the set stack overrides it} 1240 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3600 0 0 {name=CPU model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3570 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 3630 0 0 {name=l188 sig_type=std_logic lab=QB}
T {20 fF lifts QB with VDD so the latch powers up reset} 1640 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3600 0 0 {name=MR1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 3570 0 0 {name=l189 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2020 3630 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 3600 0 0 {name=l191 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2020 3600 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {Q = NOR(RST, QB)} 2040 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 3600 0 0 {name=MR2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 3570 0 0 {name=l193 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 3630 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 3600 0 0 {name=l195 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 3600 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {latch feedback from QB} 2440 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 3600 0 0 {name=PR1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 3570 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 3630 0 0 {name=l198 sig_type=std_logic lab=QP}
C {lab_pin.sym} 2780 3600 0 0 {name=l199 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2820 3600 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {series PMOS of the NOR} 2840 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3900 0 0 {name=PR2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 3870 0 0 {name=l201 sig_type=std_logic lab=QP}
C {lab_pin.sym} 20 3930 0 0 {name=l202 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 3900 0 0 {name=l203 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 3900 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {series PMOS of the NOR} 40 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3900 0 0 {name=MG1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 3870 0 0 {name=l205 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 420 3930 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 3900 0 0 {name=l207 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 3900 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {GATE driver straight from QB for the short set path} 440 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3900 0 0 {name=MG2 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 3870 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3930 0 0 {name=l210 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 780 3900 0 0 {name=l211 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 3900 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {GATE rises in 0.3 ns into 80 fF} 840 3940 0 0 0.15 0.15 {}
T {RESET OUTPUT} 0 4080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4200 0 0 {name=PN1 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 4170 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4230 0 0 {name=l214 sig_type=std_logic lab=RA}
C {lab_pin.sym} -20 4200 0 0 {name=l215 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 4200 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {RSTI = NOR(Q, ARM, KEEP)} 40 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4200 0 0 {name=PN2 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 4170 0 0 {name=l217 sig_type=std_logic lab=RA}
C {lab_pin.sym} 420 4230 0 0 {name=l218 sig_type=std_logic lab=RB}
C {lab_pin.sym} 380 4200 0 0 {name=l219 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 420 4200 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {series PMOS of the NOR3} 440 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 4200 0 0 {name=PN3 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 4170 0 0 {name=l221 sig_type=std_logic lab=RB}
C {lab_pin.sym} 820 4230 0 0 {name=l222 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 780 4200 0 0 {name=l223 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 820 4200 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {series PMOS of the NOR3} 840 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4200 0 0 {name=MN3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 4170 0 0 {name=l225 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1220 4230 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 4200 0 0 {name=l227 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 4200 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {NOR3 pull-down} 1240 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 4200 0 0 {name=MN4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 4170 0 0 {name=l229 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1620 4230 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 4200 0 0 {name=l231 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1620 4200 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {NOR3 pull-down} 1640 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 4200 0 0 {name=MN5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 4170 0 0 {name=l233 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 2020 4230 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 4200 0 0 {name=l235 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 2020 4200 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {NOR3 pull-down} 2040 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 4200 0 0 {name=MD1 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 4170 0 0 {name=l237 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 2420 4230 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 4200 0 0 {name=l239 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 2420 4200 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {drives 200 fF of reset switch and wire} 2440 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 4200 0 0 {name=MD2 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 4170 0 0 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 4230 0 0 {name=l242 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 2780 4200 0 0 {name=l243 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 2820 4200 0 0 {name=l244 sig_type=std_logic lab=VDD}
T {0.5 ns edge into 230 fF} 2840 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4500 0 0 {name=MD3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 4470 0 0 {name=l245 sig_type=std_logic lab=RNI}
C {lab_pin.sym} 20 4530 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 4500 0 0 {name=l247 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 20 4500 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {internal copy of RESET_N} 40 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4500 0 0 {name=MD4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 4470 0 0 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 4530 0 0 {name=l250 sig_type=std_logic lab=RNI}
C {lab_pin.sym} 380 4500 0 0 {name=l251 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 420 4500 0 0 {name=l252 sig_type=std_logic lab=VDD}
T {minimum size, gate load only} 440 4540 0 0 0.15 0.15 {}
T {HOLD-OFF} 0 4680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4800 0 0 {name=MH w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 4770 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4830 0 0 {name=l254 sig_type=std_logic lab=HC}
C {lab_pin.sym} -20 4800 0 0 {name=l255 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 20 4800 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {charges C3 while RESET_N is high} 40 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 4800 0 0 {name=C3 model=cap_cmim w=15.5e-6 l=15.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 4770 0 0 {name=l257 sig_type=std_logic lab=HC}
C {lab_pin.sym} 400 4830 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {0.36 pF, IDIS/2 takes it to the trip of MH1 in 500 ns} 440 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4800 0 0 {name=MH1 w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 4770 0 0 {name=l259 sig_type=std_logic lab=HB}
C {lab_pin.sym} 820 4830 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 4800 0 0 {name=l261 sig_type=std_logic lab=HC}
C {lab_pin.sym} 820 4800 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {long devices limit the current on the slow ramp} 840 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4800 0 0 {name=MH2 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 4770 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 4830 0 0 {name=l264 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1180 4800 0 0 {name=l265 sig_type=std_logic lab=HC}
C {lab_pin.sym} 1220 4800 0 0 {name=l266 sig_type=std_logic lab=VDD}
T {long devices, trip near VDD/2} 1240 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 4800 0 0 {name=MH3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 4770 0 0 {name=l267 sig_type=std_logic lab=H2}
C {lab_pin.sym} 1620 4830 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 4800 0 0 {name=l269 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1620 4800 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {restores a sharp edge} 1640 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 4800 0 0 {name=MH4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 4770 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 4830 0 0 {name=l272 sig_type=std_logic lab=H2}
C {lab_pin.sym} 1980 4800 0 0 {name=l273 sig_type=std_logic lab=HB}
C {lab_pin.sym} 2020 4800 0 0 {name=l274 sig_type=std_logic lab=VDD}
T {twice the NMOS width} 2040 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 4800 0 0 {name=ME1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 4770 0 0 {name=l275 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2420 4830 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 4800 0 0 {name=l277 sig_type=std_logic lab=H2}
C {lab_pin.sym} 2420 4800 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {EN = NOR(H2, RNI)} 2440 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 4800 0 0 {name=ME2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 4770 0 0 {name=l279 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2820 4830 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 4800 0 0 {name=l281 sig_type=std_logic lab=RNI}
C {lab_pin.sym} 2820 4800 0 0 {name=l282 sig_type=std_logic lab=VSS}
T {NOR pull-down} 2840 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5100 0 0 {name=PE1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 5070 0 0 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 5130 0 0 {name=l284 sig_type=std_logic lab=EP}
C {lab_pin.sym} -20 5100 0 0 {name=l285 sig_type=std_logic lab=H2}
C {lab_pin.sym} 20 5100 0 0 {name=l286 sig_type=std_logic lab=VDD}
T {series PMOS of the NOR} 40 5140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 5100 0 0 {name=PE2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 5070 0 0 {name=l287 sig_type=std_logic lab=EP}
C {lab_pin.sym} 420 5130 0 0 {name=l288 sig_type=std_logic lab=EN}
C {lab_pin.sym} 380 5100 0 0 {name=l289 sig_type=std_logic lab=RNI}
C {lab_pin.sym} 420 5100 0 0 {name=l290 sig_type=std_logic lab=VDD}
T {series PMOS of the NOR} 440 5140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 5100 0 0 {name=MHS1 w=2u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 5070 0 0 {name=l291 sig_type=std_logic lab=HP}
C {lab_pin.sym} 820 5130 0 0 {name=l292 sig_type=std_logic lab=HS}
C {lab_pin.sym} 780 5100 0 0 {name=l293 sig_type=std_logic lab=IDIS}
C {lab_pin.sym} 820 5100 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {two units of MN1 in series take IDIS/2, always saturated, so C3's swing never reaches IDIS} 840 5140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5100 0 0 {name=MHS2 w=2u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 5070 0 0 {name=l295 sig_type=std_logic lab=HS}
C {lab_pin.sym} 1220 5130 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 5100 0 0 {name=l297 sig_type=std_logic lab=IDIS}
C {lab_pin.sym} 1220 5100 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {unit of MN1} 1240 5140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 5100 0 0 {name=MHP1 w=2u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 5070 0 0 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 5130 0 0 {name=l300 sig_type=std_logic lab=HP}
C {lab_pin.sym} 1580 5100 0 0 {name=l301 sig_type=std_logic lab=HP}
C {lab_pin.sym} 1620 5100 0 0 {name=l302 sig_type=std_logic lab=VDD}
T {PMOS diode, turns the current round, as long as the row beside MFL allows} 1640 5140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 5100 0 0 {name=MHP2 w=2u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 5070 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 5130 0 0 {name=l304 sig_type=std_logic lab=HM}
C {lab_pin.sym} 1980 5100 0 0 {name=l305 sig_type=std_logic lab=HP}
C {lab_pin.sym} 2020 5100 0 0 {name=l306 sig_type=std_logic lab=VDD}
T {matched to MHP1} 2040 5140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 5100 0 0 {name=MHN1 w=2u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 5070 0 0 {name=l307 sig_type=std_logic lab=HM}
C {lab_pin.sym} 2420 5130 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 5100 0 0 {name=l309 sig_type=std_logic lab=HM}
C {lab_pin.sym} 2420 5100 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {NMOS diode of the sink, as long as MN1} 2440 5140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 5100 0 0 {name=MHN2 w=2u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 5070 0 0 {name=l311 sig_type=std_logic lab=HC}
C {lab_pin.sym} 2820 5130 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 5100 0 0 {name=l313 sig_type=std_logic lab=HM}
C {lab_pin.sym} 2820 5100 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {sinks IDIS/2 from C3, so the hold-off scales with C3 RMONO and not with the supply} 2840 5140 0 0 0.15 0.15 {}
