v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref gate on always-on vdd: a running REF draws nothing in power-down} -80 -270 0 0 0.3 0.3 {}
T {div gate matches the ref path delay} 500 -270 0 0 0.3 0.3 {}
T {up flip-flop, d tied high} -80 240 0 0 0.3 0.3 {}
T {down flip-flop, d tied high} 620 240 0 0 0.3 0.3 {}
T {reset = (up & dn) | !en, oai21 then rc} -80 742 0 0 0.3 0.3 {}
T {rc sets most of the reset pulse: gate delay alone spreads 2.7:1 over the corners} -80 768 0 0 0.2 0.2 {}
T {reset delay, sets the floor at fast_hot and fast_cold} 270 940 0 0 0.2 0.2 {}
T {up and upb: two inverters against pass gate and inverter, so both cross mid-rail together} -80 1230 0 0 0.3 0.3 {}
T {weak cross-coupled pair pulls the crossing to mid-rail} 420 1260 0 0 0.2 0.2 {}
N -40 -200 40 -200 {lab=VDD}
N 20 -200 20 -170 {lab=VDD}
N 20 -140 40 -140 {lab=VDD}
N 20 -60 40 -60 {lab=VDD}
N 40 -200 40 -60 {lab=VDD}
N 20 -110 20 -90 {lab=#net1}
N 20 -30 20 30 {lab=#net2}
N 140 0 140 30 {lab=#net2}
N 20 0 260 0 {lab=#net2}
N -20 -60 -20 60 {lab=REF}
N -80 0 -20 0 {lab=REF}
N -80 -140 -20 -140 {lab=PD}
N 20 90 20 140 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N 40 60 40 140 {lab=VSS}
N 140 90 140 140 {lab=VSS}
N 140 60 160 60 {lab=VSS}
N 160 60 160 140 {lab=VSS}
N 300 -200 300 -90 {lab=VDDD}
N 300 -60 320 -60 {lab=VDDD}
N 320 -200 320 -60 {lab=VDDD}
N 260 -60 260 60 {lab=#net2}
N 300 -30 300 30 {lab=ckr}
N 300 0 360 0 {lab=ckr}
N 300 90 300 140 {lab=VSS}
N 300 60 320 60 {lab=VSS}
N 320 60 320 140 {lab=VSS}
N 620 -200 620 -170 {lab=VDDD}
N 620 -140 640 -140 {lab=VDDD}
N 620 -60 640 -60 {lab=VDDD}
N 640 -200 640 -60 {lab=VDDD}
N 620 -110 620 -90 {lab=#net3}
N 620 -30 620 30 {lab=#net4}
N 740 0 740 30 {lab=#net4}
N 620 0 860 0 {lab=#net4}
N 580 -60 580 60 {lab=DIV}
N 520 0 580 0 {lab=DIV}
N 620 90 620 140 {lab=VSS}
N 620 60 640 60 {lab=VSS}
N 640 60 640 140 {lab=VSS}
N 740 90 740 140 {lab=VSS}
N 740 60 760 60 {lab=VSS}
N 760 60 760 140 {lab=VSS}
N 700 60 700 140 {lab=VSS}
N 900 -200 900 -90 {lab=VDDD}
N 900 -60 920 -60 {lab=VDDD}
N 920 -200 920 -60 {lab=VDDD}
N 860 -60 860 60 {lab=#net4}
N 900 -30 900 30 {lab=ckd}
N 900 0 960 0 {lab=ckd}
N 900 90 900 140 {lab=VSS}
N 900 60 920 60 {lab=VSS}
N 920 60 920 140 {lab=VSS}
N 260 -200 920 -200 {lab=VDDD}
N -40 140 920 140 {lab=VSS}
C {ipin.sym} -80 0 0 0 {name=p1 lab=REF}
C {ipin.sym} 520 0 0 0 {name=p2 lab=DIV}
C {ipin.sym} -80 1140 0 0 {name=p3 lab=EN}
C {ipin.sym} -80 -140 0 0 {name=p4 lab=PD}
C {opin.sym} 360 1500 0 0 {name=p5 lab=UP}
C {opin.sym} 360 1900 0 0 {name=p6 lab=UPB}
C {opin.sym} 1060 1500 0 0 {name=p7 lab=DN}
C {opin.sym} 1060 1900 0 0 {name=p8 lab=DNB}
C {iopin.sym} -40 -200 0 1 {name=p9 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=MG4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 60 0 0 {name=l1 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -60 0 0 {name=MG9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=MG10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 0 0 1 {name=l2 lab=ckr}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=MG5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -140 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MG6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MG7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=MG8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -60 0 0 {name=MG11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=MG12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 0 0 1 {name=l4 lab=ckd}
C {iopin.sym} 260 -200 0 1 {name=p10 lab=VDDD}
C {iopin.sym} -40 140 0 1 {name=p11 lab=VSS}
N -40 300 420 300 {lab=VDDD}
N -40 720 420 720 {lab=VSS}
N 20 300 20 330 {lab=VDDD}
N 20 360 40 360 {lab=VDDD}
N 20 440 40 440 {lab=VDDD}
N 40 300 40 440 {lab=VDDD}
N 20 390 20 410 {lab=#net5}
N 20 470 20 530 {lab=#net6}
N 20 590 20 720 {lab=VSS}
N 20 560 40 560 {lab=VSS}
N 40 560 40 720 {lab=VSS}
N 20 500 140 500 {lab=#net6}
N 140 440 140 640 {lab=#net6}
N 140 440 220 440 {lab=#net6}
N 140 640 220 640 {lab=#net6}
N 260 300 260 410 {lab=VDDD}
N 260 440 280 440 {lab=VDDD}
N 280 300 280 440 {lab=VDDD}
N 260 470 260 530 {lab=yu}
N 260 590 260 610 {lab=#net7}
N 260 670 260 720 {lab=VSS}
N 260 560 280 560 {lab=VSS}
N 260 640 280 640 {lab=VSS}
N 280 560 280 720 {lab=VSS}
N 260 500 320 500 {lab=yu}
N 320 500 360 500 {lab=yu}
N 400 300 400 410 {lab=VDDD}
N 400 440 420 440 {lab=VDDD}
N 420 300 420 440 {lab=VDDD}
N 360 440 360 560 {lab=yu}
N 400 470 400 530 {lab=qu}
N 400 590 400 720 {lab=VSS}
N 400 560 420 560 {lab=VSS}
N 420 560 420 720 {lab=VSS}
N 400 500 460 500 {lab=qu}
C {lab_pin.sym} -40 300 0 0 {name=l10 lab=VDDD}
C {lab_pin.sym} -40 720 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MU1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MU2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MU3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l12 lab=rst}
C {lab_pin.sym} -20 440 0 0 {name=l13 lab=ckr}
C {lab_pin.sym} -20 560 0 0 {name=l14 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 440 0 0 {name=MU4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 560 0 0 {name=MU5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 640 0 0 {name=MU6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 560 0 0 {name=l15 lab=ckr}
C {lab_pin.sym} 320 500 0 0 {name=l16 lab=yu}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 440 0 0 {name=MU7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 560 0 0 {name=MU8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 500 0 1 {name=l17 lab=qu}
N 660 300 1120 300 {lab=VDDD}
N 660 720 1120 720 {lab=VSS}
N 720 300 720 330 {lab=VDDD}
N 720 360 740 360 {lab=VDDD}
N 720 440 740 440 {lab=VDDD}
N 740 300 740 440 {lab=VDDD}
N 720 390 720 410 {lab=#net8}
N 720 470 720 530 {lab=#net9}
N 720 590 720 720 {lab=VSS}
N 720 560 740 560 {lab=VSS}
N 740 560 740 720 {lab=VSS}
N 720 500 840 500 {lab=#net9}
N 840 440 840 640 {lab=#net9}
N 840 440 920 440 {lab=#net9}
N 840 640 920 640 {lab=#net9}
N 960 300 960 410 {lab=VDDD}
N 960 440 980 440 {lab=VDDD}
N 980 300 980 440 {lab=VDDD}
N 960 470 960 530 {lab=yd}
N 960 590 960 610 {lab=#net10}
N 960 670 960 720 {lab=VSS}
N 960 560 980 560 {lab=VSS}
N 960 640 980 640 {lab=VSS}
N 980 560 980 720 {lab=VSS}
N 960 500 1020 500 {lab=yd}
N 1020 500 1060 500 {lab=yd}
N 1100 300 1100 410 {lab=VDDD}
N 1100 440 1120 440 {lab=VDDD}
N 1120 300 1120 440 {lab=VDDD}
N 1060 440 1060 560 {lab=yd}
N 1100 470 1100 530 {lab=qd}
N 1100 590 1100 720 {lab=VSS}
N 1100 560 1120 560 {lab=VSS}
N 1120 560 1120 720 {lab=VSS}
N 1100 500 1160 500 {lab=qd}
C {lab_pin.sym} 660 300 0 0 {name=l110 lab=VDDD}
C {lab_pin.sym} 660 720 0 0 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 360 0 0 {name=MD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 440 0 0 {name=MD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 560 0 0 {name=MD3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 360 0 0 {name=l112 lab=rst}
C {lab_pin.sym} 680 440 0 0 {name=l113 lab=ckd}
C {lab_pin.sym} 680 560 0 0 {name=l114 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 440 0 0 {name=MD4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 560 0 0 {name=MD5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 640 0 0 {name=MD6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 560 0 0 {name=l115 lab=ckd}
C {lab_pin.sym} 1020 500 0 0 {name=l116 lab=yd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 440 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 560 0 0 {name=MD8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 500 0 1 {name=l117 lab=qd}
N -40 800 200 800 {lab=VDDD}
N -40 1220 760 1220 {lab=VSS}
N 20 800 20 830 {lab=VDDD}
N 20 860 40 860 {lab=VDDD}
N 20 940 40 940 {lab=VDDD}
N 40 800 40 940 {lab=VDDD}
N 20 890 20 910 {lab=#net11}
N 180 800 180 910 {lab=VDDD}
N 180 940 200 940 {lab=VDDD}
N 200 800 200 940 {lab=VDDD}
N 20 970 20 1030 {lab=#net12}
N 180 970 180 1000 {lab=#net12}
N 180 1000 180 1030 {lab=#net12}
N 20 1000 300 1000 {lab=#net12}
N 20 1090 20 1110 {lab=#net13}
N 20 1100 180 1100 {lab=#net13}
N 180 1090 180 1100 {lab=#net13}
N 20 1060 40 1060 {lab=VSS}
N 180 1060 200 1060 {lab=VSS}
N 200 1060 200 1220 {lab=VSS}
N 20 1170 20 1220 {lab=VSS}
N 20 1140 40 1140 {lab=VSS}
N 40 1140 40 1220 {lab=VSS}
N -80 1140 -20 1140 {lab=EN}
N 360 1000 520 1000 {lab=rst}
N 420 1000 420 1030 {lab=rst}
N 420 1090 420 1220 {lab=VSS}
N 500 1000 500 1030 {lab=rst}
N 500 1090 500 1220 {lab=VSS}
N 640 1000 640 1030 {lab=yu}
N 640 1090 640 1220 {lab=VSS}
N 760 1000 760 1030 {lab=yd}
N 760 1090 760 1220 {lab=VSS}
C {lab_pin.sym} -40 800 0 0 {name=l20 lab=VDDD}
C {lab_pin.sym} -40 1220 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MR1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 860 0 0 {name=l22 lab=yu}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=MR2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 940 0 0 {name=l23 lab=yd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 940 0 0 {name=MR10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 940 0 0 {name=l24 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1060 0 0 {name=l25 lab=yu}
C {lab_pin.sym} 40 1060 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1060 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1060 0 0 {name=l27 lab=yd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MR12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 330 1000 3 0 {name=RD1 w=0.5e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 420 1060 0 0 {name=CD1 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1000 0 1 {name=l28 lab=rst}
C {sg13g2_pr/cap_cpara.sym} 640 1060 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 1000 0 0 {name=l29 lab=yu}
C {sg13g2_pr/cap_cpara.sym} 760 1060 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 760 1000 0 0 {name=l30 lab=yd}
C {sg13g2_pr/cap_cpara.sym} 500 1060 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
N -40 1300 520 1300 {lab=VDDD}
N -40 1640 520 1640 {lab=VSS}
N 20 1300 20 1410 {lab=VDDD}
N 20 1440 40 1440 {lab=VDDD}
N 40 1300 40 1440 {lab=VDDD}
N -20 1440 -20 1560 {lab=qu}
N -60 1500 -20 1500 {lab=qu}
N 20 1470 20 1530 {lab=#net14}
N 20 1500 220 1500 {lab=#net14}
N 20 1590 20 1640 {lab=VSS}
N 20 1560 40 1560 {lab=VSS}
N 40 1560 40 1640 {lab=VSS}
N 260 1300 260 1410 {lab=VDDD}
N 260 1440 280 1440 {lab=VDDD}
N 280 1300 280 1440 {lab=VDDD}
N 220 1440 220 1560 {lab=#net14}
N 260 1470 260 1530 {lab=UP}
N 260 1500 360 1500 {lab=UP}
N 260 1590 260 1640 {lab=VSS}
N 260 1560 280 1560 {lab=VSS}
N 280 1560 280 1640 {lab=VSS}
N 500 1300 500 1410 {lab=VDDD}
N 500 1440 520 1440 {lab=VDDD}
N 520 1300 520 1440 {lab=VDDD}
N 460 1440 460 1560 {lab=UPB}
N 420 1500 460 1500 {lab=UPB}
N 500 1470 500 1530 {lab=UP}
N 500 1500 560 1500 {lab=UP}
N 500 1590 500 1640 {lab=VSS}
N 500 1560 520 1560 {lab=VSS}
N 520 1560 520 1640 {lab=VSS}
N -40 1700 520 1700 {lab=VDDD}
N -40 2040 520 2040 {lab=VSS}
N 40 1700 40 1840 {lab=VDDD}
N 40 1960 40 2040 {lab=VSS}
N 10 1880 10 1920 {lab=qu}
N -60 1900 10 1900 {lab=qu}
N 70 1880 70 1920 {lab=#net15}
N 70 1900 220 1900 {lab=#net15}
N 260 1700 260 1810 {lab=VDDD}
N 260 1840 280 1840 {lab=VDDD}
N 280 1700 280 1840 {lab=VDDD}
N 220 1840 220 1960 {lab=#net15}
N 260 1870 260 1930 {lab=UPB}
N 260 1900 360 1900 {lab=UPB}
N 260 1990 260 2040 {lab=VSS}
N 260 1960 280 1960 {lab=VSS}
N 280 1960 280 2040 {lab=VSS}
N 500 1700 500 1810 {lab=VDDD}
N 500 1840 520 1840 {lab=VDDD}
N 520 1700 520 1840 {lab=VDDD}
N 460 1840 460 1960 {lab=UP}
N 420 1900 460 1900 {lab=UP}
N 500 1870 500 1930 {lab=UPB}
N 500 1900 560 1900 {lab=UPB}
N 500 1990 500 2040 {lab=VSS}
N 500 1960 520 1960 {lab=VSS}
N 520 1960 520 2040 {lab=VSS}
C {lab_pin.sym} -40 1300 0 0 {name=l40 lab=VDDD}
C {lab_pin.sym} -40 1640 0 0 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 1500 0 0 {name=l42 lab=qu}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1440 0 0 {name=MO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1560 0 0 {name=MO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1940 3 0 {name=MO5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1860 1 0 {name=MO6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1880 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 40 1920 0 0 {name=l44 lab=VDDD}
C {lab_pin.sym} -60 1900 0 0 {name=l45 lab=qu}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1840 0 0 {name=MO7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1960 0 0 {name=MO8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1840 0 0 {name=MO9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1960 0 0 {name=MO10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1900 0 0 {name=l46 lab=UP}
C {lab_pin.sym} 560 1900 0 1 {name=l47 lab=UPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1440 0 0 {name=MO11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1560 0 0 {name=MO12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1500 0 0 {name=l48 lab=UPB}
C {lab_pin.sym} 560 1500 0 1 {name=l49 lab=UP}
N 660 1300 1220 1300 {lab=VDDD}
N 660 1640 1220 1640 {lab=VSS}
N 720 1300 720 1410 {lab=VDDD}
N 720 1440 740 1440 {lab=VDDD}
N 740 1300 740 1440 {lab=VDDD}
N 680 1440 680 1560 {lab=qd}
N 640 1500 680 1500 {lab=qd}
N 720 1470 720 1530 {lab=#net16}
N 720 1500 920 1500 {lab=#net16}
N 720 1590 720 1640 {lab=VSS}
N 720 1560 740 1560 {lab=VSS}
N 740 1560 740 1640 {lab=VSS}
N 960 1300 960 1410 {lab=VDDD}
N 960 1440 980 1440 {lab=VDDD}
N 980 1300 980 1440 {lab=VDDD}
N 920 1440 920 1560 {lab=#net16}
N 960 1470 960 1530 {lab=DN}
N 960 1500 1060 1500 {lab=DN}
N 960 1590 960 1640 {lab=VSS}
N 960 1560 980 1560 {lab=VSS}
N 980 1560 980 1640 {lab=VSS}
N 1200 1300 1200 1410 {lab=VDDD}
N 1200 1440 1220 1440 {lab=VDDD}
N 1220 1300 1220 1440 {lab=VDDD}
N 1160 1440 1160 1560 {lab=DNB}
N 1120 1500 1160 1500 {lab=DNB}
N 1200 1470 1200 1530 {lab=DN}
N 1200 1500 1260 1500 {lab=DN}
N 1200 1590 1200 1640 {lab=VSS}
N 1200 1560 1220 1560 {lab=VSS}
N 1220 1560 1220 1640 {lab=VSS}
N 660 1700 1220 1700 {lab=VDDD}
N 660 2040 1220 2040 {lab=VSS}
N 740 1700 740 1840 {lab=VDDD}
N 740 1960 740 2040 {lab=VSS}
N 710 1880 710 1920 {lab=qd}
N 640 1900 710 1900 {lab=qd}
N 770 1880 770 1920 {lab=#net17}
N 770 1900 920 1900 {lab=#net17}
N 960 1700 960 1810 {lab=VDDD}
N 960 1840 980 1840 {lab=VDDD}
N 980 1700 980 1840 {lab=VDDD}
N 920 1840 920 1960 {lab=#net17}
N 960 1870 960 1930 {lab=DNB}
N 960 1900 1060 1900 {lab=DNB}
N 960 1990 960 2040 {lab=VSS}
N 960 1960 980 1960 {lab=VSS}
N 980 1960 980 2040 {lab=VSS}
N 1200 1700 1200 1810 {lab=VDDD}
N 1200 1840 1220 1840 {lab=VDDD}
N 1220 1700 1220 1840 {lab=VDDD}
N 1160 1840 1160 1960 {lab=DN}
N 1120 1900 1160 1900 {lab=DN}
N 1200 1870 1200 1930 {lab=DNB}
N 1200 1900 1260 1900 {lab=DNB}
N 1200 1990 1200 2040 {lab=VSS}
N 1200 1960 1220 1960 {lab=VSS}
N 1220 1960 1220 2040 {lab=VSS}
C {lab_pin.sym} 660 1300 0 0 {name=l140 lab=VDDD}
C {lab_pin.sym} 660 1640 0 0 {name=l141 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1440 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1500 0 0 {name=l142 lab=qd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1440 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1560 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1940 3 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1860 1 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1880 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 740 1920 0 0 {name=l144 lab=VDDD}
C {lab_pin.sym} 640 1900 0 0 {name=l145 lab=qd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1840 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1960 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1840 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1960 0 0 {name=MP10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1900 0 0 {name=l146 lab=DN}
C {lab_pin.sym} 1260 1900 0 1 {name=l147 lab=DNB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1440 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1560 0 0 {name=MP12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1500 0 0 {name=l148 lab=DNB}
C {lab_pin.sym} 1260 1500 0 1 {name=l149 lab=DN}
C {lab_pin.sym} -40 1700 0 0 {name=l50 lab=VDDD}
C {lab_pin.sym} -40 2040 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 660 1700 0 0 {name=l150 lab=VDDD}
C {lab_pin.sym} 660 2040 0 0 {name=l151 lab=VSS}
