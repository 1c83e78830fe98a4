v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 140 -420 0 0 {name=p1 lab=UP}
C {ipin.sym} -120 -420 0 0 {name=p2 lab=UPB}
C {ipin.sym} 400 -240 0 0 {name=p3 lab=DN}
C {ipin.sym} 680 -200 0 0 {name=p4 lab=DNB}
C {iopin.sym} 270 -300 0 0 {name=p5 lab=OUT}
C {ipin.sym} 1420 -390 0 0 {name=p6 lab=PRE}
C {ipin.sym} 920 -390 0 0 {name=p7 lab=PD}
C {iopin.sym} 1840 -280 0 0 {name=p8 lab=VMID}
C {iopin.sym} -120 -640 0 0 {name=p9 lab=VBP}
C {iopin.sym} -120 -540 0 0 {name=p10 lab=VCP}
C {iopin.sym} 400 -10 0 0 {name=p11 lab=VBN}
C {iopin.sym} 400 -110 0 0 {name=p12 lab=VCN}
C {iopin.sym} -120 -800 0 0 {name=p13 lab=VDD}
C {iopin.sym} 640 160 0 0 {name=p14 lab=VSS}
T {up branch} -100 -900 0 0 0.3 0.3 {}
N -120 -800 20 -800 {}
N 20 -800 20 -770 {}
C {sg13g2_pr/rppd.sym} 20 -740 0 0 {name=Rup w=40e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration, 60 mV at 200 uA} 60 -760 0 0 0.2 0.2 {}
N 20 -710 20 -690 {}
N 20 -690 20 -670 {}
C {lab_wire.sym} 20 -690 0 1 {name=l1 lab=sup}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=Mps l=2u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -640 0 1 {name=l2 lab=VDD}
N -120 -640 -20 -640 {}
T {up source, 40 fingers of 8u/2u} 60 -660 0 0 0.2 0.2 {}
N 20 -610 20 -590 {}
N 20 -590 20 -570 {}
N 20 -590 120 -590 {}
C {sg13g2_pr/cap_cpara.sym} 120 -560 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=Mpc l=1u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -540 0 1 {name=l4 lab=VDD}
N -120 -540 -20 -540 {}
T {cascode} 60 -520 0 0 0.2 0.2 {}
N 20 -510 20 -480 {}
N 20 -480 20 -450 {}
N 20 -480 220 -480 {}
N 220 -480 320 -480 {}
N 220 -480 220 -450 {}
C {sg13g2_pr/cap_cpara.sym} 320 -450 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 320 -420 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=Mpo l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 0 1 {name=l6 lab=VDD}
N -120 -420 -20 -420 {}
T {out switch, 40 mV at slow_hot} -100 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=Mpd l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -420 0 1 {name=l7 lab=VDD}
N 140 -420 180 -420 {}
C {lab_pin.sym} 220 -390 0 1 {name=l8 lab=VSS}
T {dump to VSS} 240 -380 0 0 0.2 0.2 {}
N 20 -390 20 -300 {}
N 20 -300 150 -300 {}
N 150 -300 270 -300 {}
N 270 -300 520 -300 {}
C {sg13g2_pr/cap_cpara.sym} 150 -270 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 -240 0 1 {name=l9 lab=VSS}
T {down branch} 440 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -240 0 0 {name=Mno l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -240 0 1 {name=l10 lab=VSS}
N 520 -300 520 -270 {}
N 400 -240 480 -240 {}
T {out switch} 560 -290 0 0 0.2 0.2 {}
N 520 -210 520 -170 {}
N 520 -170 520 -140 {}
N 520 -170 620 -170 {}
N 620 -170 780 -170 {}
C {sg13g2_pr/cap_cpara.sym} 620 -140 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -200 0 0 {name=Mnd l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 1 {name=l12 lab=VSS}
N 680 -200 740 -200 {}
T {dump to VDD} 820 -220 0 0 0.2 0.2 {}
N 780 -300 780 -230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -330 0 0 {name=Mdp l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -360 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 740 -330 0 0 {name=l15 lab=PD}
T {dump return opened in power-down,} 820 -370 0 0 0.2 0.2 {}
T {long L against leakage at 125 C} 820 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -110 0 0 {name=Mnc l=2u w=1280u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l16 lab=VSS}
N 400 -110 480 -110 {}
T {cascode 4x wide for a low Vdsat, 0.12 V across it} 660 -100 0 0 0.2 0.2 {}
T {at OUT = 0.40 V, slow_hot} 660 -80 0 0 0.2 0.2 {}
N 520 -80 520 -60 {}
N 520 -60 520 -40 {}
N 520 -60 620 -60 {}
C {sg13g2_pr/cap_cpara.sym} 620 -30 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -10 0 0 {name=Mns l=4u w=320u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -10 0 1 {name=l18 lab=VSS}
N 400 -10 480 -10 {}
T {down source, 80 fingers of 4u/4u} 660 -20 0 0 0.2 0.2 {}
N 520 20 520 35 {}
N 520 35 520 50 {}
C {lab_wire.sym} 520 35 0 1 {name=l19 lab=sdn}
C {sg13g2_pr/rppd.sym} 520 80 0 0 {name=Rdn w=40e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration} 560 70 0 0 0.2 0.2 {}
N 520 110 520 160 {}
N 520 160 640 160 {}
T {gate-line clamps in power-down} 940 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -440 0 0 {name=Mipp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -440 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1020 -470 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -340 0 0 {name=Mipn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -340 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1020 -310 0 1 {name=l23 lab=VSS}
N 1020 -410 1020 -390 {}
N 1020 -390 1020 -370 {}
N 980 -440 960 -440 {}
N 960 -440 960 -390 {}
N 960 -390 960 -340 {}
N 960 -340 980 -340 {}
N 920 -390 960 -390 {}
N 1020 -390 1140 -390 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -390 0 0 {name=Mclp l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -390 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1180 -420 0 1 {name=l25 lab=VDD}
T {long L keeps leakage into the filtered line low} 1200 -470 0 0 0.2 0.2 {}
N 1180 -360 1180 -340 {}
N 1180 -340 1260 -340 {}
N 1260 -340 1320 -340 {}
C {lab_pin.sym} 1320 -340 0 1 {name=l26 lab=VBP}
C {sg13g2_pr/cap_cpara.sym} 1260 -310 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 -280 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -200 0 0 {name=Mcln l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1140 -200 0 0 {name=l29 lab=PD}
C {lab_pin.sym} 1180 -170 0 1 {name=l30 lab=VSS}
N 1180 -230 1260 -230 {}
N 1260 -230 1320 -230 {}
C {lab_pin.sym} 1320 -230 0 1 {name=l31 lab=VBN}
C {sg13g2_pr/cap_cpara.sym} 1260 -200 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 -170 0 1 {name=l32 lab=VSS}
T {precharge of OUT to VMID} 1440 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -440 0 0 {name=Mirp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -440 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1520 -470 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -340 0 0 {name=Mirn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -340 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1520 -310 0 1 {name=l36 lab=VSS}
N 1520 -410 1520 -390 {}
N 1520 -390 1520 -370 {}
N 1480 -440 1460 -440 {}
N 1460 -440 1460 -390 {}
N 1460 -390 1460 -340 {}
N 1460 -340 1480 -340 {}
N 1420 -390 1460 -390 {}
N 1520 -390 1720 -390 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -390 0 0 {name=Mtgp l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -390 0 1 {name=l37 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -390 0 0 {name=Mtgn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -390 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1880 -390 0 0 {name=l39 lab=PRE}
N 1760 -420 1760 -460 {}
N 1760 -460 1840 -460 {}
N 1840 -460 1920 -460 {}
N 1920 -460 1920 -420 {}
N 1840 -460 1840 -500 {}
C {lab_pin.sym} 1840 -500 0 1 {name=l40 lab=OUT}
N 1760 -360 1760 -320 {}
N 1760 -320 1840 -320 {}
N 1840 -320 1920 -320 {}
N 1920 -320 1920 -360 {}
N 1840 -320 1840 -280 {}
T {wire loads on xu, xd, OUT, pcu, ncd and the gate lines} -100 240 0 0 0.2 0.2 {}
