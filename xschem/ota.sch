v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ota.sch : folded-cascode OTA with gain-boosted NMOS cascodes
------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -240 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -210 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=vbp}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=vcp}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=vcn}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=vbn}
C {iopin.sym} -200 -30 0 0 {name=p10 lab=vdda}
C {iopin.sym} -200 0 0 0 {name=p11 lab=vss}
T {vcn is kept for the port order only. The NMOS cascode gates are driven by their own boost amplifiers.} -200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1 w=96u l=1u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=vdda}
T {tail, 12 bias units, 240 uA} 140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M2 w=96u l=0.3u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 480 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 520 -170 0 0 {name=l7 lab=foldn}
C {lab_pin.sym} 520 -200 0 0 {name=l8 lab=tail}
T {wide and short for gm, bulk at source for headroom} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M3 w=96u l=0.3u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 -170 0 0 {name=l11 lab=foldp}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=tail}
T {matches M2} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M4 w=32u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l13 lab=foldn}
C {lab_pin.sym} 1080 -200 0 0 {name=l14 lab=cmfb}
C {lab_pin.sym} 1120 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1120 -200 0 0 {name=l16 lab=vss}
T {CMFB third of the sink, 80 uA} 1040 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M5 w=32u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l17 lab=foldp}
C {lab_pin.sym} 1380 -200 0 0 {name=l18 lab=cmfb}
C {lab_pin.sym} 1420 -170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1420 -200 0 0 {name=l20 lab=vss}
T {matches M4} 1340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M6 w=72u l=1u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l21 lab=foldn}
C {lab_pin.sym} 180 60 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 220 90 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l24 lab=vss}
T {fixed part of the sink, 9 units} 140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M7 w=72u l=1u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l25 lab=foldp}
C {lab_pin.sym} 480 60 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 520 90 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 60 0 0 {name=l28 lab=vss}
T {matches M6} 440 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M8 w=24u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 780 60 0 0 {name=l30 lab=boostn}
C {lab_pin.sym} 820 90 0 0 {name=l31 lab=foldn}
C {lab_pin.sym} 820 60 0 0 {name=l32 lab=vss}
T {short and narrow, light load on the boost node} 740 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=M9 w=24u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1080 60 0 0 {name=l34 lab=boostp}
C {lab_pin.sym} 1120 90 0 0 {name=l35 lab=foldp}
C {lab_pin.sym} 1120 60 0 0 {name=l36 lab=vss}
T {matches M8} 1040 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=M10 w=192u l=0.8u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l37 lab=srcn}
C {lab_pin.sym} 1380 60 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 1420 90 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1420 60 0 0 {name=l40 lab=vdda}
T {cascode, wide for a low saturation voltage, 140 uA} 1340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=M11 w=192u l=0.8u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l41 lab=srcp}
C {lab_pin.sym} 180 320 0 0 {name=l42 lab=vcp}
C {lab_pin.sym} 220 350 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 220 320 0 0 {name=l44 lab=vdda}
T {matches M10} 140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=M12 w=56u l=1u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 480 320 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 520 350 0 0 {name=l47 lab=srcn}
C {lab_pin.sym} 520 320 0 0 {name=l48 lab=vdda}
T {7 units, 140 uA, sink exceeds tail when slewing} 440 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=M13 w=56u l=1u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 780 320 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 820 350 0 0 {name=l51 lab=srcp}
C {lab_pin.sym} 820 320 0 0 {name=l52 lab=vdda}
T {matches M12} 740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 320 0 0 {name=M14 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l53 lab=boostn}
C {lab_pin.sym} 1080 320 0 0 {name=l54 lab=foldn}
C {lab_pin.sym} 1120 350 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1120 320 0 0 {name=l56 lab=vss}
T {boost amplifier, its Vgs sets the fold node} 1040 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=M15 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l57 lab=boostp}
C {lab_pin.sym} 1380 320 0 0 {name=l58 lab=foldp}
C {lab_pin.sym} 1420 350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1420 320 0 0 {name=l60 lab=vss}
T {matches M14} 1340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 580 0 0 {name=M16 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 180 580 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 220 610 0 0 {name=l63 lab=boostn}
C {lab_pin.sym} 220 580 0 0 {name=l64 lab=vdda}
T {half unit load, 10 uA} 140 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 580 0 0 {name=M17 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 480 580 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 520 610 0 0 {name=l67 lab=boostp}
C {lab_pin.sym} 520 580 0 0 {name=l68 lab=vdda}
T {matches M16} 440 630 0 0 0.2 0.2 {}
