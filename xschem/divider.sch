v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -660 0 0 {name=p2 lab=SUM}
C {iopin.sym} -400 -620 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=VSS}
T {INTERLEAVED UNITS} -100 -760 0 0 0.15 0.15 {}
T {The layout interleaves the eight units in this order, R1 and R2 alternating.} -100 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R1a w=2e-6 l=38.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 -470 0 0 {name=l2 sig_type=std_logic lab=N1A}
T {5 kOhm unit of R1, W 2u: 0.07% ratio sigma} 130 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 -500 0 0 {name=R2a w=2e-6 l=38.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -530 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 300 -470 0 0 {name=l4 sig_type=std_logic lab=N2A}
T {unit of R2} 430 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -500 0 0 {name=R1b w=2e-6 l=38.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -530 0 0 {name=l5 sig_type=std_logic lab=N1A}
C {lab_pin.sym} 600 -470 0 0 {name=l6 sig_type=std_logic lab=N1B}
T {unit of R1} 730 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 -500 0 0 {name=R2b w=2e-6 l=38.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -530 0 0 {name=l7 sig_type=std_logic lab=N2A}
C {lab_pin.sym} 900 -470 0 0 {name=l8 sig_type=std_logic lab=N2B}
T {unit of R2} 1030 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -500 0 0 {name=R1c w=2e-6 l=38.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -530 0 0 {name=l9 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 1200 -470 0 0 {name=l10 sig_type=std_logic lab=N1C}
T {unit of R1} 1330 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 -500 0 0 {name=R2c w=2e-6 l=38.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -530 0 0 {name=l11 sig_type=std_logic lab=N2B}
C {lab_pin.sym} 1500 -470 0 0 {name=l12 sig_type=std_logic lab=N2C}
T {unit of R2} 1630 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 -500 0 0 {name=R1d w=2e-6 l=38.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -530 0 0 {name=l13 sig_type=std_logic lab=N1C}
C {lab_pin.sym} 1800 -470 0 0 {name=l14 sig_type=std_logic lab=VCM}
T {unit of R1} 1930 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 -500 0 0 {name=R2d w=2e-6 l=38.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -530 0 0 {name=l15 sig_type=std_logic lab=N2C}
C {lab_pin.sym} 2100 -470 0 0 {name=l16 sig_type=std_logic lab=SUM}
T {unit of R2} 2230 -510 0 0 0.15 0.15 {}
T {R1 = R1a..R1d (IN to VCM), R2 = R2a..R2d (IN to SUM), 20 kOhm each} -100 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 -200 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l17 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 -170 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {IN from the pad to the divider and comparator, 300 um of Metal2 at 0.1 fF/um} 130 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l19 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 900 -170 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {SUM to the integrator input, 100 um of Metal2} 1030 -210 0 0 0.15 0.15 {}
