v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
/work/main/xschem/cmfb.sch : switched-capacitor common-mode feedback
------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=outp}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=outn}
C {opin.sym} -200 -240 0 0 {name=p3 lab=cmfb}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=vcm}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=vbn}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=p1}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=p1b}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=p2}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=p2b}
C {iopin.sym} -200 -30 0 0 {name=p10 lab=vdda}
C {iopin.sym} -200 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 200 -170 0 0 {name=l2 lab=cmfb}
T {sense, 100 fF} 140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C2 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 500 -170 0 0 {name=l4 lab=cmfb}
T {sense, 100 fF} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=C3 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l5 lab=topp}
C {lab_pin.sym} 800 -170 0 0 {name=l6 lab=botp}
T {refresh, 30 fF, about 4 clocks to settle} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=C4 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l7 lab=topn}
C {lab_pin.sym} 1100 -170 0 0 {name=l8 lab=botn}
T {refresh, 30 fF} 1040 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M1 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l9 lab=topp}
C {lab_pin.sym} 1380 -200 0 0 {name=l10 lab=p1}
C {lab_pin.sym} 1420 -170 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 1420 -200 0 0 {name=l12 lab=vss}
T {mid-rail switch, long L} 1340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=M2 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=topp}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=p1b}
C {lab_pin.sym} 220 90 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 220 60 0 0 {name=l16 lab=vdda}
T {gate pair of M1} 140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M3 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l17 lab=botp}
C {lab_pin.sym} 480 60 0 0 {name=l18 lab=p1}
C {lab_pin.sym} 520 90 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 520 60 0 0 {name=l20 lab=vss}
T {small, slow refresh is fine} 440 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=M4 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=botp}
C {lab_pin.sym} 780 60 0 0 {name=l22 lab=p1b}
C {lab_pin.sym} 820 90 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 820 60 0 0 {name=l24 lab=vdda}
T {gate pair of M3} 740 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=M5 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l25 lab=topp}
C {lab_pin.sym} 1080 60 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 1120 90 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 1120 60 0 0 {name=l28 lab=vss}
T {mid-rail switch, long L} 1040 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=M6 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=topp}
C {lab_pin.sym} 1380 60 0 0 {name=l30 lab=p2b}
C {lab_pin.sym} 1420 90 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 1420 60 0 0 {name=l32 lab=vdda}
T {gate pair of M5} 1340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M7 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l33 lab=botp}
C {lab_pin.sym} 180 320 0 0 {name=l34 lab=p2}
C {lab_pin.sym} 220 350 0 0 {name=l35 lab=cmfb}
C {lab_pin.sym} 220 320 0 0 {name=l36 lab=vss}
T {small to limit injection} 140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=M8 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l37 lab=botp}
C {lab_pin.sym} 480 320 0 0 {name=l38 lab=p2b}
C {lab_pin.sym} 520 350 0 0 {name=l39 lab=cmfb}
C {lab_pin.sym} 520 320 0 0 {name=l40 lab=vdda}
T {gate pair of M7} 440 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=M9 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l41 lab=topn}
C {lab_pin.sym} 780 320 0 0 {name=l42 lab=p1}
C {lab_pin.sym} 820 350 0 0 {name=l43 lab=vcm}
C {lab_pin.sym} 820 320 0 0 {name=l44 lab=vss}
T {mid-rail switch, long L} 740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 320 0 0 {name=M10 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l45 lab=topn}
C {lab_pin.sym} 1080 320 0 0 {name=l46 lab=p1b}
C {lab_pin.sym} 1120 350 0 0 {name=l47 lab=vcm}
C {lab_pin.sym} 1120 320 0 0 {name=l48 lab=vdda}
T {gate pair of M9} 1040 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=M11 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l49 lab=botn}
C {lab_pin.sym} 1380 320 0 0 {name=l50 lab=p1}
C {lab_pin.sym} 1420 350 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 1420 320 0 0 {name=l52 lab=vss}
T {small, slow refresh is fine} 1340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 580 0 0 {name=M12 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l53 lab=botn}
C {lab_pin.sym} 180 580 0 0 {name=l54 lab=p1b}
C {lab_pin.sym} 220 610 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 220 580 0 0 {name=l56 lab=vdda}
T {gate pair of M11} 140 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 0 {name=M13 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 0 {name=l57 lab=topn}
C {lab_pin.sym} 480 580 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 520 610 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 520 580 0 0 {name=l60 lab=vss}
T {mid-rail switch, long L} 440 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 580 0 0 {name=M14 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 0 {name=l61 lab=topn}
C {lab_pin.sym} 780 580 0 0 {name=l62 lab=p2b}
C {lab_pin.sym} 820 610 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 820 580 0 0 {name=l64 lab=vdda}
T {gate pair of M13} 740 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 580 0 0 {name=M15 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 550 0 0 {name=l65 lab=botn}
C {lab_pin.sym} 1080 580 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 1120 610 0 0 {name=l67 lab=cmfb}
C {lab_pin.sym} 1120 580 0 0 {name=l68 lab=vss}
T {small to limit injection} 1040 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 580 0 0 {name=M16 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 550 0 0 {name=l69 lab=botn}
C {lab_pin.sym} 1380 580 0 0 {name=l70 lab=p2b}
C {lab_pin.sym} 1420 610 0 0 {name=l71 lab=cmfb}
C {lab_pin.sym} 1420 580 0 0 {name=l72 lab=vdda}
T {gate pair of M15} 1340 630 0 0 0.2 0.2 {}
