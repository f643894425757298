v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clockgen.sch : non-overlapping phases, latch clock and drivers
------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {opin.sym} -100 40 0 0 {name=p2 lab=p1}
C {opin.sym} -100 80 0 0 {name=p3 lab=p1b}
C {opin.sym} -100 120 0 0 {name=p4 lab=p1d}
C {opin.sym} -100 160 0 0 {name=p5 lab=p1db}
C {opin.sym} -100 200 0 0 {name=p6 lab=p2}
C {opin.sym} -100 240 0 0 {name=p7 lab=p2b}
C {opin.sym} -100 280 0 0 {name=p8 lab=p2d}
C {opin.sym} -100 320 0 0 {name=p9 lab=p2db}
C {opin.sym} -100 360 0 0 {name=p10 lab=latch}
C {iopin.sym} -100 400 0 0 {name=p11 lab=vddd}
C {iopin.sym} -100 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNckb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {minimum load on the clock pin} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MPckb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=vddd}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNck l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MPck l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=vddd}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1480 30 0 0 {name=l15 lab=ck}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MNnor1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 1900 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1900 0 0 0 {name=l20 lab=vss}
T {waits for the other delayed phase to fall} 1940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MNnor1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=p2d}
C {lab_pin.sym} 2320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=MPnor1a l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -30 0 0 {name=l25 lab=vddd}
C {lab_pin.sym} 2700 0 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 2740 30 0 0 {name=l27 lab=xnor1}
C {lab_pin.sym} 2740 0 0 0 {name=l28 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 0 0 0 {name=MPnor1b l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 -30 0 0 {name=l29 lab=xnor1}
C {lab_pin.sym} 3120 0 0 0 {name=l30 lab=p2d}
C {lab_pin.sym} 3160 30 0 0 {name=l31 lab=a1}
C {lab_pin.sym} 3160 0 0 0 {name=l32 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNpre1b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l33 lab=n1b}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=a1}
C {lab_pin.sym} 220 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l36 lab=vss}
T {fan-out about 4 into the drivers} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 200 0 0 {name=MPpre1b l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l37 lab=vddd}
C {lab_pin.sym} 600 200 0 0 {name=l38 lab=a1}
C {lab_pin.sym} 640 230 0 0 {name=l39 lab=n1b}
C {lab_pin.sym} 640 200 0 0 {name=l40 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNpre1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=n1b}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 200 0 0 {name=MPpre1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l45 lab=vddd}
C {lab_pin.sym} 1440 200 0 0 {name=l46 lab=n1b}
C {lab_pin.sym} 1480 230 0 0 {name=l47 lab=n1}
C {lab_pin.sym} 1480 200 0 0 {name=l48 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 200 0 0 {name=MNdrv1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l49 lab=p1}
C {lab_pin.sym} 1860 200 0 0 {name=l50 lab=n1b}
C {lab_pin.sym} 1900 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1900 200 0 0 {name=l52 lab=vss}
T {1.5 pF of switch gates in 0.3 ns} 1940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MPdrv1 l=0.13u w=36u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l53 lab=vddd}
C {lab_pin.sym} 2280 200 0 0 {name=l54 lab=n1b}
C {lab_pin.sym} 2320 230 0 0 {name=l55 lab=p1}
C {lab_pin.sym} 2320 200 0 0 {name=l56 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 200 0 0 {name=MNdrv1b l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 170 0 0 {name=l57 lab=p1b}
C {lab_pin.sym} 2700 200 0 0 {name=l58 lab=n1}
C {lab_pin.sym} 2740 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2740 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 200 0 0 {name=MPdrv1b l=0.13u w=36u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 170 0 0 {name=l61 lab=vddd}
C {lab_pin.sym} 3120 200 0 0 {name=l62 lab=n1}
C {lab_pin.sym} 3160 230 0 0 {name=l63 lab=p1b}
C {lab_pin.sym} 3160 200 0 0 {name=l64 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNdly1c l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l65 lab=n1c}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=n1}
C {lab_pin.sym} 220 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l68 lab=vss}
T {long L sets the 0.3 ns delayed-phase offset} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 400 0 0 {name=MPdly1c l=0.25u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l69 lab=vddd}
C {lab_pin.sym} 600 400 0 0 {name=l70 lab=n1}
C {lab_pin.sym} 640 430 0 0 {name=l71 lab=n1c}
C {lab_pin.sym} 640 400 0 0 {name=l72 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MNdly1e l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l73 lab=n1e}
C {lab_pin.sym} 1020 400 0 0 {name=l74 lab=n1c}
C {lab_pin.sym} 1060 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l76 lab=vss}
T {also drives the delayed complement} 1100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 400 0 0 {name=MPdly1e l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 0 {name=l77 lab=vddd}
C {lab_pin.sym} 1440 400 0 0 {name=l78 lab=n1c}
C {lab_pin.sym} 1480 430 0 0 {name=l79 lab=n1e}
C {lab_pin.sym} 1480 400 0 0 {name=l80 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 400 0 0 {name=MNdly1f l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l81 lab=n1f}
C {lab_pin.sym} 1860 400 0 0 {name=l82 lab=n1e}
C {lab_pin.sym} 1900 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1900 400 0 0 {name=l84 lab=vss}
T {fan-out about 4} 1940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=MPdly1f l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l85 lab=vddd}
C {lab_pin.sym} 2280 400 0 0 {name=l86 lab=n1e}
C {lab_pin.sym} 2320 430 0 0 {name=l87 lab=n1f}
C {lab_pin.sym} 2320 400 0 0 {name=l88 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 400 0 0 {name=MNdrv1d l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 370 0 0 {name=l89 lab=p1d}
C {lab_pin.sym} 2700 400 0 0 {name=l90 lab=n1f}
C {lab_pin.sym} 2740 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2740 400 0 0 {name=l92 lab=vss}
T {1 pF of bottom-plate switch gates} 2780 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 400 0 0 {name=MPdrv1d l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 370 0 0 {name=l93 lab=vddd}
C {lab_pin.sym} 3120 400 0 0 {name=l94 lab=n1f}
C {lab_pin.sym} 3160 430 0 0 {name=l95 lab=p1d}
C {lab_pin.sym} 3160 400 0 0 {name=l96 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNdrv1db l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l97 lab=p1db}
C {lab_pin.sym} 180 600 0 0 {name=l98 lab=n1e}
C {lab_pin.sym} 220 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=MPdrv1db l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l101 lab=vddd}
C {lab_pin.sym} 600 600 0 0 {name=l102 lab=n1e}
C {lab_pin.sym} 640 630 0 0 {name=l103 lab=p1db}
C {lab_pin.sym} 640 600 0 0 {name=l104 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MNnor2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l105 lab=a2}
C {lab_pin.sym} 1020 600 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 1060 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l108 lab=vss}
T {waits for the other delayed phase to fall} 1100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=MNnor2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l109 lab=a2}
C {lab_pin.sym} 1440 600 0 0 {name=l110 lab=p1d}
C {lab_pin.sym} 1480 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 600 0 0 {name=MPnor2a l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l113 lab=vddd}
C {lab_pin.sym} 1860 600 0 0 {name=l114 lab=ck}
C {lab_pin.sym} 1900 630 0 0 {name=l115 lab=xnor2}
C {lab_pin.sym} 1900 600 0 0 {name=l116 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=MPnor2b l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l117 lab=xnor2}
C {lab_pin.sym} 2280 600 0 0 {name=l118 lab=p1d}
C {lab_pin.sym} 2320 630 0 0 {name=l119 lab=a2}
C {lab_pin.sym} 2320 600 0 0 {name=l120 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 600 0 0 {name=MNpre2b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 570 0 0 {name=l121 lab=n2b}
C {lab_pin.sym} 2700 600 0 0 {name=l122 lab=a2}
C {lab_pin.sym} 2740 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2740 600 0 0 {name=l124 lab=vss}
T {fan-out about 4 into the drivers} 2780 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 600 0 0 {name=MPpre2b l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 570 0 0 {name=l125 lab=vddd}
C {lab_pin.sym} 3120 600 0 0 {name=l126 lab=a2}
C {lab_pin.sym} 3160 630 0 0 {name=l127 lab=n2b}
C {lab_pin.sym} 3160 600 0 0 {name=l128 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNpre2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l129 lab=n2}
C {lab_pin.sym} 180 800 0 0 {name=l130 lab=n2b}
C {lab_pin.sym} 220 830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 800 0 0 {name=MPpre2 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 0 {name=l133 lab=vddd}
C {lab_pin.sym} 600 800 0 0 {name=l134 lab=n2b}
C {lab_pin.sym} 640 830 0 0 {name=l135 lab=n2}
C {lab_pin.sym} 640 800 0 0 {name=l136 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MNdrv2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l137 lab=p2}
C {lab_pin.sym} 1020 800 0 0 {name=l138 lab=n2b}
C {lab_pin.sym} 1060 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l140 lab=vss}
T {1.5 pF of switch gates in 0.3 ns} 1100 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 800 0 0 {name=MPdrv2 l=0.13u w=36u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 770 0 0 {name=l141 lab=vddd}
C {lab_pin.sym} 1440 800 0 0 {name=l142 lab=n2b}
C {lab_pin.sym} 1480 830 0 0 {name=l143 lab=p2}
C {lab_pin.sym} 1480 800 0 0 {name=l144 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 800 0 0 {name=MNdrv2b l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 0 {name=l145 lab=p2b}
C {lab_pin.sym} 1860 800 0 0 {name=l146 lab=n2}
C {lab_pin.sym} 1900 830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1900 800 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 800 0 0 {name=MPdrv2b l=0.13u w=36u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l149 lab=vddd}
C {lab_pin.sym} 2280 800 0 0 {name=l150 lab=n2}
C {lab_pin.sym} 2320 830 0 0 {name=l151 lab=p2b}
C {lab_pin.sym} 2320 800 0 0 {name=l152 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 800 0 0 {name=MNdly2c l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 770 0 0 {name=l153 lab=n2c}
C {lab_pin.sym} 2700 800 0 0 {name=l154 lab=n2}
C {lab_pin.sym} 2740 830 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2740 800 0 0 {name=l156 lab=vss}
T {long L sets the 0.3 ns delayed-phase offset} 2780 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 800 0 0 {name=MPdly2c l=0.25u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 770 0 0 {name=l157 lab=vddd}
C {lab_pin.sym} 3120 800 0 0 {name=l158 lab=n2}
C {lab_pin.sym} 3160 830 0 0 {name=l159 lab=n2c}
C {lab_pin.sym} 3160 800 0 0 {name=l160 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNdly2e l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l161 lab=n2e}
C {lab_pin.sym} 180 1000 0 0 {name=l162 lab=n2c}
C {lab_pin.sym} 220 1030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l164 lab=vss}
T {also drives the delayed complement} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=MPdly2e l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 0 {name=l165 lab=vddd}
C {lab_pin.sym} 600 1000 0 0 {name=l166 lab=n2c}
C {lab_pin.sym} 640 1030 0 0 {name=l167 lab=n2e}
C {lab_pin.sym} 640 1000 0 0 {name=l168 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MNdly2f l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l169 lab=n2f}
C {lab_pin.sym} 1020 1000 0 0 {name=l170 lab=n2e}
C {lab_pin.sym} 1060 1030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l172 lab=vss}
T {fan-out about 4} 1100 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1000 0 0 {name=MPdly2f l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 970 0 0 {name=l173 lab=vddd}
C {lab_pin.sym} 1440 1000 0 0 {name=l174 lab=n2e}
C {lab_pin.sym} 1480 1030 0 0 {name=l175 lab=n2f}
C {lab_pin.sym} 1480 1000 0 0 {name=l176 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1000 0 0 {name=MNdrv2d l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 970 0 0 {name=l177 lab=p2d}
C {lab_pin.sym} 1860 1000 0 0 {name=l178 lab=n2f}
C {lab_pin.sym} 1900 1030 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1900 1000 0 0 {name=l180 lab=vss}
T {1 pF of bottom-plate switch gates} 1940 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=MPdrv2d l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 0 {name=l181 lab=vddd}
C {lab_pin.sym} 2280 1000 0 0 {name=l182 lab=n2f}
C {lab_pin.sym} 2320 1030 0 0 {name=l183 lab=p2d}
C {lab_pin.sym} 2320 1000 0 0 {name=l184 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1000 0 0 {name=MNdrv2db l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 970 0 0 {name=l185 lab=p2db}
C {lab_pin.sym} 2700 1000 0 0 {name=l186 lab=n2e}
C {lab_pin.sym} 2740 1030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2740 1000 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 1000 0 0 {name=MPdrv2db l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 970 0 0 {name=l189 lab=vddd}
C {lab_pin.sym} 3120 1000 0 0 {name=l190 lab=n2e}
C {lab_pin.sym} 3160 1030 0 0 {name=l191 lab=p2db}
C {lab_pin.sym} 3160 1000 0 0 {name=l192 lab=vddd}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=R1 w=0.5u l=32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l193 lab=n1}
C {lab_pin.sym} 200 1230 0 0 {name=l194 lab=rc}
T {with C1 about 4.5 ns, latch 3 ns after p1} 260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1200 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l195 lab=rc}
C {lab_pin.sym} 620 1230 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MNrc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l197 lab=rcb}
C {lab_pin.sym} 1020 1200 0 0 {name=l198 lab=rc}
C {lab_pin.sym} 1060 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l200 lab=vss}
T {small, restores the slow RC edge} 1100 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1200 0 0 {name=MPrc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l201 lab=vddd}
C {lab_pin.sym} 1440 1200 0 0 {name=l202 lab=rc}
C {lab_pin.sym} 1480 1230 0 0 {name=l203 lab=rcb}
C {lab_pin.sym} 1480 1200 0 0 {name=l204 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1200 0 0 {name=MNlatcha l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 0 {name=l205 lab=latch}
C {lab_pin.sym} 1860 1200 0 0 {name=l206 lab=n1b}
C {lab_pin.sym} 1900 1230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1900 1200 0 0 {name=l208 lab=vss}
T {0.3 pF of comparator latch inputs} 1940 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=MNlatchb l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 0 {name=l209 lab=latch}
C {lab_pin.sym} 2280 1200 0 0 {name=l210 lab=rcb}
C {lab_pin.sym} 2320 1230 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2320 1200 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1200 0 0 {name=MPlatcha l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1170 0 0 {name=l213 lab=vddd}
C {lab_pin.sym} 2700 1200 0 0 {name=l214 lab=n1b}
C {lab_pin.sym} 2740 1230 0 0 {name=l215 lab=xlatch}
C {lab_pin.sym} 2740 1200 0 0 {name=l216 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 1200 0 0 {name=MPlatchb l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 1170 0 0 {name=l217 lab=xlatch}
C {lab_pin.sym} 3120 1200 0 0 {name=l218 lab=rcb}
C {lab_pin.sym} 3160 1230 0 0 {name=l219 lab=latch}
C {lab_pin.sym} 3160 1200 0 0 {name=l220 lab=vddd}
C {sg13g2_pr/cap_cpara.sym} 200 1400 0 0 {name=CWn1b model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l221 lab=n1b}
C {lab_pin.sym} 200 1430 0 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 1400 0 0 {name=CWn2b model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l223 lab=n2b}
C {lab_pin.sym} 620 1430 0 0 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1400 0 0 {name=CWn1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 0 {name=l225 lab=n1}
C {lab_pin.sym} 1040 1430 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 1400 0 0 {name=CWn2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=l227 lab=n2}
C {lab_pin.sym} 1460 1430 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 1400 0 0 {name=CWp1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1880 1370 0 0 {name=l229 lab=p1}
C {lab_pin.sym} 1880 1430 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 1400 0 0 {name=CWp1b model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 1370 0 0 {name=l231 lab=p1b}
C {lab_pin.sym} 2300 1430 0 0 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2720 1400 0 0 {name=CWp2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 0 {name=l233 lab=p2}
C {lab_pin.sym} 2720 1430 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3140 1400 0 0 {name=CWp2b model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3140 1370 0 0 {name=l235 lab=p2b}
C {lab_pin.sym} 3140 1430 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1600 0 0 {name=CWp1d model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l237 lab=p1d}
C {lab_pin.sym} 200 1630 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 1600 0 0 {name=CWp1db model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l239 lab=p1db}
C {lab_pin.sym} 620 1630 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1600 0 0 {name=CWp2d model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 0 {name=l241 lab=p2d}
C {lab_pin.sym} 1040 1630 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 1600 0 0 {name=CWp2db model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 0 {name=l243 lab=p2db}
C {lab_pin.sym} 1460 1630 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 1600 0 0 {name=CWlatch model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1880 1570 0 0 {name=l245 lab=latch}
C {lab_pin.sym} 1880 1630 0 0 {name=l246 lab=vss}
