v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {third-order passive filter, zero 50 kHz, poles 800 kHz and 6.6 MHz} -360 -330 0 0 0.3 0.3 {}
T {C2 179 pF} -225 -70 0 0 0.2 0.2 {}
T {R1 1.05 kOhm} -85 -100 0 0 0.2 0.2 {}
T {C1 3.03 nF, 1644 units of 1.84 pF} -85 20 0 0 0.2 0.2 {}
T {R2 1.36 kOhm} 20 -260 0 0 0.2 0.2 {}
T {C3 18.4 pF: 20 pF less an assumed 1.5 pF VCO control port} 195 -70 0 0 0.2 0.2 {}
T {precharge of the C1 plate to VMID} 400 -480 0 0 0.3 0.3 {}
T {wide: 1.2 kOhm at mid-rail at slow_cold, 80 Ohm at typ} 680 -40 0 0 0.2 0.2 {}
T {plate driver: rppd divider switched at the rails, about 150 Ohm to VDD/2} 1120 -530 0 0 0.3 0.3 {}
T {a switch at mid-rail barely conducts at 1.08 V and -40 C, so the switches sit at the rails} 1120 -500 0 0 0.2 0.2 {}
T {stacked pairs keep the off leakage into C1 low at 125 C} 1320 70 0 0 0.2 0.2 {}
N -360 -200 40 -200 {lab=VF}
N -240 -200 -240 -150 {lab=VF}
N -240 -90 -240 200 {lab=VSS}
N -100 -200 -100 -170 {lab=VF}
N -100 -110 -100 -50 {lab=PLATE}
N -100 -80 -40 -80 {lab=PLATE}
N -100 10 -100 200 {lab=VSS}
N 100 -200 260 -200 {lab=VCTRL}
N 180 -200 180 -150 {lab=VCTRL}
N 180 -90 180 200 {lab=VSS}
N -300 200 1240 200 {lab=VSS}
N 380 -400 1240 -400 {lab=VDD}
N 480 -400 480 -290 {lab=VDD}
N 480 -260 500 -260 {lab=VDD}
N 500 -400 500 -260 {lab=VDD}
N 480 -230 480 -170 {lab=preb}
N 480 -200 540 -200 {lab=preb}
N 440 -260 440 -140 {lab=PRE}
N 400 -200 440 -200 {lab=PRE}
N 480 -110 480 200 {lab=VSS}
N 480 -140 500 -140 {lab=VSS}
N 500 -140 500 200 {lab=VSS}
N 660 -280 1000 -280 {lab=PLATE}
N 720 -280 720 -230 {lab=PLATE}
N 1000 -280 1000 -50 {lab=PLATE}
N 920 -120 1000 -120 {lab=PLATE}
N 920 -170 920 -120 {lab=PLATE}
N 720 -200 740 -200 {lab=VSS}
N 720 -170 720 -100 {lab=VMID}
N 640 -100 800 -100 {lab=VMID}
N 800 -250 800 -100 {lab=VMID}
N 800 -250 920 -250 {lab=VMID}
N 920 -250 920 -230 {lab=VMID}
N 920 -200 940 -200 {lab=VDD}
N 1000 10 1000 200 {lab=VSS}
N 1220 -400 1220 -370 {lab=VDD}
N 1220 -340 1240 -340 {lab=VDD}
N 1220 -260 1240 -260 {lab=VDD}
N 1240 -400 1240 -260 {lab=VDD}
N 1180 -340 1180 -260 {lab=preb}
N 1140 -300 1180 -300 {lab=preb}
N 1220 -310 1220 -290 {lab=#net1}
N 1220 -230 1220 -200 {lab=#net2}
N 1220 -140 1220 -100 {lab=PLATE}
N 1220 -120 1280 -120 {lab=PLATE}
N 1220 -40 1220 0 {lab=#net3}
N 1220 60 1220 80 {lab=#net4}
N 1180 30 1180 110 {lab=PRE}
N 1140 70 1180 70 {lab=PRE}
N 1220 140 1220 200 {lab=VSS}
N 1220 30 1240 30 {lab=VSS}
N 1220 110 1240 110 {lab=VSS}
N 1240 30 1240 200 {lab=VSS}
C {iopin.sym} -360 -200 0 1 {name=p1 lab=VF}
C {iopin.sym} 260 -200 0 0 {name=p2 lab=VCTRL}
C {ipin.sym} 400 -200 0 0 {name=p3 lab=PRE}
C {iopin.sym} 640 -100 0 1 {name=p4 lab=VMID}
C {iopin.sym} 380 -400 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -240 -120 0 0 {name=C2 model=cap_cmim w=35e-6 l=35e-6 m=97 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -100 -140 0 0 {name=R1 w=4e-6 l=15.94e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -100 -20 0 0 {name=C1 model=cap_cmim w=35e-6 l=35e-6 m=1644 spiceprefix=X}
C {lab_pin.sym} -40 -80 0 1 {name=l1 lab=PLATE}
C {sg13g2_pr/rppd.sym} 70 -200 3 0 {name=R2 w=4e-6 l=20.72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 180 -120 0 0 {name=C3 model=cap_cmim w=35e-6 l=35e-6 m=10 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -260 0 0 {name=Mirp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -140 0 0 {name=Mirn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -200 0 1 {name=l2 lab=preb}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=Mtgn l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l3 lab=PRE}
C {lab_pin.sym} 740 -200 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 660 -280 0 0 {name=l5 lab=PLATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=Mtgp l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l6 lab=preb}
C {lab_pin.sym} 940 -200 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1000 -20 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -340 0 0 {name=Mpp1 l=0.3u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -260 0 0 {name=Mpp2 l=0.3u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -300 0 0 {name=l8 lab=preb}
C {sg13g2_pr/rppd.sym} 1220 -170 0 0 {name=Rpp w=10e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1220 -70 0 0 {name=Rpn w=10e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -120 0 1 {name=l9 lab=PLATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 30 0 0 {name=Mpn2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 110 0 0 {name=Mpn1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 70 0 0 {name=l10 lab=PRE}
