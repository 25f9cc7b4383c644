v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=RMONO}
C {opin.sym} -400 -440 0 0 {name=p5 lab=IDIS_A}
C {opin.sym} -400 -400 0 0 {name=p6 lab=IDIS_B}
C {opin.sym} -400 -360 0 0 {name=p7 lab=IDIS_C}
T {BIAS} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 0 {name=n1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=n2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=n3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=n4 sig_type=std_logic lab=VSS}
T {10 uA in from the bias block} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB3 w=0.4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.136p as=0.136p pd=1.48u ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -30 0 0 {name=n5 sig_type=std_logic lab=OT}
C {lab_pin.sym} 420 30 0 0 {name=n6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=n7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 0 0 0 {name=n8 sig_type=std_logic lab=VSS}
T {1 uA tail, a slow amplifier for a stable loop} 440 40 0 0 0.15 0.15 {}
T {SUPPLY DIVIDER} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RU1A w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=n9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 330 0 0 {name=n10 sig_type=std_logic lab=U1_1}
T {RU1, three matched 100 kOhm resistors, VREF = VDD/3 sets the current} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RU1B w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=n11 sig_type=std_logic lab=U1_1}
C {lab_pin.sym} 400 330 0 0 {name=n12 sig_type=std_logic lab=U1_2}
T {eleven 35 um units in series, interleaved with RU2 and RU3 in the layout} 440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RU1C w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=n13 sig_type=std_logic lab=U1_2}
C {lab_pin.sym} 800 330 0 0 {name=n14 sig_type=std_logic lab=U1_3}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RU1D w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=n15 sig_type=std_logic lab=U1_3}
C {lab_pin.sym} 1200 330 0 0 {name=n16 sig_type=std_logic lab=U1_4}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RU1E w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=n17 sig_type=std_logic lab=U1_4}
C {lab_pin.sym} 1600 330 0 0 {name=n18 sig_type=std_logic lab=U1_5}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RU1F w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=n19 sig_type=std_logic lab=U1_5}
C {lab_pin.sym} 2000 330 0 0 {name=n20 sig_type=std_logic lab=U1_6}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=RU1G w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 0 {name=n21 sig_type=std_logic lab=U1_6}
C {lab_pin.sym} 2400 330 0 0 {name=n22 sig_type=std_logic lab=U1_7}
C {sg13g2_pr/rppd.sym} 2800 300 0 0 {name=RU1H w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 270 0 0 {name=n23 sig_type=std_logic lab=U1_7}
C {lab_pin.sym} 2800 330 0 0 {name=n24 sig_type=std_logic lab=U1_8}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RU1I w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=n25 sig_type=std_logic lab=U1_8}
C {lab_pin.sym} 0 630 0 0 {name=n26 sig_type=std_logic lab=U1_9}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RU1J w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=n27 sig_type=std_logic lab=U1_9}
C {lab_pin.sym} 400 630 0 0 {name=n28 sig_type=std_logic lab=U1_10}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RU1K w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=n29 sig_type=std_logic lab=U1_10}
C {lab_pin.sym} 800 630 0 0 {name=n30 sig_type=std_logic lab=VU}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RU2A w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=n31 sig_type=std_logic lab=VU}
C {lab_pin.sym} 1200 630 0 0 {name=n32 sig_type=std_logic lab=U2_1}
T {RU2, matched to RU1} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RU2B w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=n33 sig_type=std_logic lab=U2_1}
C {lab_pin.sym} 1600 630 0 0 {name=n34 sig_type=std_logic lab=U2_2}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RU2C w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=n35 sig_type=std_logic lab=U2_2}
C {lab_pin.sym} 2000 630 0 0 {name=n36 sig_type=std_logic lab=U2_3}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RU2D w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=n37 sig_type=std_logic lab=U2_3}
C {lab_pin.sym} 2400 630 0 0 {name=n38 sig_type=std_logic lab=U2_4}
C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=RU2E w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 0 {name=n39 sig_type=std_logic lab=U2_4}
C {lab_pin.sym} 2800 630 0 0 {name=n40 sig_type=std_logic lab=U2_5}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RU2F w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=n41 sig_type=std_logic lab=U2_5}
C {lab_pin.sym} 0 930 0 0 {name=n42 sig_type=std_logic lab=U2_6}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RU2G w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=n43 sig_type=std_logic lab=U2_6}
C {lab_pin.sym} 400 930 0 0 {name=n44 sig_type=std_logic lab=U2_7}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RU2H w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=n45 sig_type=std_logic lab=U2_7}
C {lab_pin.sym} 800 930 0 0 {name=n46 sig_type=std_logic lab=U2_8}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RU2I w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=n47 sig_type=std_logic lab=U2_8}
C {lab_pin.sym} 1200 930 0 0 {name=n48 sig_type=std_logic lab=U2_9}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RU2J w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=n49 sig_type=std_logic lab=U2_9}
C {lab_pin.sym} 1600 930 0 0 {name=n50 sig_type=std_logic lab=U2_10}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RU2K w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=n51 sig_type=std_logic lab=U2_10}
C {lab_pin.sym} 2000 930 0 0 {name=n52 sig_type=std_logic lab=VREF}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=RU3A w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 870 0 0 {name=n53 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2400 930 0 0 {name=n54 sig_type=std_logic lab=U3_1}
T {RU3, matched to RU1, VREF tap} 2440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 900 0 0 {name=RU3B w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 870 0 0 {name=n55 sig_type=std_logic lab=U3_1}
C {lab_pin.sym} 2800 930 0 0 {name=n56 sig_type=std_logic lab=U3_2}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RU3C w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=n57 sig_type=std_logic lab=U3_2}
C {lab_pin.sym} 0 1230 0 0 {name=n58 sig_type=std_logic lab=U3_3}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RU3D w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=n59 sig_type=std_logic lab=U3_3}
C {lab_pin.sym} 400 1230 0 0 {name=n60 sig_type=std_logic lab=U3_4}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RU3E w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=n61 sig_type=std_logic lab=U3_4}
C {lab_pin.sym} 800 1230 0 0 {name=n62 sig_type=std_logic lab=U3_5}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RU3F w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=n63 sig_type=std_logic lab=U3_5}
C {lab_pin.sym} 1200 1230 0 0 {name=n64 sig_type=std_logic lab=U3_6}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RU3G w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=n65 sig_type=std_logic lab=U3_6}
C {lab_pin.sym} 1600 1230 0 0 {name=n66 sig_type=std_logic lab=U3_7}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RU3H w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=n67 sig_type=std_logic lab=U3_7}
C {lab_pin.sym} 2000 1230 0 0 {name=n68 sig_type=std_logic lab=U3_8}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=RU3I w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=n69 sig_type=std_logic lab=U3_8}
C {lab_pin.sym} 2400 1230 0 0 {name=n70 sig_type=std_logic lab=U3_9}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=RU3J w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=n71 sig_type=std_logic lab=U3_9}
C {lab_pin.sym} 2800 1230 0 0 {name=n72 sig_type=std_logic lab=U3_10}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RU3K w=1e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=n73 sig_type=std_logic lab=U3_10}
C {lab_pin.sym} 0 1530 0 0 {name=n74 sig_type=std_logic lab=VSS}
T {REGULATOR} 0 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MO1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1770 0 0 {name=n75 sig_type=std_logic lab=OD}
C {lab_pin.sym} 20 1830 0 0 {name=n76 sig_type=std_logic lab=OT}
C {lab_pin.sym} -20 1800 0 0 {name=n77 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 1800 0 0 {name=n78 sig_type=std_logic lab=VSS}
T {amplifier forces VREF onto RMONO} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MO2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 1770 0 0 {name=n79 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 1830 0 0 {name=n80 sig_type=std_logic lab=OT}
C {lab_pin.sym} 380 1800 0 0 {name=n81 sig_type=std_logic lab=RMONO}
C {lab_pin.sym} 420 1800 0 0 {name=n82 sig_type=std_logic lab=VSS}
T {matched to MO1, 8 um2 for 0.3 % of the current} 440 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1800 0 0 {name=MO3 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 1770 0 0 {name=n83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1830 0 0 {name=n84 sig_type=std_logic lab=OD}
C {lab_pin.sym} 780 1800 0 0 {name=n85 sig_type=std_logic lab=OD}
C {lab_pin.sym} 820 1800 0 0 {name=n86 sig_type=std_logic lab=VDD}
T {mirror load} 840 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=MO4 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 1770 0 0 {name=n87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1830 0 0 {name=n88 sig_type=std_logic lab=G}
C {lab_pin.sym} 1180 1800 0 0 {name=n89 sig_type=std_logic lab=OD}
C {lab_pin.sym} 1220 1800 0 0 {name=n90 sig_type=std_logic lab=VDD}
T {matched to MO3} 1240 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=CC model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=n91 sig_type=std_logic lab=G}
C {lab_pin.sym} 1600 1830 0 0 {name=n92 sig_type=std_logic lab=VSS}
T {1 pF dominant pole, stable with 5 pF on the pin} 1640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MF w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.4p as=3.4p pd=20.68u ps=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 1770 0 0 {name=n93 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2020 1830 0 0 {name=n94 sig_type=std_logic lab=RMONO}
C {lab_pin.sym} 1980 1800 0 0 {name=n95 sig_type=std_logic lab=G}
C {lab_pin.sym} 2020 1800 0 0 {name=n96 sig_type=std_logic lab=VSS}
T {follower keeps the pin at low impedance, and the loop closes at its source} 2040 1840 0 0 0.15 0.15 {}
T {OUTPUTS} 0 2040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2160 0 0 {name=MP1A w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 2130 0 0 {name=n97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2190 0 0 {name=n98 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 2160 0 0 {name=n99 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 2160 0 0 {name=n100 sig_type=std_logic lab=VDD}
T {four units carry the 11 uA of RMONO} 40 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2160 0 0 {name=MP1B w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 2130 0 0 {name=n101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2190 0 0 {name=n102 sig_type=std_logic lab=DP}
C {lab_pin.sym} 380 2160 0 0 {name=n103 sig_type=std_logic lab=DP}
C {lab_pin.sym} 420 2160 0 0 {name=n104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2160 0 0 {name=MP1C w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 2130 0 0 {name=n105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2190 0 0 {name=n106 sig_type=std_logic lab=DP}
C {lab_pin.sym} 780 2160 0 0 {name=n107 sig_type=std_logic lab=DP}
C {lab_pin.sym} 820 2160 0 0 {name=n108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2160 0 0 {name=MP1D w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 2130 0 0 {name=n109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2190 0 0 {name=n110 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1180 2160 0 0 {name=n111 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1220 2160 0 0 {name=n112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2160 0 0 {name=MP2A w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 2130 0 0 {name=n113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2190 0 0 {name=n114 sig_type=std_logic lab=IDIS_A}
C {lab_pin.sym} 1580 2160 0 0 {name=n115 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1620 2160 0 0 {name=n116 sig_type=std_logic lab=VDD}
T {one unit, 2.75 uA, 32 um2 for 0.3 %} 1640 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2160 0 0 {name=MP2B w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 2130 0 0 {name=n117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2190 0 0 {name=n118 sig_type=std_logic lab=IDIS_B}
C {lab_pin.sym} 1980 2160 0 0 {name=n119 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2020 2160 0 0 {name=n120 sig_type=std_logic lab=VDD}
T {as MP2A} 2040 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2160 0 0 {name=MP2C w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 2130 0 0 {name=n121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 2190 0 0 {name=n122 sig_type=std_logic lab=IDIS_C}
C {lab_pin.sym} 2380 2160 0 0 {name=n123 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2420 2160 0 0 {name=n124 sig_type=std_logic lab=VDD}
T {as MP2A} 2440 2200 0 0 0.15 0.15 {}
T {the layout row is a dummy, then MP1A MP2A MP1B MP2B MP1C MP2C MP1D, then a dummy, each dummy with every terminal on VDD} 0 2280 0 0 0.15 0.15 {}
