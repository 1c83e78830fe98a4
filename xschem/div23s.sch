v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a flip-flop: CKOUT toggles, and stays low one more cycle while y is low} 0 -150 0 0 0.3 0.3 {}
T {ckout buffer: the flip-flop loop sees only its own loads} 1200 -150 0 0 0.3 0.3 {}
T {y latch: low for b & modin & p, read while the clock is low, held while it is high} 0 1050 0 0 0.3 0.3 {}
T {b latch: a delayed one clock, high for the first low cycle of CKOUT} 1200 1050 0 0 0.3 0.3 {}
T {modout = b & modin} 1200 2250 0 0 0.3 0.3 {}
T {reset holds a high and b and y low, so the first clock edge after release clears CKOUT} -400 -600 0 0 0.2 0.2 {}
T {div23 with its reset flipped, for cells 3 to 6 of the divider, so that the chain leaves reset four VCO cycles into its count} -400 -520 0 0 0.2 0.2 {}
T {the swallow is read at the end of the first low cycle, so modin has two clock cycles} -400 -560 0 0 0.2 0.2 {}
T {clock pmos next to s1a: inner nodes cannot charge it while the clock is high} 40 140 0 0 0.2 0.2 {}
T {wide: s1a charges within a 45% clock low at slow_cold} 40 -60 0 0 0.2 0.2 {}
T {y low blocks the toggle: the swallowed cycle} 340 340 0 0 0.2 0.2 {}
T {clock nmos at the bottom: on top it shared charge with s2a, which sagged at slow_cold} 340 540 0 0 0.2 0.2 {}
T {a must rise within the clock high} 640 -60 0 0 0.2 0.2 {}
T {clock nmos next to a} 640 140 0 0 0.2 0.2 {}
T {holds a high while the clock rests low (cell 3)} 940 140 0 0 0.2 0.2 {}
T {s2a low while the clock rests high (cells 4 to 6), which keeps a high} 940 340 0 0 0.2 0.2 {}
T {drives the next cell clock, about 15 fF} 1540 -60 0 0 0.2 0.2 {}
T {wide: in series with every y pull-up} 40 1140 0 0 0.2 0.2 {}
T {alone after a swallow: y recharges in one clock low} 40 1340 0 0 0.2 0.2 {}
T {clock pmos next to y: y holds while the clock is high} 40 1540 0 0 0.2 0.2 {}
T {modin arrives last, next to y} 40 1740 0 0 0.2 0.2 {}
T {reset holds y low} 340 1740 0 0 0.2 0.2 {}
T {wide: b rises between the fall of a and the next clock low} 1240 1140 0 0 0.2 0.2 {}
T {a next to b: n9 cannot charge b when s1a falls} 1240 1340 0 0 0.2 0.2 {}
T {clock next to b: b discharging does not pull s1a down} 1240 1540 0 0 0.2 0.2 {}
T {wide: b must be low before s1a falls} 1240 1740 0 0 0.2 0.2 {}
T {reset clamp} 1540 1540 0 0 0.2 0.2 {}
T {b arrives last, next to mob} 1240 2540 0 0 0.2 0.2 {}
T {drives the previous cell y latch and nand} 1840 2340 0 0 0.2 0.2 {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=CKIN}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=MODIN}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=P}
C {opin.sym} -200 -800 0 0 {name=p4 lab=CKOUT}
C {opin.sym} -200 -760 0 0 {name=p5 lab=MODOUT}
C {ipin.sym} -400 -680 0 0 {name=p6 lab=RST}
C {ipin.sym} -400 -640 0 0 {name=p9 lab=RSTB}
C {iopin.sym} -200 -720 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -680 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=CKIN}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=s1a}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MA3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=s1a}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=CKIN}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=s2a}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MA5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=s2a}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=s1a}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MA6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=y}
C {lab_pin.sym} 320 430 0 0 {name=l23 lab=n3}
C {lab_pin.sym} 320 400 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MA7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l25 lab=n3}
C {lab_pin.sym} 280 600 0 0 {name=l26 lab=CKIN}
C {lab_pin.sym} 320 630 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MA8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=s2a}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=a}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MA9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=a}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=CKIN}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=n4}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MA10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l37 lab=n4}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=s2a}
C {lab_pin.sym} 620 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MA11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=RSTB}
C {lab_pin.sym} 920 230 0 0 {name=l43 lab=a}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MA12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l149 lab=s2a}
C {lab_pin.sym} 880 400 0 0 {name=l150 lab=RST}
C {lab_pin.sym} 920 430 0 0 {name=l151 lab=n3}
C {lab_pin.sym} 920 400 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=a}
C {lab_pin.sym} 1220 30 0 0 {name=l47 lab=ab}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MI1N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=ab}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=a}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MI2P l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l54 lab=ab}
C {lab_pin.sym} 1520 30 0 0 {name=l55 lab=CKOUT}
C {lab_pin.sym} 1520 0 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MI2N l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l57 lab=CKOUT}
C {lab_pin.sym} 1480 200 0 0 {name=l58 lab=ab}
C {lab_pin.sym} 1520 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MY1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=RST}
C {lab_pin.sym} 20 1230 0 0 {name=l63 lab=n5}
C {lab_pin.sym} 20 1200 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MY2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l65 lab=n5}
C {lab_pin.sym} -20 1400 0 0 {name=l66 lab=b}
C {lab_pin.sym} 20 1430 0 0 {name=l67 lab=n6}
C {lab_pin.sym} 20 1400 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MY3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l69 lab=n5}
C {lab_pin.sym} 280 1400 0 0 {name=l70 lab=MODIN}
C {lab_pin.sym} 320 1430 0 0 {name=l71 lab=n6}
C {lab_pin.sym} 320 1400 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MY4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l73 lab=n5}
C {lab_pin.sym} 580 1400 0 0 {name=l74 lab=P}
C {lab_pin.sym} 620 1430 0 0 {name=l75 lab=n6}
C {lab_pin.sym} 620 1400 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MY5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l77 lab=n6}
C {lab_pin.sym} -20 1600 0 0 {name=l78 lab=CKIN}
C {lab_pin.sym} 20 1630 0 0 {name=l79 lab=y}
C {lab_pin.sym} 20 1600 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MY6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l81 lab=y}
C {lab_pin.sym} -20 1800 0 0 {name=l82 lab=MODIN}
C {lab_pin.sym} 20 1830 0 0 {name=l83 lab=n7}
C {lab_pin.sym} 20 1800 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MY7 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l85 lab=n7}
C {lab_pin.sym} -20 2000 0 0 {name=l86 lab=b}
C {lab_pin.sym} 20 2030 0 0 {name=l87 lab=n8}
C {lab_pin.sym} 20 2000 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MY8 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l89 lab=n8}
C {lab_pin.sym} -20 2200 0 0 {name=l90 lab=P}
C {lab_pin.sym} 20 2230 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MY9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l93 lab=y}
C {lab_pin.sym} 280 1800 0 0 {name=l94 lab=RST}
C {lab_pin.sym} 320 1830 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 320 1800 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MB1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l98 lab=s1a}
C {lab_pin.sym} 1220 1230 0 0 {name=l99 lab=n9}
C {lab_pin.sym} 1220 1200 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MB2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l101 lab=n9}
C {lab_pin.sym} 1180 1400 0 0 {name=l102 lab=a}
C {lab_pin.sym} 1220 1430 0 0 {name=l103 lab=b}
C {lab_pin.sym} 1220 1400 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l105 lab=b}
C {lab_pin.sym} 1180 1600 0 0 {name=l106 lab=CKIN}
C {lab_pin.sym} 1220 1630 0 0 {name=l107 lab=n10}
C {lab_pin.sym} 1220 1600 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l109 lab=n10}
C {lab_pin.sym} 1180 1800 0 0 {name=l110 lab=s1a}
C {lab_pin.sym} 1220 1830 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MB5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l113 lab=b}
C {lab_pin.sym} 1480 1600 0 0 {name=l114 lab=RST}
C {lab_pin.sym} 1520 1630 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1520 1600 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MM1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1180 2400 0 0 {name=l118 lab=b}
C {lab_pin.sym} 1220 2430 0 0 {name=l119 lab=mob}
C {lab_pin.sym} 1220 2400 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MM2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1480 2400 0 0 {name=l122 lab=MODIN}
C {lab_pin.sym} 1520 2430 0 0 {name=l123 lab=mob}
C {lab_pin.sym} 1520 2400 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MM3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l125 lab=mob}
C {lab_pin.sym} 1180 2600 0 0 {name=l126 lab=b}
C {lab_pin.sym} 1220 2630 0 0 {name=l127 lab=n11}
C {lab_pin.sym} 1220 2600 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MM4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l129 lab=n11}
C {lab_pin.sym} 1180 2800 0 0 {name=l130 lab=MODIN}
C {lab_pin.sym} 1220 2830 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1220 2800 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=MM5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1780 2400 0 0 {name=l134 lab=mob}
C {lab_pin.sym} 1820 2430 0 0 {name=l135 lab=MODOUT}
C {lab_pin.sym} 1820 2400 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2600 0 0 {name=MM6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l137 lab=MODOUT}
C {lab_pin.sym} 1780 2600 0 0 {name=l138 lab=mob}
C {lab_pin.sym} 1820 2630 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1820 2600 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1950 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1950 -30 0 0 {name=l141 lab=CKOUT}
C {lab_pin.sym} 1950 30 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2250 2400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2250 2370 0 0 {name=l143 lab=MODOUT}
C {lab_pin.sym} 2250 2430 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1950 1600 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1950 1570 0 0 {name=l145 lab=b}
C {lab_pin.sym} 1950 1630 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1050 400 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 370 0 0 {name=l147 lab=a}
C {lab_pin.sym} 1050 430 0 0 {name=l148 lab=VSS}
