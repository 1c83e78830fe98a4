v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider clock buffer, clock side on LN} -300 -300 0 0 0.2 0.2 {}
T {first stage AC-coupled and held at its own threshold by RXC, since the tank common mode sits above it} -300 -270 0 0 0.2 0.2 {}
T {4u/2u first stages, since 2u/1u could not drive the second at slow_cold} -300 -240 0 0 0.2 0.2 {}
T {second stage NMOS 4.25u centres the duty at the slow corners, where 0.5u moves it by 7%} 120 -210 0 0 0.2 0.2 {}
T {its partner on LP, which also balances the load on the tank} -300 880 0 0 0.2 0.2 {}
T {weak cross-coupled inverters switch YC and YD together at the differential crossing,} 240 880 0 0 0.2 0.2 {}
T {which the tank even harmonics do not move. Without them the duty was 72% at slow_cold} 240 910 0 0 0.2 0.2 {}
C {ipin.sym} -300 660 0 0 {name=p2 lab=LP}
C {ipin.sym} -300 60 0 0 {name=p1 lab=LN}
C {opin.sym} 400 60 0 0 {name=p3 lab=CKO}
C {iopin.sym} -100 -80 0 1 {name=p4 lab=VDDB}
C {iopin.sym} -100 200 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 60 3 0 {name=CXC model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -110 130 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -110 160 0 0 {name=l_CW1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1CP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1CN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -140 1 0 {name=RXC w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 150 130 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 160 0 0 {name=l_CW2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2CP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M2CN l=0.13u w=4.25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -200 660 3 0 {name=CXD model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -110 730 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -110 760 0 0 {name=l_CW3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M1DP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M1DN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 460 1 0 {name=RXD w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 200 450 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 480 0 0 {name=l_CW4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MLC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=MLC2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MLC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 720 0 0 {name=MLC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 520 0 0 {name=l_VDDB_520 lab=VDDB}
C {lab_pin.sym} -100 800 0 0 {name=l_VSS_800 lab=VSS}
N -300 60 -230 60 {lab=LN}
N -170 60 -110 60 {lab=XC}
N -110 60 -60 60 {lab=XC}
N -60 60 -20 60 {lab=XC}
N -110 60 -110 100 {lab=XC}
N -20 0 -20 60 {lab=XC}
N -20 60 -20 120 {lab=XC}
N 20 30 20 60 {lab=YC}
N 20 60 20 90 {lab=YC}
N 20 0 40 0 {lab=VDDB}
N 40 0 40 -30 {lab=VDDB}
N 20 -30 40 -30 {lab=VDDB}
N 20 -30 20 -80 {lab=VDDB}
N 20 120 40 120 {lab=VSS}
N 40 120 40 150 {lab=VSS}
N 20 150 40 150 {lab=VSS}
N 20 150 20 200 {lab=VSS}
N -60 60 -60 -140 {lab=XC}
N -60 -140 -30 -140 {lab=XC}
N 30 -140 60 -140 {lab=YC}
N 60 -140 60 60 {lab=YC}
N 20 60 60 60 {lab=YC}
N 60 60 120 60 {lab=YC}
N 120 60 150 60 {lab=YC}
N 150 60 180 60 {lab=YC}
N 150 60 150 100 {lab=YC}
N 180 0 180 60 {lab=YC}
N 180 60 180 120 {lab=YC}
N 220 30 220 60 {lab=CKO}
N 220 60 220 90 {lab=CKO}
N 220 0 240 0 {lab=VDDB}
N 240 0 240 -30 {lab=VDDB}
N 220 -30 240 -30 {lab=VDDB}
N 220 -30 220 -80 {lab=VDDB}
N 220 120 240 120 {lab=VSS}
N 240 120 240 150 {lab=VSS}
N 220 150 240 150 {lab=VSS}
N 220 150 220 200 {lab=VSS}
N 220 60 400 60 {lab=CKO}
N -300 660 -230 660 {lab=LP}
N -170 660 -110 660 {lab=XD}
N -110 660 -60 660 {lab=XD}
N -60 660 -20 660 {lab=XD}
N -110 660 -110 700 {lab=XD}
N -20 600 -20 660 {lab=XD}
N -20 660 -20 720 {lab=XD}
N 20 630 20 660 {lab=YD}
N 20 660 20 690 {lab=YD}
N 20 600 40 600 {lab=VDDB}
N 40 600 40 570 {lab=VDDB}
N 20 570 40 570 {lab=VDDB}
N 20 570 20 520 {lab=VDDB}
N 20 720 40 720 {lab=VSS}
N 40 720 40 750 {lab=VSS}
N 20 750 40 750 {lab=VSS}
N 20 750 20 800 {lab=VSS}
N -60 660 -60 460 {lab=XD}
N -60 460 -30 460 {lab=XD}
N 30 460 60 460 {lab=YD}
N 60 460 60 660 {lab=YD}
N 20 660 60 660 {lab=YD}
N 60 660 100 660 {lab=YD}
N 100 660 100 380 {lab=YD}
N 100 380 200 380 {lab=YD}
N 200 380 360 380 {lab=YD}
N 360 380 480 380 {lab=YD}
N 480 380 480 600 {lab=YD}
N 200 380 200 420 {lab=YD}
N 280 600 280 660 {lab=YC}
N 280 660 280 720 {lab=YC}
N 320 630 320 660 {lab=YD}
N 320 660 320 690 {lab=YD}
N 320 600 340 600 {lab=VDDB}
N 340 600 340 570 {lab=VDDB}
N 320 570 340 570 {lab=VDDB}
N 320 570 320 520 {lab=VDDB}
N 320 720 340 720 {lab=VSS}
N 340 720 340 750 {lab=VSS}
N 320 750 340 750 {lab=VSS}
N 320 750 320 800 {lab=VSS}
N 480 600 480 660 {lab=YD}
N 480 660 480 720 {lab=YD}
N 520 630 520 660 {lab=YC}
N 520 660 520 690 {lab=YC}
N 520 600 540 600 {lab=VDDB}
N 540 600 540 570 {lab=VDDB}
N 520 570 540 570 {lab=VDDB}
N 520 570 520 520 {lab=VDDB}
N 520 720 540 720 {lab=VSS}
N 540 720 540 750 {lab=VSS}
N 520 750 540 750 {lab=VSS}
N 520 750 520 800 {lab=VSS}
N 320 660 360 660 {lab=YD}
N 360 660 360 380 {lab=YD}
N 120 60 120 300 {lab=YC}
N 120 300 280 300 {lab=YC}
N 280 300 560 300 {lab=YC}
N 560 300 560 660 {lab=YC}
N 560 660 520 660 {lab=YC}
N 280 300 280 600 {lab=YC}
N -100 -80 20 -80 {lab=VDDB}
N 20 -80 220 -80 {lab=VDDB}
N -100 200 20 200 {lab=VSS}
N 20 200 220 200 {lab=VSS}
N -100 520 20 520 {lab=VDDB}
N 20 520 320 520 {lab=VDDB}
N 320 520 520 520 {lab=VDDB}
N -100 800 20 800 {lab=VSS}
N 20 800 320 800 {lab=VSS}
N 320 800 520 800 {lab=VSS}
