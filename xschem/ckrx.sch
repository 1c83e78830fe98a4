v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider clock receiver, on the divider supply next to the first cell} 180 -420 0 0 0.2 0.2 {}
T {the vco clock swings only 0.1 to 0.8 V at slow_cold and 2.7 GHz, and the first cell} 180 -390 0 0 0.2 0.2 {}
T {miscounts on clock edges slower than about 35 ps (20 to 80%), so the clock is rebuilt here} 180 -360 0 0 0.2 0.2 {}
T {here and not in the vco, since a rail-to-rail chain overshoots its rail by about 50 mV at fast_hot, over the 1.32 V the vco oxides may see} 180 -330 0 0 0.2 0.2 {}
T {first stage AC-coupled and held at its own threshold by RXE, since the vco clock is not centred on it} 380 -300 0 0 0.2 0.2 {}
T {tapered drivers give 26 ps edges into the first cell at slow_cold} 680 -240 0 0 0.2 0.2 {}
T {CK2 and CK3 are named for the benches, which set them at the operating point} 680 -210 0 0 0.2 0.2 {}
C {ipin.sym} 250 60 0 0 {name=p1 lab=CKI}
C {opin.sym} 1250 60 0 0 {name=p2 lab=CKO}
C {iopin.sym} 400 -80 0 1 {name=p3 lab=VDD}
C {iopin.sym} 400 200 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 60 3 0 {name=CXE model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 130 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 160 0 0 {name=l_CW1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=M1N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 -140 1 0 {name=RXE w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 620 130 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 160 0 0 {name=l_CW2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=M2N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 130 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 160 0 0 {name=l_CW3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3P l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=M3N l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 130 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 160 0 0 {name=l_CW4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M4P l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=M4N l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 760 60 0 0 {name=l_ck2 lab=CK2}
C {lab_wire.sym} 960 60 0 0 {name=l_ck3 lab=CK3}
N 250 60 290 60 {lab=CKI}
N 350 60 400 60 {lab=XE}
N 400 60 440 60 {lab=XE}
N 440 60 480 60 {lab=XE}
N 400 60 400 100 {lab=XE}
N 480 0 480 60 {lab=XE}
N 480 60 480 120 {lab=XE}
N 520 30 520 60 {lab=YE}
N 520 60 520 90 {lab=YE}
N 520 0 540 0 {lab=VDD}
N 540 0 540 -30 {lab=VDD}
N 520 -30 540 -30 {lab=VDD}
N 520 -30 520 -80 {lab=VDD}
N 520 120 540 120 {lab=VSS}
N 540 120 540 150 {lab=VSS}
N 520 150 540 150 {lab=VSS}
N 520 150 520 200 {lab=VSS}
N 440 60 440 -140 {lab=XE}
N 440 -140 470 -140 {lab=XE}
N 530 -140 560 -140 {lab=YE}
N 560 -140 560 60 {lab=YE}
N 520 60 560 60 {lab=YE}
N 560 60 620 60 {lab=YE}
N 620 60 680 60 {lab=YE}
N 620 60 620 100 {lab=YE}
N 680 0 680 60 {lab=YE}
N 680 60 680 120 {lab=YE}
N 720 30 720 60 {lab=CK2}
N 720 60 720 90 {lab=CK2}
N 720 0 740 0 {lab=VDD}
N 740 0 740 -30 {lab=VDD}
N 720 -30 740 -30 {lab=VDD}
N 720 -30 720 -80 {lab=VDD}
N 720 120 740 120 {lab=VSS}
N 740 120 740 150 {lab=VSS}
N 720 150 740 150 {lab=VSS}
N 720 150 720 200 {lab=VSS}
N 720 60 800 60 {lab=CK2}
N 800 60 880 60 {lab=CK2}
N 800 60 800 100 {lab=CK2}
N 880 0 880 60 {lab=CK2}
N 880 60 880 120 {lab=CK2}
N 920 30 920 60 {lab=CK3}
N 920 60 920 90 {lab=CK3}
N 920 0 940 0 {lab=VDD}
N 940 0 940 -30 {lab=VDD}
N 920 -30 940 -30 {lab=VDD}
N 920 -30 920 -80 {lab=VDD}
N 920 120 940 120 {lab=VSS}
N 940 120 940 150 {lab=VSS}
N 920 150 940 150 {lab=VSS}
N 920 150 920 200 {lab=VSS}
N 920 60 1000 60 {lab=CK3}
N 1000 60 1080 60 {lab=CK3}
N 1000 60 1000 100 {lab=CK3}
N 1080 0 1080 60 {lab=CK3}
N 1080 60 1080 120 {lab=CK3}
N 1120 30 1120 60 {lab=CKO}
N 1120 60 1120 90 {lab=CKO}
N 1120 0 1140 0 {lab=VDD}
N 1140 0 1140 -30 {lab=VDD}
N 1120 -30 1140 -30 {lab=VDD}
N 1120 -30 1120 -80 {lab=VDD}
N 1120 120 1140 120 {lab=VSS}
N 1140 120 1140 150 {lab=VSS}
N 1120 150 1140 150 {lab=VSS}
N 1120 150 1120 200 {lab=VSS}
N 1120 60 1250 60 {lab=CKO}
N 400 -80 520 -80 {lab=VDD}
N 520 -80 720 -80 {lab=VDD}
N 720 -80 920 -80 {lab=VDD}
N 920 -80 1120 -80 {lab=VDD}
N 400 200 520 200 {lab=VSS}
N 520 200 720 200 {lab=VSS}
N 720 200 920 200 {lab=VSS}
N 920 200 1120 200 {lab=VSS}
