v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
/work/main/xschem/bias.sch : constant-gm bias with start-up and vcmi
------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {opin.sym} -200 -300 0 0 {name=p1 lab=vbp}
C {opin.sym} -200 -270 0 0 {name=p2 lab=vcp}
C {opin.sym} -200 -240 0 0 {name=p3 lab=vcn}
C {opin.sym} -200 -210 0 0 {name=p4 lab=vbn}
C {opin.sym} -200 -180 0 0 {name=p5 lab=vcmi}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=vdda}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=vdda}
T {PMOS unit, 20 uA} 140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M2 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 480 -200 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 520 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l8 lab=vss}
T {NMOS unit, sets vbn} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M3 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 820 -170 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=vdda}
T {PMOS unit, sets vbp} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M4 w=32u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 1080 -200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1120 -170 0 0 {name=l15 lab=degen}
C {lab_pin.sym} 1120 -200 0 0 {name=l16 lab=vss}
T {4 units, K = 4} 1040 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=R1 w=1u l=10.8u body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -230 0 0 {name=l17 lab=degen}
C {lab_pin.sym} 1400 -170 0 0 {name=l18 lab=degen_tc}
C {sg13g2_pr/rsil.sym} 1700 -200 0 0 {name=R1T w=0.5u l=78u body=vss model=rsil spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -230 0 0 {name=l18a lab=degen_tc}
C {lab_pin.sym} 1700 -170 0 0 {name=l18b lab=vss}
T {R1 + R1T, about 3.9 k at 27 C: gm of M2 about 1/R} 1340 -150 0 0 0.2 0.2 {}
T {rsil's +3100 ppm/K takes the sum to about +1000 ppm/K: about 4 % more OTA UGF cold, 2 % less hot} 1340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=M5 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 180 60 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 220 90 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} 220 60 0 0 {name=l22 lab=vdda}
T {PMOS unit} 140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M6 w=0.9u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l23 lab=vcn}
C {lab_pin.sym} 480 60 0 0 {name=l24 lab=vcn}
C {lab_pin.sym} 520 90 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 520 60 0 0 {name=l26 lab=vss}
T {quarter unit, twice the overdrive} 440 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M7 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=vcp}
C {lab_pin.sym} 780 60 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 820 90 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l30 lab=vss}
T {NMOS unit} 740 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=M8 w=3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 1080 60 0 0 {name=l32 lab=vcp}
C {lab_pin.sym} 1120 90 0 0 {name=l33 lab=vcp}
C {lab_pin.sym} 1120 60 0 0 {name=l34 lab=vdda}
T {3/8 unit, leaves the PMOS sources just saturated} 1040 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=M9 w=0.15u l=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1380 60 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1420 90 0 0 {name=l37 lab=start}
C {lab_pin.sym} 1420 60 0 0 {name=l38 lab=vdda}
T {weak pull-up, 0.9 to 1.4 uA} 1340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M10 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l39 lab=start}
C {lab_pin.sym} 180 320 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 220 350 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l42 lab=vss}
T {releases start-up, wide to hold start low cold} 140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=M11 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 480 320 0 0 {name=l44 lab=start}
C {lab_pin.sym} 520 350 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 520 320 0 0 {name=l46 lab=vss}
T {kicks current into both diodes} 440 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 320 0 0 {name=R2 w=0.5u l=86u body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 290 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 800 350 0 0 {name=l48 lab=vcmi}
T {vcmi at a quarter of vdda} 740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 320 0 0 {name=R3 w=0.5u l=29u body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 290 0 0 {name=l49 lab=vcmi}
C {lab_pin.sym} 1100 350 0 0 {name=l50 lab=vss}
T {one third of R2} 1040 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 320 0 0 {name=C1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 0 {name=l51 lab=vcmi}
C {lab_pin.sym} 1400 350 0 0 {name=l52 lab=vss}
T {takes the top-plate kicks of Cs1} 1340 370 0 0 0.2 0.2 {}
