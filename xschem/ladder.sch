v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ladder.sch : reference ladder with full-scale trim
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vrefp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vrefn}
C {opin.sym} -200 80 0 0 {name=p3 lab=tap0}
C {opin.sym} -200 110 0 0 {name=p4 lab=tap1}
C {opin.sym} -200 140 0 0 {name=p5 lab=tap2}
C {opin.sym} -200 170 0 0 {name=p6 lab=tap3}
C {opin.sym} -200 200 0 0 {name=p7 lab=tap4}
C {opin.sym} -200 230 0 0 {name=p8 lab=tap5}
C {opin.sym} -200 260 0 0 {name=p9 lab=tap6}
C {opin.sym} -200 290 0 0 {name=p10 lab=tap7}
C {opin.sym} -200 320 0 0 {name=p11 lab=tap8}
C {opin.sym} -200 350 0 0 {name=p12 lab=tap9}
C {opin.sym} -200 380 0 0 {name=p13 lab=tap10}
C {opin.sym} -200 410 0 0 {name=p14 lab=tap11}
C {opin.sym} -200 440 0 0 {name=p15 lab=tap12}
C {opin.sym} -200 470 0 0 {name=p16 lab=tap13}
C {opin.sym} -200 500 0 0 {name=p17 lab=tap14}
C {opin.sym} -200 530 0 0 {name=p18 lab=tap15}
C {opin.sym} -200 560 0 0 {name=p19 lab=tap16}
C {opin.sym} -200 590 0 0 {name=p20 lab=tap17}
C {opin.sym} -200 620 0 0 {name=p21 lab=tap18}
C {opin.sym} -200 650 0 0 {name=p22 lab=tap19}
C {opin.sym} -200 680 0 0 {name=p23 lab=tap20}
C {opin.sym} -200 710 0 0 {name=p24 lab=tap21}
C {opin.sym} -200 740 0 0 {name=p25 lab=tap22}
C {opin.sym} -200 770 0 0 {name=p26 lab=tap23}
C {opin.sym} -200 800 0 0 {name=p27 lab=tap24}
C {opin.sym} -200 830 0 0 {name=p28 lab=tap25}
C {opin.sym} -200 860 0 0 {name=p29 lab=tap26}
C {opin.sym} -200 890 0 0 {name=p30 lab=tap27}
C {opin.sym} -200 920 0 0 {name=p31 lab=tap28}
C {opin.sym} -200 950 0 0 {name=p32 lab=tap29}
C {opin.sym} -200 980 0 0 {name=p33 lab=tap30}
C {ipin.sym} -400 80 0 0 {name=p34 lab=trim_sel0}
C {ipin.sym} -400 110 0 0 {name=p35 lab=trim_sel1}
C {ipin.sym} -400 140 0 0 {name=p36 lab=trim_sel2}
C {ipin.sym} -400 170 0 0 {name=p37 lab=trim_sel3}
C {ipin.sym} -400 200 0 0 {name=p38 lab=trim_sel4}
C {ipin.sym} -400 230 0 0 {name=p39 lab=trim_sel5}
C {ipin.sym} -400 260 0 0 {name=p40 lab=trim_sel6}
C {ipin.sym} -400 290 0 0 {name=p41 lab=trim_sel7}
C {ipin.sym} -400 320 0 0 {name=p42 lab=trim_sel8}
C {ipin.sym} -400 350 0 0 {name=p43 lab=trim_sel9}
C {ipin.sym} -400 380 0 0 {name=p44 lab=trim_sel10}
C {ipin.sym} -400 410 0 0 {name=p45 lab=trim_sel11}
C {ipin.sym} -400 440 0 0 {name=p46 lab=trim_sel12}
C {ipin.sym} -400 470 0 0 {name=p47 lab=trim_sel13}
C {ipin.sym} -400 500 0 0 {name=p48 lab=trim_sel14}
C {ipin.sym} -400 530 0 0 {name=p49 lab=trim_sel15}
C {iopin.sym} -400 600 0 0 {name=p50 lab=vss}
T {Main ladder, Ru = 100 ohm} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=tap1}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=tap0}
T {17 x 6.27 um, 107 um^2 for matching} 120 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 0 0 0 {name=R2 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -30 0 0 {name=l3 lab=tap2}
C {lab_pin.sym} 280 30 0 0 {name=l4 lab=tap1}
C {sg13g2_pr/rppd.sym} 460 0 0 0 {name=R3 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -30 0 0 {name=l5 lab=tap3}
C {lab_pin.sym} 460 30 0 0 {name=l6 lab=tap2}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R4 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l7 lab=tap4}
C {lab_pin.sym} 640 30 0 0 {name=l8 lab=tap3}
C {sg13g2_pr/rppd.sym} 820 0 0 0 {name=R5 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=tap5}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=tap4}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R6 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=tap6}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=tap5}
C {sg13g2_pr/rppd.sym} 1180 0 0 0 {name=R7 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=tap7}
C {lab_pin.sym} 1180 30 0 0 {name=l14 lab=tap6}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=R8 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l15 lab=tap8}
C {lab_pin.sym} 1360 30 0 0 {name=l16 lab=tap7}
C {sg13g2_pr/rppd.sym} 1540 0 0 0 {name=R9 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 -30 0 0 {name=l17 lab=tap9}
C {lab_pin.sym} 1540 30 0 0 {name=l18 lab=tap8}
C {sg13g2_pr/rppd.sym} 1720 0 0 0 {name=R10 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -30 0 0 {name=l19 lab=tap10}
C {lab_pin.sym} 1720 30 0 0 {name=l20 lab=tap9}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R11 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l21 lab=tap11}
C {lab_pin.sym} 100 230 0 0 {name=l22 lab=tap10}
C {sg13g2_pr/rppd.sym} 280 200 0 0 {name=R12 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 170 0 0 {name=l23 lab=tap12}
C {lab_pin.sym} 280 230 0 0 {name=l24 lab=tap11}
C {sg13g2_pr/rppd.sym} 460 200 0 0 {name=R13 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 170 0 0 {name=l25 lab=tap13}
C {lab_pin.sym} 460 230 0 0 {name=l26 lab=tap12}
C {sg13g2_pr/rppd.sym} 640 200 0 0 {name=R14 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 170 0 0 {name=l27 lab=tap14}
C {lab_pin.sym} 640 230 0 0 {name=l28 lab=tap13}
C {sg13g2_pr/rppd.sym} 820 200 0 0 {name=R15 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 170 0 0 {name=l29 lab=tap15}
C {lab_pin.sym} 820 230 0 0 {name=l30 lab=tap14}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R16 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l31 lab=tap16}
C {lab_pin.sym} 1000 230 0 0 {name=l32 lab=tap15}
C {sg13g2_pr/rppd.sym} 1180 200 0 0 {name=R17 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 170 0 0 {name=l33 lab=tap17}
C {lab_pin.sym} 1180 230 0 0 {name=l34 lab=tap16}
C {sg13g2_pr/rppd.sym} 1360 200 0 0 {name=R18 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 170 0 0 {name=l35 lab=tap18}
C {lab_pin.sym} 1360 230 0 0 {name=l36 lab=tap17}
C {sg13g2_pr/rppd.sym} 1540 200 0 0 {name=R19 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 170 0 0 {name=l37 lab=tap19}
C {lab_pin.sym} 1540 230 0 0 {name=l38 lab=tap18}
C {sg13g2_pr/rppd.sym} 1720 200 0 0 {name=R20 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 170 0 0 {name=l39 lab=tap20}
C {lab_pin.sym} 1720 230 0 0 {name=l40 lab=tap19}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=R21 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 370 0 0 {name=l41 lab=tap21}
C {lab_pin.sym} 100 430 0 0 {name=l42 lab=tap20}
C {sg13g2_pr/rppd.sym} 280 400 0 0 {name=R22 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 370 0 0 {name=l43 lab=tap22}
C {lab_pin.sym} 280 430 0 0 {name=l44 lab=tap21}
C {sg13g2_pr/rppd.sym} 460 400 0 0 {name=R23 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 370 0 0 {name=l45 lab=tap23}
C {lab_pin.sym} 460 430 0 0 {name=l46 lab=tap22}
C {sg13g2_pr/rppd.sym} 640 400 0 0 {name=R24 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 370 0 0 {name=l47 lab=tap24}
C {lab_pin.sym} 640 430 0 0 {name=l48 lab=tap23}
C {sg13g2_pr/rppd.sym} 820 400 0 0 {name=R25 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 370 0 0 {name=l49 lab=tap25}
C {lab_pin.sym} 820 430 0 0 {name=l50 lab=tap24}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R26 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l51 lab=tap26}
C {lab_pin.sym} 1000 430 0 0 {name=l52 lab=tap25}
C {sg13g2_pr/rppd.sym} 1180 400 0 0 {name=R27 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 370 0 0 {name=l53 lab=tap27}
C {lab_pin.sym} 1180 430 0 0 {name=l54 lab=tap26}
C {sg13g2_pr/rppd.sym} 1360 400 0 0 {name=R28 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 370 0 0 {name=l55 lab=tap28}
C {lab_pin.sym} 1360 430 0 0 {name=l56 lab=tap27}
C {sg13g2_pr/rppd.sym} 1540 400 0 0 {name=R29 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 370 0 0 {name=l57 lab=tap29}
C {lab_pin.sym} 1540 430 0 0 {name=l58 lab=tap28}
C {sg13g2_pr/rppd.sym} 1720 400 0 0 {name=R30 w=17u l=6.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 370 0 0 {name=l59 lab=tap30}
C {lab_pin.sym} 1720 430 0 0 {name=l60 lab=tap29}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=R0 w=100u l=0.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l61 lab=vrefp}
C {lab_pin.sym} 1900 30 0 0 {name=l62 lab=tap30}
T {pin strap, 1.7 ohm: xschem gives one net one pin name} 1920 -40 0 0 0.2 0.2 {}
T {Trim string, 15 segments of (Ru - Rsw)/8} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 700 0 0 {name=RT1 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 670 0 0 {name=l63 lab=trim1}
C {lab_pin.sym} 100 730 0 0 {name=l64 lab=vrefn}
T {11.7 ohm: Ru/8 less an eighth of the 4.4 ohm switch and 1.7 ohm strap} 120 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 700 0 0 {name=RT2 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 670 0 0 {name=l65 lab=trim2}
C {lab_pin.sym} 280 730 0 0 {name=l66 lab=trim1}
C {sg13g2_pr/rppd.sym} 460 700 0 0 {name=RT3 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 670 0 0 {name=l67 lab=trim3}
C {lab_pin.sym} 460 730 0 0 {name=l68 lab=trim2}
C {sg13g2_pr/rppd.sym} 640 700 0 0 {name=RT4 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 670 0 0 {name=l69 lab=trim4}
C {lab_pin.sym} 640 730 0 0 {name=l70 lab=trim3}
C {sg13g2_pr/rppd.sym} 820 700 0 0 {name=RT5 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 670 0 0 {name=l71 lab=trim5}
C {lab_pin.sym} 820 730 0 0 {name=l72 lab=trim4}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=RT6 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 670 0 0 {name=l73 lab=trim6}
C {lab_pin.sym} 1000 730 0 0 {name=l74 lab=trim5}
C {sg13g2_pr/rppd.sym} 1180 700 0 0 {name=RT7 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 670 0 0 {name=l75 lab=trim7}
C {lab_pin.sym} 1180 730 0 0 {name=l76 lab=trim6}
C {sg13g2_pr/rppd.sym} 1360 700 0 0 {name=RT8 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 670 0 0 {name=l77 lab=trim8}
C {lab_pin.sym} 1360 730 0 0 {name=l78 lab=trim7}
C {sg13g2_pr/rppd.sym} 100 900 0 0 {name=RT9 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 0 {name=l79 lab=trim9}
C {lab_pin.sym} 100 930 0 0 {name=l80 lab=trim8}
C {sg13g2_pr/rppd.sym} 280 900 0 0 {name=RT10 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 870 0 0 {name=l81 lab=trim10}
C {lab_pin.sym} 280 930 0 0 {name=l82 lab=trim9}
C {sg13g2_pr/rppd.sym} 460 900 0 0 {name=RT11 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 870 0 0 {name=l83 lab=trim11}
C {lab_pin.sym} 460 930 0 0 {name=l84 lab=trim10}
C {sg13g2_pr/rppd.sym} 640 900 0 0 {name=RT12 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 870 0 0 {name=l85 lab=trim12}
C {lab_pin.sym} 640 930 0 0 {name=l86 lab=trim11}
C {sg13g2_pr/rppd.sym} 820 900 0 0 {name=RT13 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 870 0 0 {name=l87 lab=trim13}
C {lab_pin.sym} 820 930 0 0 {name=l88 lab=trim12}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=RT14 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l89 lab=trim14}
C {lab_pin.sym} 1000 930 0 0 {name=l90 lab=trim13}
C {sg13g2_pr/rppd.sym} 1180 900 0 0 {name=RT15 w=17u l=0.498u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 870 0 0 {name=l91 lab=trim15}
C {lab_pin.sym} 1180 930 0 0 {name=l92 lab=trim14}
T {Trim switches} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1200 0 0 {name=MT0 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 0 {name=l93 lab=tap0}
C {lab_pin.sym} 80 1200 0 0 {name=l94 lab=trim_sel0}
C {lab_pin.sym} 120 1230 0 0 {name=l95 lab=vrefn}
C {lab_pin.sym} 120 1200 0 0 {name=l96 lab=vss}
T {5.8 ohm at ss_cold; L=0.2u for the lower Vt} 140 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MT1 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l97 lab=tap0}
C {lab_pin.sym} 300 1200 0 0 {name=l98 lab=trim_sel1}
C {lab_pin.sym} 340 1230 0 0 {name=l99 lab=trim1}
C {lab_pin.sym} 340 1200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1200 0 0 {name=MT2 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1170 0 0 {name=l101 lab=tap0}
C {lab_pin.sym} 520 1200 0 0 {name=l102 lab=trim_sel2}
C {lab_pin.sym} 560 1230 0 0 {name=l103 lab=trim2}
C {lab_pin.sym} 560 1200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1200 0 0 {name=MT3 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1170 0 0 {name=l105 lab=tap0}
C {lab_pin.sym} 740 1200 0 0 {name=l106 lab=trim_sel3}
C {lab_pin.sym} 780 1230 0 0 {name=l107 lab=trim3}
C {lab_pin.sym} 780 1200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1200 0 0 {name=MT4 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l109 lab=tap0}
C {lab_pin.sym} 960 1200 0 0 {name=l110 lab=trim_sel4}
C {lab_pin.sym} 1000 1230 0 0 {name=l111 lab=trim4}
C {lab_pin.sym} 1000 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MT5 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l113 lab=tap0}
C {lab_pin.sym} 1180 1200 0 0 {name=l114 lab=trim_sel5}
C {lab_pin.sym} 1220 1230 0 0 {name=l115 lab=trim5}
C {lab_pin.sym} 1220 1200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1200 0 0 {name=MT6 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 1170 0 0 {name=l117 lab=tap0}
C {lab_pin.sym} 1400 1200 0 0 {name=l118 lab=trim_sel6}
C {lab_pin.sym} 1440 1230 0 0 {name=l119 lab=trim6}
C {lab_pin.sym} 1440 1200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1200 0 0 {name=MT7 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1170 0 0 {name=l121 lab=tap0}
C {lab_pin.sym} 1620 1200 0 0 {name=l122 lab=trim_sel7}
C {lab_pin.sym} 1660 1230 0 0 {name=l123 lab=trim7}
C {lab_pin.sym} 1660 1200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=MT8 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 0 {name=l125 lab=tap0}
C {lab_pin.sym} 80 1400 0 0 {name=l126 lab=trim_sel8}
C {lab_pin.sym} 120 1430 0 0 {name=l127 lab=trim8}
C {lab_pin.sym} 120 1400 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1400 0 0 {name=MT9 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1370 0 0 {name=l129 lab=tap0}
C {lab_pin.sym} 300 1400 0 0 {name=l130 lab=trim_sel9}
C {lab_pin.sym} 340 1430 0 0 {name=l131 lab=trim9}
C {lab_pin.sym} 340 1400 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1400 0 0 {name=MT10 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1370 0 0 {name=l133 lab=tap0}
C {lab_pin.sym} 520 1400 0 0 {name=l134 lab=trim_sel10}
C {lab_pin.sym} 560 1430 0 0 {name=l135 lab=trim10}
C {lab_pin.sym} 560 1400 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1400 0 0 {name=MT11 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1370 0 0 {name=l137 lab=tap0}
C {lab_pin.sym} 740 1400 0 0 {name=l138 lab=trim_sel11}
C {lab_pin.sym} 780 1430 0 0 {name=l139 lab=trim11}
C {lab_pin.sym} 780 1400 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1400 0 0 {name=MT12 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 0 {name=l141 lab=tap0}
C {lab_pin.sym} 960 1400 0 0 {name=l142 lab=trim_sel12}
C {lab_pin.sym} 1000 1430 0 0 {name=l143 lab=trim12}
C {lab_pin.sym} 1000 1400 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MT13 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l145 lab=tap0}
C {lab_pin.sym} 1180 1400 0 0 {name=l146 lab=trim_sel13}
C {lab_pin.sym} 1220 1430 0 0 {name=l147 lab=trim13}
C {lab_pin.sym} 1220 1400 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1400 0 0 {name=MT14 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 1370 0 0 {name=l149 lab=tap0}
C {lab_pin.sym} 1400 1400 0 0 {name=l150 lab=trim_sel14}
C {lab_pin.sym} 1440 1430 0 0 {name=l151 lab=trim14}
C {lab_pin.sym} 1440 1400 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1400 0 0 {name=MT15 l=0.2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1370 0 0 {name=l153 lab=tap0}
C {lab_pin.sym} 1620 1400 0 0 {name=l154 lab=trim_sel15}
C {lab_pin.sym} 1660 1430 0 0 {name=l155 lab=trim15}
C {lab_pin.sym} 1660 1400 0 0 {name=l156 lab=vss}
T {Tap wire loads} 0 1580 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 100 1700 0 0 {name=C0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 1670 0 0 {name=l157 lab=tap0}
C {lab_pin.sym} 100 1730 0 0 {name=l158 lab=vss}
T {tap lines run to the DAC, comparators and test mux} 120 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 1700 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=l159 lab=tap1}
C {lab_pin.sym} 220 1730 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 1700 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 340 1670 0 0 {name=l161 lab=tap2}
C {lab_pin.sym} 340 1730 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 1700 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 1670 0 0 {name=l163 lab=tap3}
C {lab_pin.sym} 460 1730 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 1700 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 580 1670 0 0 {name=l165 lab=tap4}
C {lab_pin.sym} 580 1730 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 1700 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 1670 0 0 {name=l167 lab=tap5}
C {lab_pin.sym} 700 1730 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 1700 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=l169 lab=tap6}
C {lab_pin.sym} 820 1730 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 1700 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 940 1670 0 0 {name=l171 lab=tap7}
C {lab_pin.sym} 940 1730 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 1700 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 0 {name=l173 lab=tap8}
C {lab_pin.sym} 1060 1730 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 1700 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 1670 0 0 {name=l175 lab=tap9}
C {lab_pin.sym} 1180 1730 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1700 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 1670 0 0 {name=l177 lab=tap10}
C {lab_pin.sym} 1300 1730 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1420 1700 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 0 {name=l179 lab=tap11}
C {lab_pin.sym} 1420 1730 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1700 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1540 1670 0 0 {name=l181 lab=tap12}
C {lab_pin.sym} 1540 1730 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 1700 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1660 1670 0 0 {name=l183 lab=tap13}
C {lab_pin.sym} 1660 1730 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1780 1700 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1780 1670 0 0 {name=l185 lab=tap14}
C {lab_pin.sym} 1780 1730 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 1700 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1900 1670 0 0 {name=l187 lab=tap15}
C {lab_pin.sym} 1900 1730 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1860 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 1830 0 0 {name=l189 lab=tap16}
C {lab_pin.sym} 100 1890 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 1860 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l191 lab=tap17}
C {lab_pin.sym} 220 1890 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 1860 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 340 1830 0 0 {name=l193 lab=tap18}
C {lab_pin.sym} 340 1890 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 1860 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 1830 0 0 {name=l195 lab=tap19}
C {lab_pin.sym} 460 1890 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 1860 0 0 {name=C20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 580 1830 0 0 {name=l197 lab=tap20}
C {lab_pin.sym} 580 1890 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 1860 0 0 {name=C21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 1830 0 0 {name=l199 lab=tap21}
C {lab_pin.sym} 700 1890 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 1860 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 820 1830 0 0 {name=l201 lab=tap22}
C {lab_pin.sym} 820 1890 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 1860 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 940 1830 0 0 {name=l203 lab=tap23}
C {lab_pin.sym} 940 1890 0 0 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 1860 0 0 {name=C24 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 0 {name=l205 lab=tap24}
C {lab_pin.sym} 1060 1890 0 0 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 1860 0 0 {name=C25 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 1830 0 0 {name=l207 lab=tap25}
C {lab_pin.sym} 1180 1890 0 0 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1860 0 0 {name=C26 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 1830 0 0 {name=l209 lab=tap26}
C {lab_pin.sym} 1300 1890 0 0 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1420 1860 0 0 {name=C27 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 0 {name=l211 lab=tap27}
C {lab_pin.sym} 1420 1890 0 0 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1860 0 0 {name=C28 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1540 1830 0 0 {name=l213 lab=tap28}
C {lab_pin.sym} 1540 1890 0 0 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 1860 0 0 {name=C29 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1660 1830 0 0 {name=l215 lab=tap29}
C {lab_pin.sym} 1660 1890 0 0 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1780 1860 0 0 {name=C30 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1780 1830 0 0 {name=l217 lab=tap30}
C {lab_pin.sym} 1780 1890 0 0 {name=l218 lab=vss}
