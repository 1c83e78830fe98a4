v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a flip-flop: CKOUT toggles, and stays low one more cycle while y is low} -40 -120 0 0 0.3 0.3 {}
T {ckout buffer: the flip-flop loop sees only its own loads} 2140 -120 0 0 0.3 0.3 {}
T {reset holds a high and b and y low, so the first clock edge after release clears CKOUT} -40 -80 0 0 0.2 0.2 {}
T {the swallow is read at the end of the first low cycle, so modin has two clock cycles} -40 -55 0 0 0.2 0.2 {}
T {div23 with its reset flipped, for cells 3 to 6 of the divider, so that the chain leaves reset four VCO cycles into its count} -40 -30 0 0 0.2 0.2 {}
T {wide: s1a charges within a 45% clock low at slow_cold} 210 85 0 0 0.2 0.2 {}
T {clock pmos next to s1a: inner nodes cannot charge it while the clock is high} 210 185 0 0 0.2 0.2 {}
T {y low blocks the toggle: the swallowed cycle} 695 335 0 0 0.2 0.2 {}
T {clock nmos at the bottom: on top it shared charge with s2a, which sagged at slow_cold} 695 435 0 0 0.2 0.2 {}
T {a must rise within the clock high} 1660 40 0 0 0.2 0.2 {}
T {clock nmos next to a} 1660 235 0 0 0.2 0.2 {}
T {holds a high while the clock rests low (cell 3)} 1860 45 0 0 0.2 0.2 {}
T {s2a low while the clock rests high (cells 4 to 6), which keeps a high} 695 470 0 0 0.2 0.2 {}
T {drives the next cell clock, about 15 fF} 2760 45 0 0 0.2 0.2 {}
T {y latch: low for b & modin & p, read while the clock is low, held while it is high} -40 600 0 0 0.3 0.3 {}
T {b latch: a delayed one clock, high for the first low cycle of CKOUT} 910 600 0 0 0.3 0.3 {}
T {modout = b & modin} 1940 600 0 0 0.3 0.3 {}
T {wide: in series with every y pull-up} 310 785 0 0 0.2 0.2 {}
T {alone after a swallow: y recharges in one clock low} 140 1005 0 0 0.2 0.2 {}
T {clock pmos next to y: y holds while the clock is high} 310 1045 0 0 0.2 0.2 {}
T {modin arrives last, next to y} 140 1225 0 0 0.2 0.2 {}
T {reset holds y low} 610 1195 0 0 0.2 0.2 {}
T {wide: b rises between the fall of a and the next clock low} 1160 785 0 0 0.2 0.2 {}
T {a next to b: n9 cannot charge b when s1a falls} 1160 885 0 0 0.2 0.2 {}
T {clock next to b: b discharging does not pull s1a down} 1160 1035 0 0 0.2 0.2 {}
T {wide: b must be low before s1a falls} 1160 1135 0 0 0.2 0.2 {}
T {reset clamp} 1560 1075 0 0 0.2 0.2 {}
T {b arrives last, next to mob} 2210 1075 0 0 0.2 0.2 {}
T {drives the previous cell y latch and nand} 2670 785 0 0 0.2 0.2 {}
C {ipin.sym} -40 200 0 0 {name=p1 lab=CKIN}
C {ipin.sym} -40 1180 0 0 {name=p2 lab=MODIN}
C {ipin.sym} -40 1380 0 0 {name=p3 lab=P}
C {opin.sym} 2890 160 0 0 {name=p4 lab=CKOUT}
C {opin.sym} 2760 880 0 0 {name=p5 lab=MODOUT}
C {ipin.sym} -40 800 0 0 {name=p6 lab=RST}
C {ipin.sym} 1690 100 0 0 {name=p9 lab=RSTB}
C {iopin.sym} -40 0 0 0 {name=p7 lab=VDD}
C {iopin.sym} -40 520 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=MA3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MA5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MA6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MA7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 100 0 0 {name=MA8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 220 0 0 {name=MA9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 320 0 0 {name=MA10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 100 0 0 {name=MA11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 320 0 0 {name=MA12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1850 220 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 220 0 0 {name=MI1N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 100 0 0 {name=MI2P l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 220 0 0 {name=MI2N l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2790 220 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MY1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 920 0 0 {name=MY2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 920 0 0 {name=MY3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 920 0 0 {name=MY4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1060 0 0 {name=MY5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1180 0 0 {name=MY6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1280 0 0 {name=MY7 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1380 0 0 {name=MY8 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1180 0 0 {name=MY9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 800 0 0 {name=MB1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 900 0 0 {name=MB2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1020 0 0 {name=MB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1120 0 0 {name=MB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1020 0 0 {name=MB5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1600 1020 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MM1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 800 0 0 {name=MM2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=MM3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1060 0 0 {name=MM4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 800 0 0 {name=MM5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 960 0 0 {name=MM6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2680 960 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
N -40 0 120 0 {lab=VDD}
N 120 0 620 0 {lab=VDD}
N 620 0 1170 0 {lab=VDD}
N 1170 0 1770 0 {lab=VDD}
N 1770 0 2220 0 {lab=VDD}
N 2220 0 2570 0 {lab=VDD}
N -40 520 120 520 {lab=VSS}
N 120 520 620 520 {lab=VSS}
N 620 520 1170 520 {lab=VSS}
N 1170 520 1850 520 {lab=VSS}
N 1850 520 2220 520 {lab=VSS}
N 2220 520 2570 520 {lab=VSS}
N 2570 520 2790 520 {lab=VSS}
N 120 0 120 70 {lab=VDD}
N 120 130 120 170 {lab=#net1}
N 120 230 120 270 {lab=s1a}
N 120 270 120 310 {lab=s1a}
N 120 370 120 520 {lab=VSS}
N 80 100 40 100 {lab=a}
N 80 340 40 340 {lab=a}
N -40 200 80 200 {lab=CKIN}
N 120 270 240 270 {lab=s1a}
N 240 270 540 270 {lab=s1a}
N 540 270 540 220 {lab=s1a}
N 540 220 580 220 {lab=s1a}
N 620 0 620 70 {lab=VDD}
N 620 130 620 160 {lab=#net2}
N 620 160 620 190 {lab=#net2}
N 620 250 620 290 {lab=#net3}
N 620 350 620 370 {lab=#net4}
N 620 370 620 390 {lab=#net4}
N 620 450 620 520 {lab=VSS}
N 580 100 550 100 {lab=CKIN}
N 580 320 550 320 {lab=y}
N 580 420 550 420 {lab=CKIN}
N 1170 0 1170 70 {lab=VDD}
N 1170 130 1170 160 {lab=a}
N 1170 160 1170 190 {lab=a}
N 1170 250 1170 290 {lab=#net5}
N 1170 350 1170 520 {lab=VSS}
N 620 160 930 160 {lab=#net2}
N 930 160 1070 160 {lab=#net2}
N 1070 100 1070 160 {lab=#net2}
N 1070 160 1070 320 {lab=#net2}
N 1070 100 1130 100 {lab=#net2}
N 1070 320 1130 320 {lab=#net2}
N 1130 220 1110 220 {lab=CKIN}
N 1170 160 1670 160 {lab=a}
N 1670 160 1770 160 {lab=a}
N 1770 130 1770 160 {lab=a}
N 1770 0 1770 70 {lab=VDD}
N 1690 100 1730 100 {lab=RSTB}
N 930 160 930 290 {lab=#net2}
N 930 350 930 370 {lab=#net4}
N 930 370 620 370 {lab=#net4}
N 890 320 870 320 {lab=RST}
N 1770 160 1850 160 {lab=a}
N 1850 160 1850 190 {lab=a}
N 1850 250 1850 520 {lab=VSS}
N 1850 160 2160 160 {lab=a}
N 2160 100 2160 160 {lab=a}
N 2160 160 2160 220 {lab=a}
N 2160 100 2180 100 {lab=a}
N 2160 220 2180 220 {lab=a}
N 2220 0 2220 70 {lab=VDD}
N 2220 130 2220 160 {lab=#net6}
N 2220 160 2220 190 {lab=#net6}
N 2220 250 2220 520 {lab=VSS}
N 2220 160 2510 160 {lab=#net6}
N 2510 100 2510 160 {lab=#net6}
N 2510 160 2510 220 {lab=#net6}
N 2510 100 2530 100 {lab=#net6}
N 2510 220 2530 220 {lab=#net6}
N 2570 0 2570 70 {lab=VDD}
N 2570 130 2570 160 {lab=CKOUT}
N 2570 160 2570 190 {lab=CKOUT}
N 2570 250 2570 520 {lab=VSS}
N 2570 160 2790 160 {lab=CKOUT}
N 2790 160 2890 160 {lab=CKOUT}
N 2790 160 2790 190 {lab=CKOUT}
N 2790 250 2790 520 {lab=VSS}
N -40 700 120 700 {lab=VDD}
N 120 700 1070 700 {lab=VDD}
N 1070 700 2020 700 {lab=VDD}
N 2020 700 2300 700 {lab=VDD}
N 2300 700 2580 700 {lab=VDD}
N -40 1460 120 1460 {lab=VSS}
N 120 1460 420 1460 {lab=VSS}
N 420 1460 1070 1460 {lab=VSS}
N 1070 1460 1520 1460 {lab=VSS}
N 1520 1460 1600 1460 {lab=VSS}
N 1600 1460 2020 1460 {lab=VSS}
N 2020 1460 2580 1460 {lab=VSS}
N 2580 1460 2680 1460 {lab=VSS}
N 120 700 120 770 {lab=VDD}
N -40 800 80 800 {lab=RST}
N 120 830 120 860 {lab=#net7}
N 120 860 120 890 {lab=#net7}
N 120 860 400 860 {lab=#net7}
N 400 860 680 860 {lab=#net7}
N 400 860 400 890 {lab=#net7}
N 680 860 680 890 {lab=#net7}
N 120 980 400 980 {lab=#net8}
N 400 980 680 980 {lab=#net8}
N 400 950 400 980 {lab=#net8}
N 680 950 680 980 {lab=#net8}
N 80 920 50 920 {lab=b}
N 360 920 330 920 {lab=MODIN}
N 640 920 610 920 {lab=P}
N 120 950 120 980 {lab=#net8}
N 120 980 120 1030 {lab=#net8}
N 80 1060 50 1060 {lab=CKIN}
N 120 1090 120 1120 {lab=y}
N 120 1120 120 1150 {lab=y}
N 120 1210 120 1250 {lab=#net9}
N 120 1310 120 1350 {lab=#net10}
N 120 1410 120 1460 {lab=VSS}
N -40 1180 80 1180 {lab=MODIN}
N 80 1280 50 1280 {lab=b}
N -40 1380 80 1380 {lab=P}
N 120 1120 320 1120 {lab=y}
N 320 1120 420 1120 {lab=y}
N 420 1120 420 1150 {lab=y}
N 420 1210 420 1460 {lab=VSS}
N 380 1180 350 1180 {lab=RST}
N 1070 700 1070 770 {lab=VDD}
N 1070 830 1070 870 {lab=#net11}
N 1070 930 1070 960 {lab=b}
N 1070 960 1070 990 {lab=b}
N 1070 1050 1070 1090 {lab=#net12}
N 1070 1150 1070 1460 {lab=VSS}
N 1030 800 990 800 {lab=s1a}
N 990 800 950 800 {lab=s1a}
N 950 800 950 1120 {lab=s1a}
N 950 1120 1030 1120 {lab=s1a}
N 1030 900 1010 900 {lab=a}
N 1030 1020 1010 1020 {lab=CKIN}
N 1070 960 1170 960 {lab=b}
N 1170 960 1520 960 {lab=b}
N 1520 960 1520 990 {lab=b}
N 1520 1050 1520 1460 {lab=VSS}
N 1480 1020 1450 1020 {lab=RST}
N 1520 960 1600 960 {lab=b}
N 1600 960 1600 990 {lab=b}
N 1600 1050 1600 1460 {lab=VSS}
N 2020 700 2020 770 {lab=VDD}
N 2300 700 2300 770 {lab=VDD}
N 2020 830 2020 860 {lab=#net13}
N 2020 860 2020 930 {lab=#net13}
N 2020 860 2300 860 {lab=#net13}
N 2300 860 2300 830 {lab=#net13}
N 2020 990 2020 1030 {lab=#net14}
N 2020 1090 2020 1460 {lab=VSS}
N 1600 960 1940 960 {lab=b}
N 1940 800 1940 960 {lab=b}
N 1940 800 1980 800 {lab=b}
N 1940 960 1980 960 {lab=b}
N 2260 800 2230 800 {lab=MODIN}
N 1980 1060 1950 1060 {lab=MODIN}
N 2300 860 2500 860 {lab=#net13}
N 2500 800 2500 860 {lab=#net13}
N 2500 860 2500 960 {lab=#net13}
N 2500 800 2540 800 {lab=#net13}
N 2500 960 2540 960 {lab=#net13}
N 2580 700 2580 770 {lab=VDD}
N 2580 830 2580 880 {lab=MODOUT}
N 2580 880 2580 930 {lab=MODOUT}
N 2580 990 2580 1460 {lab=VSS}
N 2580 880 2680 880 {lab=MODOUT}
N 2680 880 2760 880 {lab=MODOUT}
N 2680 880 2680 930 {lab=MODOUT}
N 2680 990 2680 1460 {lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 340 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 100 0 0 {name=l4 sig_type=std_logic lab=a}
C {lab_pin.sym} 40 340 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_wire.sym} 240 270 0 0 {name=l6 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 620 100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 320 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 420 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 100 0 0 {name=l11 sig_type=std_logic lab=CKIN}
C {lab_pin.sym} 550 320 0 0 {name=l12 sig_type=std_logic lab=y}
C {lab_pin.sym} 550 420 0 0 {name=l13 sig_type=std_logic lab=CKIN}
C {lab_pin.sym} 1170 100 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 220 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 320 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 220 0 0 {name=l17 sig_type=std_logic lab=CKIN}
C {lab_pin.sym} 1770 100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 930 320 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 320 0 0 {name=l20 sig_type=std_logic lab=RST}
C {lab_wire.sym} 1670 160 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 2220 100 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 220 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2570 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2570 220 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 700 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 1460 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 800 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 920 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 920 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 920 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 920 0 0 {name=l32 sig_type=std_logic lab=b}
C {lab_pin.sym} 330 920 0 0 {name=l33 sig_type=std_logic lab=MODIN}
C {lab_pin.sym} 610 920 0 0 {name=l34 sig_type=std_logic lab=P}
C {lab_pin.sym} 120 1060 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 1060 0 0 {name=l36 sig_type=std_logic lab=CKIN}
C {lab_pin.sym} 120 1180 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1280 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1380 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 1280 0 0 {name=l40 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 1180 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 1180 0 0 {name=l42 sig_type=std_logic lab=RST}
C {lab_wire.sym} 320 1120 0 0 {name=l43 sig_type=std_logic lab=y}
C {lab_pin.sym} 1070 800 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 900 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 1020 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 1120 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 990 800 0 0 {name=l48 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1010 900 0 0 {name=l49 sig_type=std_logic lab=a}
C {lab_pin.sym} 1010 1020 0 0 {name=l50 sig_type=std_logic lab=CKIN}
C {lab_pin.sym} 1520 1020 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 1020 0 0 {name=l52 sig_type=std_logic lab=RST}
C {lab_wire.sym} 1170 960 0 0 {name=l53 sig_type=std_logic lab=b}
C {lab_pin.sym} 2020 800 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2300 800 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 960 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1060 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2230 800 0 0 {name=l58 sig_type=std_logic lab=MODIN}
C {lab_pin.sym} 1950 1060 0 0 {name=l59 sig_type=std_logic lab=MODIN}
C {lab_pin.sym} 2580 800 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 960 0 1 {name=l61 sig_type=std_logic lab=VSS}
