v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core} 300 -300 0 0 0.2 0.2 {}
T {pmos pair: sources on TOP, 20 Ohm below VDD, so the tank peak stays under 1.32 V at the fast corners} 1000 -10 0 0 0.2 0.2 {}
T {nmos pair: l = 0.4u has about 0.1 V less Vth than 0.2u, which leaves the tail 40 mV more at slow_cold} 1000 250 0 0 0.2 0.2 {}
T {wire loads} 290 310 0 0 0.2 0.2 {}
T {tail} 40 600 0 0 0.2 0.2 {}
T {22.5 times the bias diode 1.6u/0.13u, 2.25 mA, short L leaks least at 125 C} 40 625 0 0 0.2 0.2 {}
T {gate filter 50 kOhm and 3 pF, 150 ns, a corner near 1 MHz for the bias line noise} 40 650 0 0 0.2 0.2 {}
T {varactors} 1100 700 0 0 0.2 0.2 {}
T {channels coupled to the tank and held at VCTRL, gates at the quiet bias VG} 1100 725 0 0 0.2 0.2 {}
T {the gates never swing, so no oxide sees VG plus the tank swing} 1100 750 0 0 0.2 0.2 {}
T {RG 2 kOhm: the channel nodes follow VCTRL within about 15 ns} 1100 775 0 0 0.2 0.2 {}
T {CVC: local bypass of the second harmonic that the channels pump into VCTRL} 1100 800 0 0 0.2 0.2 {}
T {fixed tank trim} 560 655 0 0 0.2 0.2 {}
T {varactor gate bias} 1150 1300 0 0 0.2 0.2 {}
T {VG = VM + Vgs at 40 uA, so the C-V step tracks Vth with body effect near VDD/2} 1150 1325 0 0 0.2 0.2 {}
T {diode current fixed from the tail line: fed through a resistor, VG rose 0.12 V from slow_cold to fast_cold} 1150 1350 0 0 0.2 0.2 {}
T {filter 1 kOhm and 9.6 pF behind the diode: VG tunes the tank as VCTRL does, and the tank's start moves it, so it must settle in about 70 ns} 1150 1375 0 0 0.2 0.2 {}
T {divider taps: VM for the varactor bias and the off band switches, VLO for the on ones, 1 kOhm at VM} 1150 1400 0 0 0.2 0.2 {}
T {band 0: about 55 MHz step} 0 1850 0 0 0.2 0.2 {}
T {switch gate from VDDB buffers through an RC, so no tank ripple reaches an inverter whose gate sits at VDD} 0 1875 0 0 0.2 0.2 {}
T {input RC and first inverter low at VLO: a gate at VDD has no margin left for ripple at 1.32 V} 0 1900 0 0 0.2 0.2 {}
T {off: nodes at VM, so the coupled swing stays inside the rails} 0 1925 0 0 0.2 0.2 {}
T {on: nodes at VLO, so the switch oxide keeps its margin when they dip} 0 1950 0 0 0.2 0.2 {}
T {band 1: twice band 0} 0 2790 0 0 0.2 0.2 {}
T {output buffers} 0 3560 0 0 0.2 0.2 {}
T {output buffers} 0 4060 0 0 0.2 0.2 {}
T {output latch} 900 3830 0 0 0.2 0.2 {}
T {buffer supply decoupling} 1300 3870 0 0 0.2 0.2 {}
T {VDDB rippled 40 mV peak to peak at fast_hot without it, and VLO with it} 1300 3895 0 0 0.2 0.2 {}
T {divider clock buffer} 100 4680 0 0 0.2 0.2 {}
C {ipin.sym} 200 1000 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} 0 2200 0 0 {name=p2 lab=BAND0}
C {ipin.sym} 0 3050 0 0 {name=p3 lab=BAND1}
C {ipin.sym} 100 500 0 0 {name=p4 lab=PD}
C {ipin.sym} 100 420 0 0 {name=p5 lab=VBT}
C {opin.sym} 720 3760 0 0 {name=p6 lab=OUTP}
C {opin.sym} 720 4260 0 0 {name=p7 lab=OUTN}
C {opin.sym} 460 4760 0 0 {name=p8 lab=CKO}
C {iopin.sym} 300 130 0 0 {name=p9 lab=LP}
C {iopin.sym} 900 130 0 1 {name=p10 lab=LN}
C {iopin.sym} 100 -200 0 0 {name=p11 lab=VDD}
C {iopin.sym} 0 1300 0 0 {name=p12 lab=VDDB}
C {iopin.sym} 100 560 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 -140 0 0 {name=RTOP w=40e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 900 -30 0 0 {name=CTOP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 20 0 1 {name=MP1 l=0.2u w=240u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 20 0 0 {name=MP2 l=0.2u w=240u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 1 {name=MN1 l=0.4u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=MN2 l=0.4u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 380 220 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 820 220 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 420 0 0 {name=MT l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 400 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 420 3 0 {name=RT w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 400 480 0 0 {name=CT model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 480 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 500 0 0 {name=MC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 700 3 0 {name=CF model=cap_cmim w=20.15e-6 l=20.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 760 0 0 {name=CC1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 760 0 0 {name=CC2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 880 0 1 {name=MV1 l=0.5u w=298u ng=149 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=MV2 l=0.5u w=298u ng=149 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 340 880 0 0 {name=RG1 w=2e-6 l=15.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 860 880 0 0 {name=RG2 w=2e-6 l=15.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 240 880 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 880 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 930 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 1030 0 0 {name=CVC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 740 1030 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 1400 0 0 {name=RD1 w=1e-6 l=7.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 1520 0 0 {name=RD2 w=1e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 1640 0 0 {name=RD3 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 80 1640 0 0 {name=CVLO model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 1 {name=MGP l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=MGQ l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1540 0 1 {name=MGS l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1540 0 0 {name=MVB l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 1450 3 0 {name=RVF w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1000 1480 0 0 {name=CVF model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 2200 3 0 {name=RI0 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 2260 0 0 {name=CI0 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2140 0 0 {name=MI0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2260 0 0 {name=MI0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2140 0 0 {name=MJ0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2260 0 0 {name=MJ0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 2100 3 0 {name=RS0 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2240 0 0 {name=MK0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2360 0 0 {name=MK0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2130 0 0 {name=CG0 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 2200 0 0 {name=CB0A model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1620 2200 0 0 {name=CB0B model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2300 3 1 {name=MS0 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1380 2420 0 0 {name=RA0 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 2420 0 0 {name=RB0 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1740 2510 0 0 {name=CBB0 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 3050 3 0 {name=RI1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 3110 0 0 {name=CI1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2990 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3110 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2990 0 0 {name=MJ1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 3110 0 0 {name=MJ1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 2950 3 0 {name=RS1 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3090 0 0 {name=MK1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3210 0 0 {name=MK1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2980 0 0 {name=CG1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 3050 0 0 {name=CB1A model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1620 3050 0 0 {name=CB1B model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3150 3 1 {name=MS1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1380 3270 0 0 {name=RA1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 3270 0 0 {name=RB1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1740 3360 0 0 {name=CBB1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 3730 0 0 {name=CXP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3700 0 0 {name=M1PP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3820 0 0 {name=M1PN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 3920 1 0 {name=RXP w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 180 3820 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 3700 0 0 {name=M2PP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 3820 0 0 {name=M2PN l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 4000 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 4230 0 0 {name=CXN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4200 0 0 {name=M1NP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4320 0 0 {name=M1NN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 4420 1 0 {name=RXN w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 180 4320 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 4200 0 0 {name=M2NP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 4320 0 0 {name=M2NN l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 4500 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3950 0 0 {name=MLO1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4070 0 0 {name=MLO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3950 0 0 {name=MLO2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 4070 0 0 {name=MLO2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 4010 0 0 {name=CDB model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {ckbuf.sym} 300 4800 0 0 {name=xckbuf }
N 100 -200 600 -200 {lab=VDD}
N 600 -200 600 -170 {lab=VDD}
N 600 -110 600 -60 {lab=TOP}
N 480 -60 540 -60 {lab=TOP}
N 540 -60 600 -60 {lab=TOP}
N 600 -60 720 -60 {lab=TOP}
N 720 -60 900 -60 {lab=TOP}
N 900 0 900 30 {lab=VSS}
N 480 -60 480 -10 {lab=TOP}
N 720 -60 720 -10 {lab=TOP}
N 480 50 480 110 {lab=LP}
N 480 110 480 130 {lab=LP}
N 480 130 480 150 {lab=LP}
N 480 150 480 190 {lab=LP}
N 480 190 480 230 {lab=LP}
N 720 50 720 90 {lab=LN}
N 720 90 720 130 {lab=LN}
N 720 130 720 170 {lab=LN}
N 720 170 720 190 {lab=LN}
N 720 190 720 230 {lab=LN}
N 520 20 560 20 {lab=LN}
N 560 20 560 90 {lab=LN}
N 560 90 720 90 {lab=LN}
N 680 20 640 20 {lab=LP}
N 640 20 640 110 {lab=LP}
N 640 110 480 110 {lab=LP}
N 520 260 560 260 {lab=LN}
N 560 260 560 170 {lab=LN}
N 560 170 720 170 {lab=LN}
N 680 260 640 260 {lab=LP}
N 640 260 640 150 {lab=LP}
N 640 150 480 150 {lab=LP}
N 480 130 300 130 {lab=LP}
N 720 130 900 130 {lab=LN}
N 480 190 380 190 {lab=LP}
N 380 250 380 280 {lab=VSS}
N 720 190 820 190 {lab=LN}
N 820 250 820 280 {lab=VSS}
N 480 290 480 320 {lab=TAIL}
N 480 320 600 320 {lab=TAIL}
N 600 320 660 320 {lab=TAIL}
N 660 320 720 320 {lab=TAIL}
N 720 320 720 290 {lab=TAIL}
N 600 320 600 350 {lab=TAIL}
N 600 350 600 390 {lab=TAIL}
N 600 350 760 350 {lab=TAIL}
N 760 350 760 370 {lab=TAIL}
N 760 430 760 560 {lab=VSS}
N 600 450 600 560 {lab=VSS}
N 330 420 365 420 {lab=VBTI}
N 365 420 400 420 {lab=VBTI}
N 400 420 480 420 {lab=VBTI}
N 480 420 560 420 {lab=VBTI}
N 400 420 400 450 {lab=VBTI}
N 400 510 400 560 {lab=VSS}
N 480 420 480 450 {lab=VBTI}
N 480 510 480 560 {lab=VSS}
N 100 420 200 420 {lab=VBT}
N 200 420 270 420 {lab=VBT}
N 200 420 200 470 {lab=VBT}
N 100 500 160 500 {lab=PD}
N 100 560 200 560 {lab=VSS}
N 200 560 400 560 {lab=VSS}
N 400 560 480 560 {lab=VSS}
N 480 560 600 560 {lab=VSS}
N 600 560 760 560 {lab=VSS}
N 200 530 200 560 {lab=VSS}
N 480 700 570 700 {lab=LP}
N 630 700 720 700 {lab=LN}
N 480 700 480 730 {lab=LP}
N 720 700 720 730 {lab=LN}
N 480 790 480 820 {lab=CHP}
N 480 820 480 850 {lab=CHP}
N 480 820 440 820 {lab=CHP}
N 440 820 400 820 {lab=CHP}
N 400 820 340 820 {lab=CHP}
N 340 820 240 820 {lab=CHP}
N 440 820 440 940 {lab=CHP}
N 440 940 480 940 {lab=CHP}
N 480 940 480 910 {lab=CHP}
N 720 790 720 820 {lab=CHN}
N 720 820 720 850 {lab=CHN}
N 720 820 760 820 {lab=CHN}
N 760 820 800 820 {lab=CHN}
N 800 820 860 820 {lab=CHN}
N 860 820 960 820 {lab=CHN}
N 760 820 760 940 {lab=CHN}
N 760 940 720 940 {lab=CHN}
N 720 940 720 910 {lab=CHN}
N 340 820 340 850 {lab=CHP}
N 860 820 860 850 {lab=CHN}
N 240 820 240 850 {lab=CHP}
N 240 910 240 940 {lab=VSS}
N 960 820 960 850 {lab=CHN}
N 960 910 960 940 {lab=VSS}
N 520 880 560 880 {lab=VG}
N 560 880 620 880 {lab=VG}
N 620 880 680 880 {lab=VG}
N 560 880 560 900 {lab=VG}
N 200 1000 340 1000 {lab=VCTRL}
N 340 1000 640 1000 {lab=VCTRL}
N 640 1000 740 1000 {lab=VCTRL}
N 740 1000 860 1000 {lab=VCTRL}
N 340 910 340 1000 {lab=VCTRL}
N 860 910 860 1000 {lab=VCTRL}
N 640 1060 640 1090 {lab=VSS}
N 740 1060 740 1090 {lab=VSS}
N 0 1300 200 1300 {lab=VDDB}
N 200 1300 480 1300 {lab=VDDB}
N 480 1300 720 1300 {lab=VDDB}
N 200 1300 200 1370 {lab=VDDB}
N 200 1430 200 1460 {lab=VM}
N 200 1460 200 1490 {lab=VM}
N 200 1550 200 1580 {lab=VLO}
N 200 1580 200 1610 {lab=VLO}
N 200 1670 200 1800 {lab=VSS}
N 200 1580 140 1580 {lab=VLO}
N 140 1580 80 1580 {lab=VLO}
N 80 1580 80 1610 {lab=VLO}
N 80 1670 80 1800 {lab=VSS}
N 0 1800 80 1800 {lab=VSS}
N 80 1800 200 1800 {lab=VSS}
N 480 1300 480 1370 {lab=VDDB}
N 720 1300 720 1370 {lab=VDDB}
N 520 1400 600 1400 {lab=#net1}
N 600 1400 680 1400 {lab=#net1}
N 600 1400 600 1460 {lab=#net1}
N 600 1460 480 1460 {lab=#net1}
N 480 1430 480 1460 {lab=#net1}
N 480 1460 480 1510 {lab=#net1}
N 480 1570 480 1600 {lab=VSS}
N 520 1540 550 1540 {lab=VBTI}
N 720 1430 720 1450 {lab=VG0}
N 720 1450 720 1470 {lab=VG0}
N 720 1470 720 1510 {lab=VG0}
N 680 1540 660 1540 {lab=VG0}
N 660 1540 660 1470 {lab=VG0}
N 660 1470 720 1470 {lab=VG0}
N 200 1460 300 1460 {lab=VM}
N 300 1460 300 1600 {lab=VM}
N 300 1600 300 1720 {lab=VM}
N 300 1720 720 1720 {lab=VM}
N 720 1720 720 1570 {lab=VM}
N 720 1450 800 1450 {lab=VG0}
N 800 1450 870 1450 {lab=VG0}
N 930 1450 1000 1450 {lab=VG}
N 1000 1510 1000 1540 {lab=VSS}
N 1000 1450 1060 1450 {lab=VG}
N 0 2200 70 2200 {lab=BAND0}
N 130 2200 200 2200 {lab=#net2}
N 200 2200 260 2200 {lab=#net2}
N 200 2200 200 2230 {lab=#net2}
N 200 2290 200 2560 {lab=VSS}
N 280 2060 320 2060 {lab=VDDB}
N 320 2060 480 2060 {lab=VDDB}
N 260 2140 260 2200 {lab=#net2}
N 260 2200 260 2260 {lab=#net2}
N 260 2140 280 2140 {lab=#net2}
N 260 2260 280 2260 {lab=#net2}
N 320 2060 320 2110 {lab=VDDB}
N 320 2290 320 2320 {lab=VLO}
N 320 2170 320 2200 {lab=#net3}
N 320 2200 320 2230 {lab=#net3}
N 320 2200 420 2200 {lab=#net3}
N 420 2140 420 2200 {lab=#net3}
N 420 2200 420 2260 {lab=#net3}
N 420 2140 440 2140 {lab=#net3}
N 420 2260 440 2260 {lab=#net3}
N 480 2060 480 2110 {lab=VDDB}
N 480 2290 480 2560 {lab=VSS}
N 480 2170 480 2200 {lab=#net4}
N 480 2200 480 2230 {lab=#net4}
N 480 2200 560 2200 {lab=#net4}
N 560 2100 560 2200 {lab=#net4}
N 560 2200 560 2300 {lab=#net4}
N 560 2100 610 2100 {lab=#net4}
N 560 2300 660 2300 {lab=#net4}
N 660 2240 660 2300 {lab=#net4}
N 660 2300 660 2360 {lab=#net4}
N 660 2240 680 2240 {lab=#net4}
N 660 2360 680 2360 {lab=#net4}
N 720 2210 720 2180 {lab=VM}
N 720 2390 720 2420 {lab=VLO}
N 720 2270 720 2300 {lab=#net5}
N 720 2300 720 2330 {lab=#net5}
N 720 2300 780 2300 {lab=#net5}
N 780 2300 780 2480 {lab=#net5}
N 780 2480 1380 2480 {lab=#net5}
N 670 2100 800 2100 {lab=#net6}
N 800 2100 1500 2100 {lab=#net6}
N 800 2160 800 2200 {lab=VSS}
N 1380 2170 1380 2140 {lab=LP}
N 1620 2170 1620 2140 {lab=LN}
N 1500 2100 1500 2280 {lab=#net6}
N 1500 2320 1500 2350 {lab=VSS}
N 1380 2230 1380 2320 {lab=#net7}
N 1380 2320 1470 2320 {lab=#net7}
N 1620 2230 1620 2320 {lab=#net8}
N 1620 2320 1530 2320 {lab=#net8}
N 1380 2320 1380 2390 {lab=#net7}
N 1620 2320 1620 2390 {lab=#net8}
N 1380 2450 1380 2480 {lab=#net5}
N 1380 2480 1620 2480 {lab=#net5}
N 1620 2480 1740 2480 {lab=#net5}
N 1620 2450 1620 2480 {lab=#net5}
N 1740 2540 1740 2560 {lab=VSS}
N 0 2560 200 2560 {lab=VSS}
N 200 2560 480 2560 {lab=VSS}
N 480 2560 1740 2560 {lab=VSS}
N 0 3050 70 3050 {lab=BAND1}
N 130 3050 200 3050 {lab=#net9}
N 200 3050 260 3050 {lab=#net9}
N 200 3050 200 3080 {lab=#net9}
N 200 3140 200 3410 {lab=VSS}
N 280 2910 320 2910 {lab=VDDB}
N 320 2910 480 2910 {lab=VDDB}
N 260 2990 260 3050 {lab=#net9}
N 260 3050 260 3110 {lab=#net9}
N 260 2990 280 2990 {lab=#net9}
N 260 3110 280 3110 {lab=#net9}
N 320 2910 320 2960 {lab=VDDB}
N 320 3140 320 3170 {lab=VLO}
N 320 3020 320 3050 {lab=#net10}
N 320 3050 320 3080 {lab=#net10}
N 320 3050 420 3050 {lab=#net10}
N 420 2990 420 3050 {lab=#net10}
N 420 3050 420 3110 {lab=#net10}
N 420 2990 440 2990 {lab=#net10}
N 420 3110 440 3110 {lab=#net10}
N 480 2910 480 2960 {lab=VDDB}
N 480 3140 480 3410 {lab=VSS}
N 480 3020 480 3050 {lab=#net11}
N 480 3050 480 3080 {lab=#net11}
N 480 3050 560 3050 {lab=#net11}
N 560 2950 560 3050 {lab=#net11}
N 560 3050 560 3150 {lab=#net11}
N 560 2950 610 2950 {lab=#net11}
N 560 3150 660 3150 {lab=#net11}
N 660 3090 660 3150 {lab=#net11}
N 660 3150 660 3210 {lab=#net11}
N 660 3090 680 3090 {lab=#net11}
N 660 3210 680 3210 {lab=#net11}
N 720 3060 720 3030 {lab=VM}
N 720 3240 720 3270 {lab=VLO}
N 720 3120 720 3150 {lab=#net12}
N 720 3150 720 3180 {lab=#net12}
N 720 3150 780 3150 {lab=#net12}
N 780 3150 780 3330 {lab=#net12}
N 780 3330 1380 3330 {lab=#net12}
N 670 2950 800 2950 {lab=#net13}
N 800 2950 1500 2950 {lab=#net13}
N 800 3010 800 3050 {lab=VSS}
N 1380 3020 1380 2990 {lab=LP}
N 1620 3020 1620 2990 {lab=LN}
N 1500 2950 1500 3130 {lab=#net13}
N 1500 3170 1500 3200 {lab=VSS}
N 1380 3080 1380 3170 {lab=#net14}
N 1380 3170 1470 3170 {lab=#net14}
N 1620 3080 1620 3170 {lab=#net15}
N 1620 3170 1530 3170 {lab=#net15}
N 1380 3170 1380 3240 {lab=#net14}
N 1620 3170 1620 3240 {lab=#net15}
N 1380 3300 1380 3330 {lab=#net12}
N 1380 3330 1620 3330 {lab=#net12}
N 1620 3330 1740 3330 {lab=#net12}
N 1620 3300 1620 3330 {lab=#net12}
N 1740 3390 1740 3410 {lab=VSS}
N 0 3410 200 3410 {lab=VSS}
N 200 3410 480 3410 {lab=VSS}
N 480 3410 1740 3410 {lab=VSS}
N 100 3700 100 3670 {lab=LP}
N 260 3640 320 3640 {lab=VDDB}
N 320 3640 560 3640 {lab=VDDB}
N 100 3760 180 3760 {lab=#net16}
N 180 3760 260 3760 {lab=#net16}
N 260 3700 260 3760 {lab=#net16}
N 260 3760 260 3820 {lab=#net16}
N 260 3820 260 3920 {lab=#net16}
N 260 3700 280 3700 {lab=#net16}
N 260 3820 280 3820 {lab=#net16}
N 320 3640 320 3670 {lab=VDDB}
N 320 3850 320 3880 {lab=VSS}
N 260 3920 270 3920 {lab=#net16}
N 320 3730 320 3760 {lab=YP}
N 320 3760 320 3790 {lab=YP}
N 320 3760 420 3760 {lab=YP}
N 420 3760 460 3760 {lab=YP}
N 460 3760 500 3760 {lab=YP}
N 330 3920 420 3920 {lab=YP}
N 420 3920 420 3760 {lab=YP}
N 180 3760 180 3790 {lab=#net16}
N 180 3850 180 3880 {lab=VSS}
N 500 3700 500 3760 {lab=YP}
N 500 3760 500 3820 {lab=YP}
N 500 3700 520 3700 {lab=YP}
N 500 3820 520 3820 {lab=YP}
N 560 3640 560 3670 {lab=VDDB}
N 560 3850 560 3880 {lab=VSS}
N 560 3730 560 3760 {lab=OUTP}
N 560 3760 560 3790 {lab=OUTP}
N 560 3760 720 3760 {lab=OUTP}
N 420 3920 420 3970 {lab=YP}
N 420 4030 420 4060 {lab=VSS}
N 100 4200 100 4170 {lab=LN}
N 260 4140 320 4140 {lab=VDDB}
N 320 4140 560 4140 {lab=VDDB}
N 100 4260 180 4260 {lab=#net17}
N 180 4260 260 4260 {lab=#net17}
N 260 4200 260 4260 {lab=#net17}
N 260 4260 260 4320 {lab=#net17}
N 260 4320 260 4420 {lab=#net17}
N 260 4200 280 4200 {lab=#net17}
N 260 4320 280 4320 {lab=#net17}
N 320 4140 320 4170 {lab=VDDB}
N 320 4350 320 4380 {lab=VSS}
N 260 4420 270 4420 {lab=#net17}
N 320 4230 320 4260 {lab=YN}
N 320 4260 320 4290 {lab=YN}
N 320 4260 420 4260 {lab=YN}
N 420 4260 460 4260 {lab=YN}
N 460 4260 500 4260 {lab=YN}
N 330 4420 420 4420 {lab=YN}
N 420 4420 420 4260 {lab=YN}
N 180 4260 180 4290 {lab=#net17}
N 180 4350 180 4380 {lab=VSS}
N 500 4200 500 4260 {lab=YN}
N 500 4260 500 4320 {lab=YN}
N 500 4200 520 4200 {lab=YN}
N 500 4320 520 4320 {lab=YN}
N 560 4140 560 4170 {lab=VDDB}
N 560 4350 560 4380 {lab=VSS}
N 560 4230 560 4260 {lab=OUTN}
N 560 4260 560 4290 {lab=OUTN}
N 560 4260 720 4260 {lab=OUTN}
N 420 4420 420 4470 {lab=YN}
N 420 4530 420 4560 {lab=VSS}
N 880 3890 920 3890 {lab=VDDB}
N 920 3890 1120 3890 {lab=VDDB}
N 920 3890 920 3920 {lab=VDDB}
N 1120 3890 1120 3920 {lab=VDDB}
N 920 4100 920 4130 {lab=VSS}
N 1120 4100 1120 4130 {lab=VSS}
N 860 3950 860 4010 {lab=YN}
N 860 4010 860 4070 {lab=YN}
N 860 3950 880 3950 {lab=YN}
N 860 4070 880 4070 {lab=YN}
N 920 3980 920 4010 {lab=YP}
N 920 4010 920 4040 {lab=YP}
N 920 4010 990 4010 {lab=YP}
N 990 4010 1060 4010 {lab=YP}
N 1060 3950 1060 4010 {lab=YP}
N 1060 4010 1060 4070 {lab=YP}
N 1060 3950 1080 3950 {lab=YP}
N 1060 4070 1080 4070 {lab=YP}
N 1120 3980 1120 4010 {lab=YN}
N 1120 4010 1120 4040 {lab=YN}
N 1120 4010 1160 4010 {lab=YN}
N 1160 4010 1160 4150 {lab=YN}
N 1160 4150 1000 4150 {lab=YN}
N 1000 4150 840 4150 {lab=YN}
N 840 4150 840 4010 {lab=YN}
N 840 4010 860 4010 {lab=YN}
N 1400 3980 1400 3950 {lab=VDDB}
N 1400 4040 1400 4070 {lab=VSS}
N 220 4760 180 4760 {lab=LP}
N 220 4780 180 4780 {lab=LN}
N 220 4840 180 4840 {lab=VDDB}
N 380 4840 420 4840 {lab=VSS}
N 380 4760 460 4760 {lab=CKO}
C {lab_wire.sym} 540 -60 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 900 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 20 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 20 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 260 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 260 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 280 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 280 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 660 320 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 600 420 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 365 420 0 0 {name=l11 sig_type=std_logic lab=VBTI}
C {lab_pin.sym} 200 500 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 700 0 0 {name=l13 sig_type=std_logic lab=LP}
C {lab_pin.sym} 720 700 0 1 {name=l14 sig_type=std_logic lab=LN}
C {lab_pin.sym} 480 880 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 880 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 400 820 0 0 {name=l17 sig_type=std_logic lab=CHP}
C {lab_wire.sym} 800 820 0 0 {name=l18 sig_type=std_logic lab=CHN}
C {lab_pin.sym} 240 940 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 940 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 620 880 0 0 {name=l21 sig_type=std_logic lab=VG}
C {lab_pin.sym} 560 960 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1090 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1090 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1800 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 140 1580 0 0 {name=l26 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 480 1400 0 0 {name=l27 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 720 1400 0 1 {name=l28 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 480 1540 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1600 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 1540 0 1 {name=l31 sig_type=std_logic lab=VBTI}
C {lab_pin.sym} 720 1540 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 1600 0 0 {name=l33 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1000 1540 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1450 0 1 {name=l35 sig_type=std_logic lab=VG}
C {lab_wire.sym} 800 1450 0 0 {name=l36 sig_type=std_logic lab=VG0}
C {lab_pin.sym} 280 2060 0 0 {name=l37 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 320 2140 0 1 {name=l38 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 320 2260 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2320 0 1 {name=l40 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 480 2140 0 1 {name=l41 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 480 2260 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2240 0 1 {name=l43 sig_type=std_logic lab=VM}
C {lab_pin.sym} 720 2360 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2180 0 1 {name=l45 sig_type=std_logic lab=VM}
C {lab_pin.sym} 720 2420 0 1 {name=l46 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 800 2200 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 2140 0 0 {name=l48 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1620 2140 0 1 {name=l49 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1500 2350 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 2560 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2910 0 0 {name=l52 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 320 2990 0 1 {name=l53 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 320 3110 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3170 0 1 {name=l55 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 480 2990 0 1 {name=l56 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 480 3110 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 3090 0 1 {name=l58 sig_type=std_logic lab=VM}
C {lab_pin.sym} 720 3210 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 3030 0 1 {name=l60 sig_type=std_logic lab=VM}
C {lab_pin.sym} 720 3270 0 1 {name=l61 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 800 3050 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 2990 0 0 {name=l63 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1620 2990 0 1 {name=l64 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1500 3200 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 3410 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 3670 0 0 {name=l67 sig_type=std_logic lab=LP}
C {lab_pin.sym} 260 3640 0 0 {name=l68 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 320 3700 0 1 {name=l69 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 320 3820 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3880 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 3880 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 3700 0 1 {name=l73 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 560 3820 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 3880 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 4060 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 460 3760 0 0 {name=l77 sig_type=std_logic lab=YP}
C {lab_pin.sym} 100 4170 0 0 {name=l78 sig_type=std_logic lab=LN}
C {lab_pin.sym} 260 4140 0 0 {name=l79 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 320 4200 0 1 {name=l80 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 320 4320 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 4380 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 4380 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 4200 0 1 {name=l84 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 560 4320 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 4380 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 4560 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 460 4260 0 0 {name=l88 sig_type=std_logic lab=YN}
C {lab_pin.sym} 880 3890 0 0 {name=l89 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 920 3950 0 1 {name=l90 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 920 4070 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 3950 0 1 {name=l92 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 1120 4070 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 4130 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 4130 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 990 4010 0 0 {name=l96 sig_type=std_logic lab=YP}
C {lab_wire.sym} 1000 4150 0 0 {name=l97 sig_type=std_logic lab=YN}
C {lab_pin.sym} 1400 3950 0 0 {name=l98 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 1400 4070 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 4760 0 0 {name=l100 sig_type=std_logic lab=LP}
C {lab_pin.sym} 180 4780 0 0 {name=l101 sig_type=std_logic lab=LN}
C {lab_pin.sym} 180 4840 0 0 {name=l102 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 420 4840 0 1 {name=l103 sig_type=std_logic lab=VSS}
