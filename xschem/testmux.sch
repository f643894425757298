v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
testmux.sch : analog test mux with secondary ESD
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=x1p}
C {ipin.sym} -600 30 0 0 {name=p2 lab=x1n}
C {ipin.sym} -600 60 0 0 {name=p3 lab=x2p}
C {ipin.sym} -600 90 0 0 {name=p4 lab=x2n}
C {ipin.sym} -600 120 0 0 {name=p5 lab=level0}
C {ipin.sym} -600 150 0 0 {name=p6 lab=level1}
C {ipin.sym} -600 180 0 0 {name=p7 lab=level2}
C {ipin.sym} -600 210 0 0 {name=p8 lab=level3}
C {ipin.sym} -600 240 0 0 {name=p9 lab=level4}
C {ipin.sym} -600 270 0 0 {name=p10 lab=level5}
C {ipin.sym} -600 300 0 0 {name=p11 lab=level6}
C {ipin.sym} -600 330 0 0 {name=p12 lab=level7}
C {ipin.sym} -600 360 0 0 {name=p13 lab=level8}
C {ipin.sym} -600 390 0 0 {name=p14 lab=level9}
C {ipin.sym} -600 420 0 0 {name=p15 lab=level10}
C {ipin.sym} -600 450 0 0 {name=p16 lab=level11}
C {ipin.sym} -600 480 0 0 {name=p17 lab=level12}
C {ipin.sym} -600 510 0 0 {name=p18 lab=level13}
C {ipin.sym} -600 540 0 0 {name=p19 lab=level14}
C {ipin.sym} -600 570 0 0 {name=p20 lab=level15}
C {ipin.sym} -450 0 0 0 {name=p21 lab=sel0}
C {ipin.sym} -450 30 0 0 {name=p22 lab=sel1}
C {ipin.sym} -450 60 0 0 {name=p23 lab=sel2}
C {ipin.sym} -450 90 0 0 {name=p24 lab=sel3}
C {ipin.sym} -450 120 0 0 {name=p25 lab=sel4}
C {ipin.sym} -450 150 0 0 {name=p26 lab=sel5}
C {ipin.sym} -450 180 0 0 {name=p27 lab=sel6}
C {ipin.sym} -450 210 0 0 {name=p28 lab=sel7}
C {ipin.sym} -450 240 0 0 {name=p29 lab=sel8}
C {ipin.sym} -450 270 0 0 {name=p30 lab=sel9}
C {ipin.sym} -450 300 0 0 {name=p31 lab=sel10}
C {ipin.sym} -450 330 0 0 {name=p32 lab=sel11}
C {ipin.sym} -450 360 0 0 {name=p33 lab=sel12}
C {ipin.sym} -450 390 0 0 {name=p34 lab=sel13}
C {ipin.sym} -450 420 0 0 {name=p35 lab=sel14}
C {ipin.sym} -450 450 0 0 {name=p36 lab=sel15}
C {ipin.sym} -450 480 0 0 {name=p37 lab=sel16}
C {ipin.sym} -450 510 0 0 {name=p38 lab=sel17}
C {ipin.sym} -450 540 0 0 {name=p39 lab=sel18}
C {ipin.sym} -450 570 0 0 {name=p40 lab=sel19}
C {ipin.sym} -450 600 0 0 {name=p41 lab=sel20}
C {ipin.sym} -300 0 0 0 {name=p42 lab=selb0}
C {ipin.sym} -300 30 0 0 {name=p43 lab=selb1}
C {ipin.sym} -300 60 0 0 {name=p44 lab=selb2}
C {ipin.sym} -300 90 0 0 {name=p45 lab=selb3}
C {ipin.sym} -300 120 0 0 {name=p46 lab=selb4}
C {ipin.sym} -300 150 0 0 {name=p47 lab=selb5}
C {ipin.sym} -300 180 0 0 {name=p48 lab=selb6}
C {ipin.sym} -300 210 0 0 {name=p49 lab=selb7}
C {ipin.sym} -300 240 0 0 {name=p50 lab=selb8}
C {ipin.sym} -300 270 0 0 {name=p51 lab=selb9}
C {ipin.sym} -300 300 0 0 {name=p52 lab=selb10}
C {ipin.sym} -300 330 0 0 {name=p53 lab=selb11}
C {ipin.sym} -300 360 0 0 {name=p54 lab=selb12}
C {ipin.sym} -300 390 0 0 {name=p55 lab=selb13}
C {ipin.sym} -300 420 0 0 {name=p56 lab=selb14}
C {ipin.sym} -300 450 0 0 {name=p57 lab=selb15}
C {ipin.sym} -300 480 0 0 {name=p58 lab=selb16}
C {ipin.sym} -300 510 0 0 {name=p59 lab=selb17}
C {ipin.sym} -300 540 0 0 {name=p60 lab=selb18}
C {ipin.sym} -300 570 0 0 {name=p61 lab=selb19}
C {ipin.sym} -300 600 0 0 {name=p62 lab=selb20}
C {opin.sym} -150 0 0 0 {name=p63 lab=atest}
C {iopin.sym} -150 60 0 0 {name=p64 lab=vdda}
C {iopin.sym} -150 100 0 0 {name=p65 lab=vss}
T {Channel gates} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=bus}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=sel1}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=x1p}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
T {1u/0.3u: about 2 fF off load, no DC current to carry} 140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MP1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=bus}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=selb1}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=x1p}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l9 lab=bus}
C {lab_pin.sym} 340 0 0 0 {name=l10 lab=sel2}
C {lab_pin.sym} 380 30 0 0 {name=l11 lab=x1n}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=bus}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=selb2}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=x1n}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MN3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l17 lab=bus}
C {lab_pin.sym} 600 0 0 0 {name=l18 lab=sel3}
C {lab_pin.sym} 640 30 0 0 {name=l19 lab=x2p}
C {lab_pin.sym} 640 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=MP3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l21 lab=bus}
C {lab_pin.sym} 720 0 0 0 {name=l22 lab=selb3}
C {lab_pin.sym} 760 30 0 0 {name=l23 lab=x2p}
C {lab_pin.sym} 760 0 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MN4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l25 lab=bus}
C {lab_pin.sym} 860 0 0 0 {name=l26 lab=sel4}
C {lab_pin.sym} 900 30 0 0 {name=l27 lab=x2n}
C {lab_pin.sym} 900 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 lab=bus}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=selb4}
C {lab_pin.sym} 1020 30 0 0 {name=l31 lab=x2n}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=MN5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l33 lab=bus}
C {lab_pin.sym} 1120 0 0 0 {name=l34 lab=sel5}
C {lab_pin.sym} 1160 30 0 0 {name=l35 lab=level0}
C {lab_pin.sym} 1160 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l37 lab=bus}
C {lab_pin.sym} 1240 0 0 0 {name=l38 lab=selb5}
C {lab_pin.sym} 1280 30 0 0 {name=l39 lab=level0}
C {lab_pin.sym} 1280 0 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l41 lab=bus}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=sel6}
C {lab_pin.sym} 1420 30 0 0 {name=l43 lab=level1}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=MP6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 0 {name=l45 lab=bus}
C {lab_pin.sym} 1500 0 0 0 {name=l46 lab=selb6}
C {lab_pin.sym} 1540 30 0 0 {name=l47 lab=level1}
C {lab_pin.sym} 1540 0 0 0 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 0 0 0 {name=MN7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l49 lab=bus}
C {lab_pin.sym} 1640 0 0 0 {name=l50 lab=sel7}
C {lab_pin.sym} 1680 30 0 0 {name=l51 lab=level2}
C {lab_pin.sym} 1680 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=MP7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l53 lab=bus}
C {lab_pin.sym} 1760 0 0 0 {name=l54 lab=selb7}
C {lab_pin.sym} 1800 30 0 0 {name=l55 lab=level2}
C {lab_pin.sym} 1800 0 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MN8 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l57 lab=bus}
C {lab_pin.sym} 1900 0 0 0 {name=l58 lab=sel8}
C {lab_pin.sym} 1940 30 0 0 {name=l59 lab=level3}
C {lab_pin.sym} 1940 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=MP8 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 0 {name=l61 lab=bus}
C {lab_pin.sym} 2020 0 0 0 {name=l62 lab=selb8}
C {lab_pin.sym} 2060 30 0 0 {name=l63 lab=level3}
C {lab_pin.sym} 2060 0 0 0 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 0 0 0 {name=MN9 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l65 lab=bus}
C {lab_pin.sym} 2160 0 0 0 {name=l66 lab=sel9}
C {lab_pin.sym} 2200 30 0 0 {name=l67 lab=level4}
C {lab_pin.sym} 2200 0 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MP9 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l69 lab=bus}
C {lab_pin.sym} 2280 0 0 0 {name=l70 lab=selb9}
C {lab_pin.sym} 2320 30 0 0 {name=l71 lab=level4}
C {lab_pin.sym} 2320 0 0 0 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 0 0 0 {name=MN10 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 0 {name=l73 lab=bus}
C {lab_pin.sym} 2420 0 0 0 {name=l74 lab=sel10}
C {lab_pin.sym} 2460 30 0 0 {name=l75 lab=level5}
C {lab_pin.sym} 2460 0 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=MP10 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l77 lab=bus}
C {lab_pin.sym} 2540 0 0 0 {name=l78 lab=selb10}
C {lab_pin.sym} 2580 30 0 0 {name=l79 lab=level5}
C {lab_pin.sym} 2580 0 0 0 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MN11 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l81 lab=bus}
C {lab_pin.sym} 80 200 0 0 {name=l82 lab=sel11}
C {lab_pin.sym} 120 230 0 0 {name=l83 lab=level6}
C {lab_pin.sym} 120 200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=MP11 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l85 lab=bus}
C {lab_pin.sym} 200 200 0 0 {name=l86 lab=selb11}
C {lab_pin.sym} 240 230 0 0 {name=l87 lab=level6}
C {lab_pin.sym} 240 200 0 0 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MN12 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l89 lab=bus}
C {lab_pin.sym} 340 200 0 0 {name=l90 lab=sel12}
C {lab_pin.sym} 380 230 0 0 {name=l91 lab=level7}
C {lab_pin.sym} 380 200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MP12 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l93 lab=bus}
C {lab_pin.sym} 460 200 0 0 {name=l94 lab=selb12}
C {lab_pin.sym} 500 230 0 0 {name=l95 lab=level7}
C {lab_pin.sym} 500 200 0 0 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=MN13 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l97 lab=bus}
C {lab_pin.sym} 600 200 0 0 {name=l98 lab=sel13}
C {lab_pin.sym} 640 230 0 0 {name=l99 lab=level8}
C {lab_pin.sym} 640 200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=MP13 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 170 0 0 {name=l101 lab=bus}
C {lab_pin.sym} 720 200 0 0 {name=l102 lab=selb13}
C {lab_pin.sym} 760 230 0 0 {name=l103 lab=level8}
C {lab_pin.sym} 760 200 0 0 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 200 0 0 {name=MN14 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l105 lab=bus}
C {lab_pin.sym} 860 200 0 0 {name=l106 lab=sel14}
C {lab_pin.sym} 900 230 0 0 {name=l107 lab=level9}
C {lab_pin.sym} 900 200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP14 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l109 lab=bus}
C {lab_pin.sym} 980 200 0 0 {name=l110 lab=selb14}
C {lab_pin.sym} 1020 230 0 0 {name=l111 lab=level9}
C {lab_pin.sym} 1020 200 0 0 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 200 0 0 {name=MN15 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 170 0 0 {name=l113 lab=bus}
C {lab_pin.sym} 1120 200 0 0 {name=l114 lab=sel15}
C {lab_pin.sym} 1160 230 0 0 {name=l115 lab=level10}
C {lab_pin.sym} 1160 200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MP15 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l117 lab=bus}
C {lab_pin.sym} 1240 200 0 0 {name=l118 lab=selb15}
C {lab_pin.sym} 1280 230 0 0 {name=l119 lab=level10}
C {lab_pin.sym} 1280 200 0 0 {name=l120 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN16 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l121 lab=bus}
C {lab_pin.sym} 1380 200 0 0 {name=l122 lab=sel16}
C {lab_pin.sym} 1420 230 0 0 {name=l123 lab=level11}
C {lab_pin.sym} 1420 200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 200 0 0 {name=MP16 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 170 0 0 {name=l125 lab=bus}
C {lab_pin.sym} 1500 200 0 0 {name=l126 lab=selb16}
C {lab_pin.sym} 1540 230 0 0 {name=l127 lab=level11}
C {lab_pin.sym} 1540 200 0 0 {name=l128 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 200 0 0 {name=MN17 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 170 0 0 {name=l129 lab=bus}
C {lab_pin.sym} 1640 200 0 0 {name=l130 lab=sel17}
C {lab_pin.sym} 1680 230 0 0 {name=l131 lab=level12}
C {lab_pin.sym} 1680 200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 200 0 0 {name=MP17 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l133 lab=bus}
C {lab_pin.sym} 1760 200 0 0 {name=l134 lab=selb17}
C {lab_pin.sym} 1800 230 0 0 {name=l135 lab=level12}
C {lab_pin.sym} 1800 200 0 0 {name=l136 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MN18 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=l137 lab=bus}
C {lab_pin.sym} 1900 200 0 0 {name=l138 lab=sel18}
C {lab_pin.sym} 1940 230 0 0 {name=l139 lab=level13}
C {lab_pin.sym} 1940 200 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 200 0 0 {name=MP18 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 170 0 0 {name=l141 lab=bus}
C {lab_pin.sym} 2020 200 0 0 {name=l142 lab=selb18}
C {lab_pin.sym} 2060 230 0 0 {name=l143 lab=level13}
C {lab_pin.sym} 2060 200 0 0 {name=l144 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 200 0 0 {name=MN19 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l145 lab=bus}
C {lab_pin.sym} 2160 200 0 0 {name=l146 lab=sel19}
C {lab_pin.sym} 2200 230 0 0 {name=l147 lab=level14}
C {lab_pin.sym} 2200 200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MP19 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l149 lab=bus}
C {lab_pin.sym} 2280 200 0 0 {name=l150 lab=selb19}
C {lab_pin.sym} 2320 230 0 0 {name=l151 lab=level14}
C {lab_pin.sym} 2320 200 0 0 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 200 0 0 {name=MN20 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 170 0 0 {name=l153 lab=bus}
C {lab_pin.sym} 2420 200 0 0 {name=l154 lab=sel20}
C {lab_pin.sym} 2460 230 0 0 {name=l155 lab=level15}
C {lab_pin.sym} 2460 200 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 200 0 0 {name=MP20 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 170 0 0 {name=l157 lab=bus}
C {lab_pin.sym} 2540 200 0 0 {name=l158 lab=selb20}
C {lab_pin.sym} 2580 230 0 0 {name=l159 lab=level15}
C {lab_pin.sym} 2580 200 0 0 {name=l160 lab=vdda}
T {Off channel, bus to ground} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 0 {name=l161 lab=bus}
C {lab_pin.sym} 80 540 0 0 {name=l162 lab=sel0}
C {lab_pin.sym} 120 570 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 120 540 0 0 {name=l164 lab=vss}
T {Secondary ESD} 0 660 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RS w=4u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l165 lab=atest}
C {lab_pin.sym} 400 830 0 0 {name=l166 lab=bus}
T {1 kohm, limits pad current into the clamps} 420 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MC1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l167 lab=bus}
C {lab_pin.sym} 580 800 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 620 830 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l175 lab=vss}
T {Secondary clamps are MOS held off, their drain junctions being the diodes
(n+ to p-well, p+ to n-well, as in the kit's secondary protection cell). The
kit's ESD diode models put a 0.2 ps node behind their series resistance, on
which the transient collapsed at the default truncation tolerance.} 640 680 0 0 0.2 0.2 {}
T {grounded gate, L 0.5u for low leakage} 640 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MC2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l169 lab=vdda}
C {lab_pin.sym} 780 800 0 0 {name=l174 lab=vdda}
C {lab_pin.sym} 820 830 0 0 {name=l170 lab=bus}
C {lab_pin.sym} 820 800 0 0 {name=l176 lab=vdda}
T {gate at vdda, same junction as MC1} 840 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=CB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l171 lab=bus}
C {lab_pin.sym} 1000 830 0 0 {name=l172 lab=vss}
T {bus runs across the core} 1020 760 0 0 0.2 0.2 {}
