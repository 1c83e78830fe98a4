v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control inverters on VDD} -80 -280 0 0 0.3 0.3 {}
T {pdh drives the header gates} 180 -240 0 0 0.2 0.2 {}
T {stacked headers: 30 mV at slow_hot, 1.5 mA (VDDD) and 1 mA (VDDB)} 900 -280 0 0 0.3 0.3 {}
T {switched supplies held low in power-down} 1060 90 0 0 0.2 0.2 {}
C {ipin.sym} -60 480 0 0 {name=p1 lab=IREF}
C {ipin.sym} -80 0 0 0 {name=p2 lab=PD}
C {ipin.sym} 400 0 0 0 {name=p3 lab=FS}
C {ipin.sym} 640 0 0 0 {name=p4 lab=PRE}
C {iopin.sym} 300 2500 0 0 {name=p5 lab=VBP}
C {iopin.sym} 700 2500 0 0 {name=p6 lab=VCP}
C {iopin.sym} 1100 2500 0 0 {name=p7 lab=VBN}
C {iopin.sym} 1500 2500 0 0 {name=p8 lab=VCN}
C {iopin.sym} 980 1620 0 0 {name=p9 lab=VBT}
C {iopin.sym} 1220 1580 0 0 {name=p10 lab=VMID}
C {iopin.sym} 1100 0 0 0 {name=p11 lab=VDDD}
C {iopin.sym} 1400 0 0 0 {name=p12 lab=VDDB}
C {iopin.sym} -40 -200 0 1 {name=p13 lab=VDD}
C {iopin.sym} -40 140 0 1 {name=p14 lab=VSS}
N -40 -200 1340 -200 {lab=VDD}
N -40 140 1340 140 {lab=VSS}
N 20 -200 20 -90 {lab=VDD}
N 20 -60 40 -60 {lab=VDD}
N 40 -200 40 -60 {lab=VDD}
N -20 -60 -20 60 {lab=PD}
N -80 0 -20 0 {lab=PD}
N 20 -30 20 30 {lab=pdb}
N 20 0 100 0 {lab=pdb}
N 100 0 220 0 {lab=pdb}
N 20 90 20 140 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N 40 60 40 140 {lab=VSS}
N 260 -200 260 -90 {lab=VDD}
N 260 -60 280 -60 {lab=VDD}
N 280 -200 280 -60 {lab=VDD}
N 220 -60 220 60 {lab=pdb}
N 260 -30 260 30 {lab=pdh}
N 260 0 340 0 {lab=pdh}
N 260 90 260 140 {lab=VSS}
N 260 60 280 60 {lab=VSS}
N 280 60 280 140 {lab=VSS}
N 500 -200 500 -90 {lab=VDD}
N 500 -60 520 -60 {lab=VDD}
N 520 -200 520 -60 {lab=VDD}
N 460 -60 460 60 {lab=FS}
N 400 0 460 0 {lab=FS}
N 500 -30 500 30 {lab=fsb}
N 500 0 580 0 {lab=fsb}
N 500 90 500 140 {lab=VSS}
N 500 60 520 60 {lab=VSS}
N 520 60 520 140 {lab=VSS}
N 740 -200 740 -90 {lab=VDD}
N 740 -60 760 -60 {lab=VDD}
N 760 -200 760 -60 {lab=VDD}
N 700 -60 700 60 {lab=PRE}
N 640 0 700 0 {lab=PRE}
N 740 -30 740 30 {lab=preb}
N 740 0 820 0 {lab=preb}
N 740 90 740 140 {lab=VSS}
N 740 60 760 60 {lab=VSS}
N 760 60 760 140 {lab=VSS}
N 1020 -200 1020 -170 {lab=VDD}
N 1020 -140 1040 -140 {lab=VDD}
N 1020 -60 1040 -60 {lab=VDD}
N 1040 -200 1040 -60 {lab=VDD}
N 1020 -110 1020 -90 {lab=#net1}
N 1020 -30 1020 30 {lab=VDDD}
N 1020 0 1100 0 {lab=VDDD}
N 1020 90 1020 140 {lab=VSS}
N 1020 60 1040 60 {lab=VSS}
N 1040 60 1040 140 {lab=VSS}
N 980 -140 980 -60 {lab=pdh}
N 980 -60 980 60 {lab=pdh}
N 920 -100 980 -100 {lab=pdh}
N 1320 -200 1320 -170 {lab=VDD}
N 1320 -140 1340 -140 {lab=VDD}
N 1320 -60 1340 -60 {lab=VDD}
N 1340 -200 1340 -60 {lab=VDD}
N 1320 -110 1320 -90 {lab=#net2}
N 1320 -30 1320 30 {lab=VDDB}
N 1320 0 1400 0 {lab=VDDB}
N 1320 90 1320 140 {lab=VSS}
N 1320 60 1340 60 {lab=VSS}
N 1340 60 1340 140 {lab=VSS}
N 1280 -140 1280 -60 {lab=pdh}
N 1280 -60 1280 60 {lab=pdh}
N 1220 -100 1280 -100 {lab=pdh}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=Mi4p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=Mi4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 1 {name=l2 lab=pdh}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=Mi2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=Mi2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l3 lab=fsb}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -60 0 0 {name=Mi3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=Mi3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l4 lab=preb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -140 0 0 {name=Mhd1 l=0.13u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=Mhd2 l=0.13u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=Mkd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 0 {name=l5 lab=pdh}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -140 0 0 {name=Mhb1 l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=Mhb2 l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=Mkb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -100 0 0 {name=l6 lab=pdh}
T {reference input and hub} -200 200 0 0 0.3 0.3 {}
T {IREF switch open in power-down, wide for 1.08 V at -40 C} -330 550 0 0 0.2 0.2 {}
T {hub unit 4u/1u with a 60 mV degeneration} -125 790 0 0 0.2 0.2 {}
T {p reference: one unit of the up source, cascoded diode} 200 200 0 0 0.3 0.3 {}
T {its drain sits at the pump source's Vds, set by vcpr} 200 240 0 0 0.2 0.2 {}
T {fast settle, p side: 20 units on vbpr while FS is high} 440 170 0 0 0.3 0.3 {}
T {boost branches switched at the rails, no switch between two mid-rail nodes} 600 340 0 0 0.2 0.2 {}
T {one switch drop taken out of the resistor length} 590 770 0 0 0.2 0.2 {}
T {second stack device cuts off-state leakage into the references} 585 930 0 0 0.2 0.2 {}
T {VCP: 0.19 V across Rcp at typ, the up source keeps that less its degeneration} 960 200 0 0 0.3 0.3 {}
T {100 uA diode, ten cascode units} 1060 560 0 0 0.2 0.2 {}
T {hub footer: the diode and its mirrors share hgnd, so its drop cancels} 1100 1180 0 0 0.2 0.2 {}
N 200 300 1020 300 {lab=VDD}
N -140 1160 1240 1160 {lab=VSS}
N 20 1020 1220 1020 {lab=hgnd}
N -60 480 20 480 {lab=IREF}
N 20 480 20 530 {lab=IREF}
N 20 560 40 560 {lab=VSS}
N 20 590 20 670 {lab=hub}
N 20 640 60 640 {lab=hub}
N 60 640 60 700 {lab=hub}
N -140 620 20 620 {lab=hub}
N -140 620 -140 670 {lab=hub}
N -140 730 -140 1160 {lab=VSS}
N -140 700 -120 700 {lab=VSS}
N 20 700 0 700 {lab=VSS}
N 20 730 20 750 {lab=#net3}
N 20 810 20 1020 {lab=hgnd}
N 60 700 140 700 {lab=hub}
N 140 700 220 700 {lab=hub}
N 260 300 260 410 {lab=VDD}
N 260 470 260 490 {lab=#net4}
N 260 550 260 570 {lab=#net5}
N 260 630 260 670 {lab=vbpr}
N 260 650 320 650 {lab=vbpr}
N 260 730 260 750 {lab=#net6}
N 260 810 260 1020 {lab=hgnd}
N 260 520 280 520 {lab=VDD}
N 260 600 280 600 {lab=VDD}
N 260 700 280 700 {lab=VSS}
N 500 300 500 330 {lab=VDD}
N 500 360 520 360 {lab=VDD}
N 520 300 520 360 {lab=VDD}
N 500 390 500 410 {lab=#net7}
N 500 470 500 490 {lab=#net8}
N 500 550 500 570 {lab=#net9}
N 500 630 500 670 {lab=vbpr}
N 500 650 560 650 {lab=vbpr}
N 500 730 500 750 {lab=#net10}
N 500 810 500 830 {lab=#net11}
N 500 890 500 910 {lab=#net12}
N 500 970 500 1020 {lab=hgnd}
N 500 520 520 520 {lab=VDD}
N 500 600 520 600 {lab=VDD}
N 500 700 520 700 {lab=VSS}
N 500 860 520 860 {lab=VSS}
N 500 940 520 940 {lab=VSS}
N 460 860 460 940 {lab=FS}
N 420 900 460 900 {lab=FS}
N 500 400 860 400 {lab=#net7}
N 860 460 860 1020 {lab=hgnd}
N 860 430 880 430 {lab=VSS}
N 1020 300 1020 410 {lab=VDD}
N 1020 470 1020 490 {lab=#net13}
N 1020 550 1020 670 {lab=vcpr}
N 980 520 980 580 {lab=vcpr}
N 980 580 1020 580 {lab=vcpr}
N 1020 620 1080 620 {lab=vcpr}
N 1020 730 1020 750 {lab=#net14}
N 1020 810 1020 1020 {lab=hgnd}
N 1020 520 1040 520 {lab=VDD}
N 1020 700 1040 700 {lab=VSS}
N 1220 1020 1220 1060 {lab=hgnd}
N 1220 1120 1220 1160 {lab=VSS}
N 1220 1090 1240 1090 {lab=VSS}
N 1240 1090 1240 1160 {lab=VSS}
C {lab_pin.sym} 200 300 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -140 1160 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1220 1020 0 1 {name=l12 lab=hgnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=Msw l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l13 lab=pdb}
C {lab_pin.sym} 40 560 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 700 0 1 {name=Mh0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 700 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 780 0 0 {name=Rh0 w=2e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 700 0 0 {name=Mhc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 700 0 0 {name=l16 lab=PD}
C {lab_pin.sym} -120 700 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 140 700 0 0 {name=l18 lab=hub}
C {sg13g2_pr/rppd.sym} 260 440 0 0 {name=Rp0 w=2e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 520 0 0 {name=Mp0 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 520 0 0 {name=l19 lab=vbpr}
C {lab_pin.sym} 280 520 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=Mpc0 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 600 0 0 {name=l21 lab=vcpr}
C {lab_pin.sym} 280 600 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 320 650 0 1 {name=l23 lab=vbpr}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 700 0 0 {name=Mh1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 700 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 260 780 0 0 {name=Rh1 w=2e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 360 0 0 {name=Mpbs l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 360 0 0 {name=l25 lab=fsb}
C {sg13g2_pr/rppd.sym} 500 440 0 0 {name=Rpb w=40e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 520 0 0 {name=Mpb l=2u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 520 0 0 {name=l26 lab=vbpr}
C {lab_pin.sym} 520 520 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=Mpcb l=1u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 600 0 0 {name=l28 lab=vcpr}
C {lab_pin.sym} 520 600 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 560 650 0 1 {name=l30 lab=vbpr}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 700 0 0 {name=Mhb l=1u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 700 0 0 {name=l31 lab=hub}
C {lab_pin.sym} 520 700 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/rppd.sym} 500 780 0 0 {name=Rhb w=40e-6 l=39.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 860 0 0 {name=Mhbs l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 860 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 940 0 0 {name=Mhbs2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 940 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l35 lab=FS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 430 0 0 {name=Mpbk l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l36 lab=fsb}
C {lab_pin.sym} 880 430 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/rppd.sym} 1020 440 0 0 {name=Rcp w=20e-6 l=146e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 520 0 0 {name=Mcp l=1u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 520 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1080 620 0 1 {name=l39 lab=vcpr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=Mhcp l=1u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 700 0 0 {name=l40 lab=hub}
C {lab_pin.sym} 1040 700 0 1 {name=l41 lab=VSS}
C {sg13g2_pr/rppd.sym} 1020 780 0 0 {name=Rhcp w=20e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1090 0 0 {name=Mhf l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1090 0 0 {name=l42 lab=pdb}
T {n reference: one fifth of the down source at 40 uA, against its mismatch} -200 1200 0 0 0.3 0.3 {}
T {n reference fed by four cascoded p units, 40 uA} -200 1240 0 0 0.2 0.2 {}
T {Mp2 2.5% narrower than four units: down current about 1% lower, centres the mismatch over temperature} -215 1436 0 0 0.2 0.2 {}
T {fast settle, n side: 20 units on vbnr, fed from vbpr} 200 1200 0 0 0.3 0.3 {}
T {VCN: 0.13 V across Rcn at typ, plus the Vgs step to the 4x wider down cascode} 580 1200 0 0 0.3 0.3 {}
T {pfh: VCN and VBT feeds off in power-down} 730 1350 0 0 0.2 0.2 {}
T {VBT: 100 uA into a 1.6u/0.13u diode, 1/25 of the 40u/0.13u vco tail (2.5 mA)} 580 1240 0 0 0.2 0.2 {}
T {VMID: switched rppd divider, about 130 Ohm for the pump output while PRE is high} 1060 1205 0 0 0.3 0.3 {}
T {vmid switches stacked against leakage} 1200 1720 0 0 0.2 0.2 {}
N -40 1300 1160 1300 {lab=VDD}
N -40 2100 1160 2100 {lab=VSS}
N 20 1300 20 1410 {lab=VDD}
N 20 1470 20 1490 {lab=#net15}
N 20 1550 20 1570 {lab=#net16}
N 20 1630 20 1670 {lab=vbnr}
N 20 1730 20 1750 {lab=#net17}
N 20 1810 20 1830 {lab=#net18}
N 20 1890 20 2100 {lab=VSS}
N 20 1520 0 1520 {lab=VDD}
N 20 1600 0 1600 {lab=VDD}
N 20 1700 0 1700 {lab=VSS}
N 20 1780 0 1780 {lab=VSS}
N 60 1520 140 1520 {lab=vbpr}
N 140 1520 220 1520 {lab=vbpr}
N 60 1600 140 1600 {lab=vcpr}
N 140 1600 220 1600 {lab=vcpr}
N 60 1700 140 1700 {lab=vcnr}
N 140 1700 220 1700 {lab=vcnr}
N 60 1780 140 1780 {lab=vbnr}
N 140 1780 220 1780 {lab=vbnr}
N 20 1650 140 1650 {lab=vbnr}
N 140 1650 260 1650 {lab=vbnr}
N 260 1300 260 1330 {lab=VDD}
N 260 1360 280 1360 {lab=VDD}
N 280 1300 280 1360 {lab=VDD}
N 260 1390 260 1410 {lab=#net19}
N 260 1470 260 1490 {lab=#net20}
N 260 1550 260 1570 {lab=#net21}
N 260 1630 260 1670 {lab=vbnr}
N 260 1730 260 1750 {lab=#net22}
N 260 1810 260 1830 {lab=#net23}
N 260 1890 260 1910 {lab=#net24}
N 260 1970 260 1990 {lab=#net25}
N 260 2050 260 2100 {lab=VSS}
N 260 2020 280 2020 {lab=VSS}
N 280 2020 280 2100 {lab=VSS}
N 260 1520 280 1520 {lab=VDD}
N 260 1600 280 1600 {lab=VDD}
N 260 1700 280 1700 {lab=VSS}
N 260 1780 280 1780 {lab=VSS}
N 260 1940 280 1940 {lab=VSS}
N 220 1940 220 2020 {lab=FS}
N 180 1980 220 1980 {lab=FS}
N 260 1400 420 1400 {lab=#net19}
N 420 1460 420 1500 {lab=hgnd}
N 420 1430 440 1430 {lab=VSS}
N 660 1300 660 1330 {lab=VDD}
N 660 1360 680 1360 {lab=VDD}
N 680 1300 680 1360 {lab=VDD}
N 660 1390 660 1420 {lab=#net26}
N 660 1420 660 1450 {lab=#net26}
N 660 1420 900 1420 {lab=#net26}
N 660 1510 660 1530 {lab=#net27}
N 660 1590 660 1670 {lab=vcnr}
N 620 1640 620 1700 {lab=vcnr}
N 620 1640 660 1640 {lab=vcnr}
N 660 1620 720 1620 {lab=vcnr}
N 660 1730 660 1770 {lab=#net28}
N 660 1830 660 2100 {lab=VSS}
N 660 1560 680 1560 {lab=VDD}
N 660 1700 680 1700 {lab=VSS}
N 900 1420 900 1450 {lab=#net26}
N 900 1510 900 1530 {lab=#net29}
N 900 1590 900 1670 {lab=VBT}
N 860 1640 860 1700 {lab=VBT}
N 860 1640 900 1640 {lab=VBT}
N 900 1620 980 1620 {lab=VBT}
N 900 1730 900 2100 {lab=VSS}
N 900 1700 920 1700 {lab=VSS}
N 920 1700 920 2100 {lab=VSS}
N 900 1560 920 1560 {lab=VDD}
N 1140 1300 1140 1330 {lab=VDD}
N 1140 1360 1160 1360 {lab=VDD}
N 1160 1300 1160 1360 {lab=VDD}
N 1140 1390 1140 1410 {lab=#net30}
N 1140 1440 1160 1440 {lab=VDD}
N 1100 1360 1100 1440 {lab=preb}
N 1060 1400 1100 1400 {lab=preb}
N 1140 1470 1140 1500 {lab=#net31}
N 1140 1560 1140 1600 {lab=VMID}
N 1140 1580 1220 1580 {lab=VMID}
N 1140 1660 1140 1700 {lab=#net32}
N 1140 1760 1140 1780 {lab=#net33}
N 1140 1840 1140 2100 {lab=VSS}
N 1140 1730 1160 1730 {lab=VSS}
N 1140 1810 1160 1810 {lab=VSS}
N 1160 1810 1160 2100 {lab=VSS}
N 1100 1730 1100 1810 {lab=PRE}
N 1060 1770 1100 1770 {lab=PRE}
C {lab_pin.sym} -40 1300 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -40 2100 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 1440 0 0 {name=Rp2 w=8e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1520 0 1 {name=Mp2 l=2u w=62.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 1520 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1600 0 1 {name=Mpc2 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 1600 0 0 {name=l53 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1700 0 1 {name=Mnc0 l=2u w=256u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 1700 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1780 0 1 {name=Mn0 l=4u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 1780 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 1860 0 0 {name=Rn0 w=8e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 1520 0 0 {name=l56 lab=vbpr}
C {lab_pin.sym} 140 1600 0 0 {name=l57 lab=vcpr}
C {lab_pin.sym} 140 1700 0 0 {name=l58 lab=vcnr}
C {lab_pin.sym} 140 1780 0 0 {name=l59 lab=vbnr}
C {lab_pin.sym} 140 1650 0 0 {name=l60 lab=vbnr}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1360 0 0 {name=Mpbns l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1360 0 0 {name=l61 lab=fsb}
C {sg13g2_pr/rppd.sym} 260 1440 0 0 {name=Rpbn w=40e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1520 0 0 {name=Mpbn l=2u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1520 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1600 0 0 {name=Mpcbn l=1u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1600 0 1 {name=l63 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1700 0 0 {name=Mncb l=2u w=1280u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1700 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1780 0 0 {name=Mnb l=4u w=320u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1780 0 1 {name=l65 lab=VSS}
C {sg13g2_pr/rppd.sym} 260 1860 0 0 {name=Rnb w=40e-6 l=39.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1940 0 0 {name=Mnbs l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1940 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2020 0 0 {name=Mnbs2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1980 0 0 {name=l67 lab=FS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1430 0 0 {name=Mpbnk l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1430 0 0 {name=l68 lab=fsb}
C {lab_pin.sym} 440 1430 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 420 1500 0 0 {name=l70 lab=hgnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1360 0 0 {name=Mpf l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1360 0 0 {name=l71 lab=pdh}
C {sg13g2_pr/rppd.sym} 660 1480 0 0 {name=Rpcn w=20e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1560 0 0 {name=Mpcn l=2u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1560 0 0 {name=l72 lab=vbpr}
C {lab_pin.sym} 680 1560 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 720 1620 0 1 {name=l74 lab=vcnr}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1700 0 0 {name=Mcn l=2u w=160u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1700 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/rppd.sym} 660 1800 0 0 {name=Rcn w=20e-6 l=103e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 1480 0 0 {name=Rpvt w=20e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1560 0 0 {name=Mpvt l=2u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1560 0 0 {name=l76 lab=vbpr}
C {lab_pin.sym} 920 1560 0 1 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1700 0 0 {name=Mnvt l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1360 0 0 {name=Mvp l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1440 0 0 {name=Mvq l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1440 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1060 1400 0 0 {name=l79 lab=preb}
C {sg13g2_pr/rppd.sym} 1140 1530 0 0 {name=Rvt w=10e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1140 1630 0 0 {name=Rvb w=10e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1730 0 0 {name=Mvn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1730 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1810 0 0 {name=Mvo l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l81 lab=PRE}
T {VBP line filter, about 60 kHz with 40 pF and the pump gates} -40 2280 0 0 0.3 0.3 {}
T {large C keeps the resistor's own noise low at 1 MHz} 250 2415 0 0 0.2 0.2 {}
T {cascode gate filter, about 220 kHz, bypassed by FS} 440 2320 0 0 0.2 0.2 {}
T {VBN line filter, about 60 kHz with 40 pF and the pump gates} 780 2280 0 0 0.3 0.3 {}
T {wire loads} 1660 2440 0 0 0.3 0.3 {}
N 0 2360 680 2360 {lab=VDD}
N 940 2700 2100 2700 {lab=VSS}
N 20 2500 70 2500 {lab=vbpr}
N 70 2500 70 2540 {lab=vbpr}
N 70 2540 70 2600 {lab=vbpr}
N 130 2500 130 2540 {lab=VBP}
N 130 2540 130 2600 {lab=VBP}
N 130 2500 300 2500 {lab=VBP}
N 170 2470 170 2500 {lab=VBP}
N 170 2360 170 2410 {lab=VDD}
N 420 2500 470 2500 {lab=vcpr}
N 470 2500 470 2540 {lab=vcpr}
N 470 2540 470 2600 {lab=vcpr}
N 530 2500 530 2540 {lab=VCP}
N 530 2540 530 2600 {lab=VCP}
N 530 2500 700 2500 {lab=VCP}
N 570 2470 570 2500 {lab=VCP}
N 570 2360 570 2410 {lab=VDD}
N 660 2470 660 2500 {lab=VCP}
N 660 2360 660 2410 {lab=VDD}
N 660 2440 680 2440 {lab=VDD}
N 680 2360 680 2440 {lab=VDD}
N 820 2500 870 2500 {lab=vbnr}
N 870 2500 870 2540 {lab=vbnr}
N 870 2540 870 2600 {lab=vbnr}
N 930 2500 930 2540 {lab=VBN}
N 930 2540 930 2600 {lab=VBN}
N 930 2500 1100 2500 {lab=VBN}
N 970 2500 970 2530 {lab=VBN}
N 970 2590 970 2700 {lab=VSS}
N 1220 2500 1270 2500 {lab=vcnr}
N 1270 2500 1270 2540 {lab=vcnr}
N 1270 2540 1270 2600 {lab=vcnr}
N 1330 2500 1330 2540 {lab=VCN}
N 1330 2540 1330 2600 {lab=VCN}
N 1330 2500 1500 2500 {lab=VCN}
N 1370 2500 1370 2530 {lab=VCN}
N 1370 2590 1370 2700 {lab=VSS}
N 1460 2500 1460 2530 {lab=VCN}
N 1460 2590 1460 2700 {lab=VSS}
N 1460 2560 1480 2560 {lab=VSS}
N 1480 2560 1480 2700 {lab=VSS}
N 1700 2500 1700 2530 {lab=hub}
N 1700 2590 1700 2700 {lab=VSS}
N 1800 2500 1800 2530 {lab=vbpr}
N 1800 2590 1800 2700 {lab=VSS}
N 1900 2500 1900 2530 {lab=vbnr}
N 1900 2590 1900 2700 {lab=VSS}
N 2000 2500 2000 2530 {lab=vcpr}
N 2000 2590 2000 2700 {lab=VSS}
N 2100 2500 2100 2530 {lab=vcnr}
N 2100 2590 2100 2700 {lab=VSS}
C {lab_pin.sym} 0 2360 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 940 2700 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 20 2500 0 0 {name=l92 lab=vbpr}
C {sg13g2_pr/rppd.sym} 100 2500 3 0 {name=Rfp w=1e-6 l=232e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2560 3 0 {name=Mfpn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 2540 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 100 2580 0 0 {name=l94 lab=FS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2620 3 0 {name=Mfpp l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2600 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 100 2640 0 0 {name=l96 lab=fsb}
C {sg13g2_pr/cap_cmim.sym} 170 2440 0 0 {name=Cfp model=cap_cmim w=35e-6 l=35e-6 m=22 spiceprefix=X}
C {lab_pin.sym} 420 2500 0 0 {name=l97 lab=vcpr}
C {sg13g2_pr/rppd.sym} 500 2500 3 0 {name=Rfcp w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2560 3 0 {name=Mfcn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2540 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 500 2580 0 0 {name=l99 lab=FS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2620 3 0 {name=Mfcp l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2600 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 500 2640 0 0 {name=l101 lab=fsb}
C {sg13g2_pr/cap_cmim.sym} 570 2440 0 0 {name=Ccp model=cap_cmim w=35e-6 l=35e-6 m=6 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2440 0 0 {name=Mcpc l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2440 0 0 {name=l102 lab=pdb}
C {lab_pin.sym} 820 2500 0 0 {name=l103 lab=vbnr}
C {sg13g2_pr/rppd.sym} 900 2500 3 0 {name=Rfn w=1e-6 l=232e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2560 3 0 {name=Mfnn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2540 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 900 2580 0 0 {name=l105 lab=FS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2620 3 0 {name=Mfnp l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2600 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 900 2640 0 0 {name=l107 lab=fsb}
C {sg13g2_pr/cap_cmim.sym} 970 2560 0 0 {name=Cfn model=cap_cmim w=35e-6 l=35e-6 m=22 spiceprefix=X}
C {lab_pin.sym} 1220 2500 0 0 {name=l108 lab=vcnr}
C {sg13g2_pr/rppd.sym} 1300 2500 3 0 {name=Rfcn w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2560 3 0 {name=Mfcnn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2540 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1300 2580 0 0 {name=l110 lab=FS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2620 3 0 {name=Mfcnp l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2600 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1300 2640 0 0 {name=l112 lab=fsb}
C {sg13g2_pr/cap_cmim.sym} 1370 2560 0 0 {name=Ccn model=cap_cmim w=35e-6 l=35e-6 m=6 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2560 0 0 {name=Mcnc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2560 0 0 {name=l113 lab=PD}
C {sg13g2_pr/cap_cpara.sym} 1700 2560 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 2500 0 0 {name=l114 lab=hub}
C {sg13g2_pr/cap_cpara.sym} 1800 2560 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 2500 0 0 {name=l115 lab=vbpr}
C {sg13g2_pr/cap_cpara.sym} 1900 2560 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 2500 0 0 {name=l116 lab=vbnr}
C {sg13g2_pr/cap_cpara.sym} 2000 2560 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 2500 0 0 {name=l117 lab=vcpr}
C {sg13g2_pr/cap_cpara.sym} 2100 2560 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 2500 0 0 {name=l118 lab=vcnr}
