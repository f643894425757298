v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch : switched-capacitor StrongARM comparator with SR latch
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 60 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 150 0 0 {name=p6 lab=latch}
C {ipin.sym} -400 180 0 0 {name=p7 lab=p1}
C {ipin.sym} -400 210 0 0 {name=p8 lab=p1b}
C {ipin.sym} -400 240 0 0 {name=p9 lab=p2}
C {ipin.sym} -400 270 0 0 {name=p10 lab=p2b}
C {opin.sym} -250 0 0 0 {name=p11 lab=q}
C {opin.sym} -250 30 0 0 {name=p12 lab=qb}
C {iopin.sym} -250 90 0 0 {name=p13 lab=vddd}
C {iopin.sym} -250 120 0 0 {name=p14 lab=vss}
T {Input sampling: inputs and crossed refs on p1, plates to vcm on p2} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MIA l=0.45u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=ba}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=p1}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
T {2u/0.45u: mid-rail TG, settles 50 fF well inside 3 ns} 140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MJA l=0.45u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=ba}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=p1b}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vddd}
C {sg13g2_pr/cap_cmim.sym} 400 80 0 0 {name=CA model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 50 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 400 110 0 0 {name=l10 lab=ba}
T {50 fF, X2 sees about 35 fF in series with the rest} 420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=MSA l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l11 lab=ba}
C {lab_pin.sym} 80 250 0 0 {name=l12 lab=p2}
C {lab_pin.sym} 120 280 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} 120 250 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 250 0 0 {name=MKA l=0.45u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l15 lab=ba}
C {lab_pin.sym} 200 250 0 0 {name=l16 lab=p2b}
C {lab_pin.sym} 240 280 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 240 250 0 0 {name=l18 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MIB l=0.45u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l19 lab=bb}
C {lab_pin.sym} 480 0 0 0 {name=l20 lab=p1}
C {lab_pin.sym} 520 30 0 0 {name=l21 lab=refn}
C {lab_pin.sym} 520 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MJB l=0.45u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l23 lab=bb}
C {lab_pin.sym} 600 0 0 0 {name=l24 lab=p1b}
C {lab_pin.sym} 640 30 0 0 {name=l25 lab=refn}
C {lab_pin.sym} 640 0 0 0 {name=l26 lab=vddd}
C {sg13g2_pr/cap_cmim.sym} 800 80 0 0 {name=CB model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 50 0 0 {name=l27 lab=gp}
C {lab_pin.sym} 800 110 0 0 {name=l28 lab=bb}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MSB l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l29 lab=bb}
C {lab_pin.sym} 480 250 0 0 {name=l30 lab=p2}
C {lab_pin.sym} 520 280 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 520 250 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 250 0 0 {name=MKB l=0.45u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 220 0 0 {name=l33 lab=bb}
C {lab_pin.sym} 600 250 0 0 {name=l34 lab=p2b}
C {lab_pin.sym} 640 280 0 0 {name=l35 lab=vcm}
C {lab_pin.sym} 640 250 0 0 {name=l36 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MIC l=0.45u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=bc}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 920 30 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MJC l=0.45u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l41 lab=bc}
C {lab_pin.sym} 1000 0 0 0 {name=l42 lab=p1b}
C {lab_pin.sym} 1040 30 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 1040 0 0 0 {name=l44 lab=vddd}
C {sg13g2_pr/cap_cmim.sym} 1200 80 0 0 {name=CC model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 50 0 0 {name=l45 lab=gn}
C {lab_pin.sym} 1200 110 0 0 {name=l46 lab=bc}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MSC l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l47 lab=bc}
C {lab_pin.sym} 880 250 0 0 {name=l48 lab=p2}
C {lab_pin.sym} 920 280 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 920 250 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 250 0 0 {name=MKC l=0.45u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 220 0 0 {name=l51 lab=bc}
C {lab_pin.sym} 1000 250 0 0 {name=l52 lab=p2b}
C {lab_pin.sym} 1040 280 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} 1040 250 0 0 {name=l54 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MID l=0.45u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l55 lab=bd}
C {lab_pin.sym} 1280 0 0 0 {name=l56 lab=p1}
C {lab_pin.sym} 1320 30 0 0 {name=l57 lab=refp}
C {lab_pin.sym} 1320 0 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 0 0 0 {name=MJD l=0.45u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l59 lab=bd}
C {lab_pin.sym} 1400 0 0 0 {name=l60 lab=p1b}
C {lab_pin.sym} 1440 30 0 0 {name=l61 lab=refp}
C {lab_pin.sym} 1440 0 0 0 {name=l62 lab=vddd}
C {sg13g2_pr/cap_cmim.sym} 1600 80 0 0 {name=CD model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 50 0 0 {name=l63 lab=gn}
C {lab_pin.sym} 1600 110 0 0 {name=l64 lab=bd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=MSD l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=l65 lab=bd}
C {lab_pin.sym} 1280 250 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 1320 280 0 0 {name=l67 lab=vcm}
C {lab_pin.sym} 1320 250 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 250 0 0 {name=MKD l=0.45u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 220 0 0 {name=l69 lab=bd}
C {lab_pin.sym} 1400 250 0 0 {name=l70 lab=p2b}
C {lab_pin.sym} 1440 280 0 0 {name=l71 lab=vcm}
C {lab_pin.sym} 1440 250 0 0 {name=l72 lab=vddd}
T {Each top plate sees one source near refp and one near refn, so the latch kick settles alike on both sides.} 0 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 250 0 0 {name=MTP l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 220 0 0 {name=l73 lab=gp}
C {lab_pin.sym} 1680 250 0 0 {name=l74 lab=p2}
C {lab_pin.sym} 1720 280 0 0 {name=l75 lab=vcm}
C {lab_pin.sym} 1720 250 0 0 {name=l76 lab=vss}
T {small reset switch keeps charge injection low} 1740 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 250 0 0 {name=MUP l=0.45u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 220 0 0 {name=l77 lab=gp}
C {lab_pin.sym} 1800 250 0 0 {name=l78 lab=p2b}
C {lab_pin.sym} 1840 280 0 0 {name=l79 lab=vcm}
C {lab_pin.sym} 1840 250 0 0 {name=l80 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MTN l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l81 lab=gn}
C {lab_pin.sym} 1980 250 0 0 {name=l82 lab=p2}
C {lab_pin.sym} 2020 280 0 0 {name=l83 lab=vcm}
C {lab_pin.sym} 2020 250 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 250 0 0 {name=MUN l=0.45u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 220 0 0 {name=l85 lab=gn}
C {lab_pin.sym} 2100 250 0 0 {name=l86 lab=p2b}
C {lab_pin.sym} 2140 280 0 0 {name=l87 lab=vcm}
C {lab_pin.sym} 2140 250 0 0 {name=l88 lab=vddd}
T {StrongARM latch, PMOS input for its lower Vt mismatch} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=ML l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 0 {name=l89 lab=vddd}
C {lab_pin.sym} 980 350 0 0 {name=l90 lab=latch}
C {lab_pin.sym} 1020 380 0 0 {name=l91 lab=latchb}
C {lab_pin.sym} 1020 350 0 0 {name=l92 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l93 lab=latchb}
C {lab_pin.sym} 980 450 0 0 {name=l94 lab=latch}
C {lab_pin.sym} 1020 480 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 450 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 560 0 0 {name=MTAIL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l97 lab=vddd}
C {lab_pin.sym} 380 560 0 0 {name=l98 lab=latchb}
C {lab_pin.sym} 420 590 0 0 {name=l99 lab=tail}
C {lab_pin.sym} 420 560 0 0 {name=l100 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 0 {name=l101 lab=tail}
C {lab_pin.sym} 180 680 0 0 {name=l102 lab=gp}
C {lab_pin.sym} 220 710 0 0 {name=l103 lab=d1}
C {lab_pin.sym} 220 680 0 0 {name=l104 lab=vddd}
T {8u/1u: sets offset, gate cap comparable to the 100 fF at each top plate} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 680 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 0 {name=l105 lab=tail}
C {lab_pin.sym} 580 680 0 0 {name=l106 lab=gn}
C {lab_pin.sym} 620 710 0 0 {name=l107 lab=d2}
C {lab_pin.sym} 620 680 0 0 {name=l108 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M3 l=0.4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l109 lab=d1}
C {lab_pin.sym} 180 800 0 0 {name=l110 lab=o2}
C {lab_pin.sym} 220 830 0 0 {name=l111 lab=o1}
C {lab_pin.sym} 220 800 0 0 {name=l112 lab=vddd}
T {long cross pairs: their offset is not divided by much input gain} 240 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M4 l=0.4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l113 lab=d2}
C {lab_pin.sym} 580 800 0 0 {name=l114 lab=o1}
C {lab_pin.sym} 620 830 0 0 {name=l115 lab=o2}
C {lab_pin.sym} 620 800 0 0 {name=l116 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 920 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 0 {name=l117 lab=o1}
C {lab_pin.sym} 180 920 0 0 {name=l118 lab=o2}
C {lab_pin.sym} 220 950 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 220 920 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 0 {name=l121 lab=o2}
C {lab_pin.sym} 580 920 0 0 {name=l122 lab=o1}
C {lab_pin.sym} 620 950 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 620 920 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 920 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 890 0 0 {name=l125 lab=o1}
C {lab_pin.sym} 30 920 0 0 {name=l126 lab=latchb}
C {lab_pin.sym} 70 950 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 70 920 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 920 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 890 0 0 {name=l129 lab=o2}
C {lab_pin.sym} 780 920 0 0 {name=l130 lab=latchb}
C {lab_pin.sym} 820 950 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 820 920 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 800 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 770 0 0 {name=l133 lab=d1}
C {lab_pin.sym} 30 800 0 0 {name=l134 lab=latchb}
C {lab_pin.sym} 70 830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 70 800 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l137 lab=d2}
C {lab_pin.sym} 780 800 0 0 {name=l138 lab=latchb}
C {lab_pin.sym} 820 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l140 lab=vss}
T {Output buffers and set-reset latch} 1000 550 0 0 0.3 0.3 {}
T {o2 rises when gp is above gn, so it sets q.} 1000 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 680 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 650 0 0 {name=l141 lab=vddd}
C {lab_pin.sym} 980 680 0 0 {name=l142 lab=o2}
C {lab_pin.sym} 1020 710 0 0 {name=l143 lab=setb}
C {lab_pin.sym} 1020 680 0 0 {name=l144 lab=vddd}
T {buffers keep the latch state off the StrongARM outputs} 1040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l145 lab=setb}
C {lab_pin.sym} 980 800 0 0 {name=l146 lab=o2}
C {lab_pin.sym} 1020 830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 680 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 650 0 0 {name=l149 lab=vddd}
C {lab_pin.sym} 1100 680 0 0 {name=l150 lab=o1}
C {lab_pin.sym} 1140 710 0 0 {name=l151 lab=resetb}
C {lab_pin.sym} 1140 680 0 0 {name=l152 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 800 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 770 0 0 {name=l153 lab=resetb}
C {lab_pin.sym} 1100 800 0 0 {name=l154 lab=o1}
C {lab_pin.sym} 1140 830 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1140 800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 680 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 650 0 0 {name=l157 lab=vddd}
C {lab_pin.sym} 1280 680 0 0 {name=l158 lab=setb}
C {lab_pin.sym} 1320 710 0 0 {name=l159 lab=q}
C {lab_pin.sym} 1320 680 0 0 {name=l160 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 680 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 650 0 0 {name=l161 lab=vddd}
C {lab_pin.sym} 1400 680 0 0 {name=l162 lab=qb}
C {lab_pin.sym} 1440 710 0 0 {name=l163 lab=q}
C {lab_pin.sym} 1440 680 0 0 {name=l164 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l165 lab=q}
C {lab_pin.sym} 1280 800 0 0 {name=l166 lab=setb}
C {lab_pin.sym} 1320 830 0 0 {name=l167 lab=n1}
C {lab_pin.sym} 1320 800 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l169 lab=n1}
C {lab_pin.sym} 1280 900 0 0 {name=l170 lab=qb}
C {lab_pin.sym} 1320 930 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1320 900 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 680 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 650 0 0 {name=l173 lab=vddd}
C {lab_pin.sym} 1580 680 0 0 {name=l174 lab=resetb}
C {lab_pin.sym} 1620 710 0 0 {name=l175 lab=qb}
C {lab_pin.sym} 1620 680 0 0 {name=l176 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 680 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 650 0 0 {name=l177 lab=vddd}
C {lab_pin.sym} 1700 680 0 0 {name=l178 lab=q}
C {lab_pin.sym} 1740 710 0 0 {name=l179 lab=qb}
C {lab_pin.sym} 1740 680 0 0 {name=l180 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l181 lab=qb}
C {lab_pin.sym} 1580 800 0 0 {name=l182 lab=resetb}
C {lab_pin.sym} 1620 830 0 0 {name=l183 lab=n2}
C {lab_pin.sym} 1620 800 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l185 lab=n2}
C {lab_pin.sym} 1580 900 0 0 {name=l186 lab=q}
C {lab_pin.sym} 1620 930 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 700 0 0 {name=CQ model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 670 0 0 {name=l189 lab=q}
C {lab_pin.sym} 1900 730 0 0 {name=l190 lab=vss}
T {outputs run to the DAC and control} 1920 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 700 0 0 {name=CQB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l191 lab=qb}
C {lab_pin.sym} 2000 730 0 0 {name=l192 lab=vss}
