v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -400 50 0 0 {name=p2 lab=BAND0}
C {ipin.sym} -400 100 0 0 {name=p3 lab=BAND1}
C {ipin.sym} -400 150 0 0 {name=p4 lab=PD}
C {ipin.sym} -400 200 0 0 {name=p5 lab=VBT}
C {opin.sym} -400 250 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 300 0 0 {name=p7 lab=OUTN}
C {opin.sym} -400 350 0 0 {name=p8 lab=CKO}
C {iopin.sym} -400 400 0 0 {name=p9 lab=LP}
C {iopin.sym} -400 450 0 0 {name=p10 lab=LN}
C {iopin.sym} -400 500 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 550 0 0 {name=p12 lab=VDDB}
C {iopin.sym} -400 600 0 0 {name=p13 lab=VSS}
T {core} -40 -120 0 0 0.2 0.2 {}
T {pmos pair: sources on TOP, 20 Ohm below VDD, so the tank peak stays under 1.32 V at the fast corners} -40 -90 0 0 0.2 0.2 {}
T {nmos pair: l = 0.4u has about 0.1 V less Vth than 0.2u, which leaves the tail 40 mV more at slow_cold} -40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=RTOP w=40e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 90 0 0 {name=l2 lab=TOP}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=CTOP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l3 lab=TOP}
C {lab_pin.sym} 300 90 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 60 0 0 {name=MP1 l=0.2u w=240u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l5 lab=TOP}
C {lab_pin.sym} 580 60 0 0 {name=l6 lab=LN}
C {lab_pin.sym} 620 90 0 1 {name=l7 lab=LP}
C {lab_pin.sym} 620 60 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=MP2 l=0.2u w=240u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l9 lab=TOP}
C {lab_pin.sym} 880 60 0 0 {name=l10 lab=LP}
C {lab_pin.sym} 920 90 0 1 {name=l11 lab=LN}
C {lab_pin.sym} 920 60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MN1 l=0.4u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=LP}
C {lab_pin.sym} 1180 60 0 0 {name=l14 lab=LN}
C {lab_pin.sym} 1220 90 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1220 60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=MN2 l=0.4u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l17 lab=LN}
C {lab_pin.sym} 1480 60 0 0 {name=l18 lab=LP}
C {lab_pin.sym} 1520 90 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 1520 60 0 1 {name=l20 lab=VSS}
T {tail} -40 440 0 0 0.2 0.2 {}
T {22.5 times the bias diode 1.6u/0.13u, 2.25 mA, short L leaks least at 125 C} -40 470 0 0 0.2 0.2 {}
T {gate filter 50 kOhm and 3 pF, 150 ns, a corner near 1 MHz for the bias line noise} -40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MT l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} -20 620 0 0 {name=l22 lab=VBTI}
C {lab_pin.sym} 20 650 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 620 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 620 0 0 {name=MC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 590 0 1 {name=l25 lab=VBT}
C {lab_pin.sym} 280 620 0 0 {name=l26 lab=PD}
C {lab_pin.sym} 320 650 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 620 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 620 0 0 {name=RT w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 590 0 0 {name=l29 lab=VBT}
C {lab_pin.sym} 600 650 0 0 {name=l30 lab=VBTI}
C {sg13g2_pr/cap_cmim.sym} 900 620 0 0 {name=CT model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 590 0 0 {name=l31 lab=VBTI}
C {lab_pin.sym} 900 650 0 0 {name=l32 lab=VSS}
T {varactors} -40 1000 0 0 0.2 0.2 {}
T {channels coupled to the tank and held at VCTRL, gates at the quiet bias VG} -40 1030 0 0 0.2 0.2 {}
T {the gates never swing, so no oxide sees VG plus the tank swing} -40 1060 0 0 0.2 0.2 {}
T {RG 2 kOhm: the channel nodes follow VCTRL within about 15 ns} -40 1090 0 0 0.2 0.2 {}
T {CVC: local bypass of the second harmonic that the channels pump into VCTRL} -40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1240 0 0 {name=CC1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1210 0 0 {name=l33 lab=LP}
C {lab_pin.sym} 0 1270 0 0 {name=l34 lab=CHP}
C {sg13g2_pr/cap_cmim.sym} 300 1240 0 0 {name=CC2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1210 0 0 {name=l35 lab=LN}
C {lab_pin.sym} 300 1270 0 0 {name=l36 lab=CHN}
C {sg13g2_pr/rppd.sym} 600 1240 0 0 {name=RG1 w=2e-6 l=15.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1210 0 0 {name=l37 lab=CHP}
C {lab_pin.sym} 600 1270 0 0 {name=l38 lab=VCTRL}
C {sg13g2_pr/rppd.sym} 900 1240 0 0 {name=RG2 w=2e-6 l=15.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1210 0 0 {name=l39 lab=CHN}
C {lab_pin.sym} 900 1270 0 0 {name=l40 lab=VCTRL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1240 0 0 {name=MV1 l=0.5u w=298u ng=149 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1210 0 1 {name=l41 lab=CHP}
C {lab_pin.sym} 1180 1240 0 0 {name=l42 lab=VG}
C {lab_pin.sym} 1220 1270 0 1 {name=l43 lab=CHP}
C {lab_pin.sym} 1220 1240 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1240 0 0 {name=MV2 l=0.5u w=298u ng=149 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1210 0 1 {name=l45 lab=CHN}
C {lab_pin.sym} 1480 1240 0 0 {name=l46 lab=VG}
C {lab_pin.sym} 1520 1270 0 1 {name=l47 lab=CHN}
C {lab_pin.sym} 1520 1240 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 1240 0 0 {name=CVC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1210 0 0 {name=l49 lab=VCTRL}
C {lab_pin.sym} 1800 1270 0 0 {name=l50 lab=VSS}
T {varactor gate bias} -40 1620 0 0 0.2 0.2 {}
T {VG = VM + Vgs at 40 uA, so the C-V step tracks Vth with body effect near VDD/2} -40 1650 0 0 0.2 0.2 {}
T {diode current fixed from the tail line: fed through a resistor, VG rose 0.12 V from slow_cold to fast_cold} -40 1680 0 0 0.2 0.2 {}
T {filter 1 kOhm and 9.6 pF behind the diode: VG tunes the tank as VCTRL does, and the tank's start moves it, so it must settle in about 70 ns} -40 1710 0 0 0.2 0.2 {}
T {divider taps: VM for the varactor bias and the off band switches, VLO for the on ones, 1 kOhm at VM} -40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1860 0 0 {name=RD1 w=1e-6 l=7.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1830 0 0 {name=l51 lab=VDDB}
C {lab_pin.sym} 0 1890 0 0 {name=l52 lab=VM}
C {sg13g2_pr/rppd.sym} 300 1860 0 0 {name=RD2 w=1e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1830 0 0 {name=l53 lab=VM}
C {lab_pin.sym} 300 1890 0 0 {name=l54 lab=VLO}
C {sg13g2_pr/rppd.sym} 600 1860 0 0 {name=RD3 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1830 0 0 {name=l55 lab=VLO}
C {lab_pin.sym} 600 1890 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 1860 0 0 {name=CVLO model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1830 0 0 {name=l57 lab=VLO}
C {lab_pin.sym} 900 1890 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1860 0 0 {name=MGS l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l59 lab=NG}
C {lab_pin.sym} 1180 1860 0 0 {name=l60 lab=VBTI}
C {lab_pin.sym} 1220 1890 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 1860 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1860 0 0 {name=MGP l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 1 {name=l63 lab=VDDB}
C {lab_pin.sym} 1480 1860 0 0 {name=l64 lab=NG}
C {lab_pin.sym} 1520 1890 0 1 {name=l65 lab=NG}
C {lab_pin.sym} 1520 1860 0 1 {name=l66 lab=VDDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1860 0 0 {name=MGQ l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 1 {name=l67 lab=VDDB}
C {lab_pin.sym} 1780 1860 0 0 {name=l68 lab=NG}
C {lab_pin.sym} 1820 1890 0 1 {name=l69 lab=VG0}
C {lab_pin.sym} 1820 1860 0 1 {name=l70 lab=VDDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1860 0 0 {name=MVB l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1830 0 1 {name=l71 lab=VG0}
C {lab_pin.sym} 2080 1860 0 0 {name=l72 lab=VG0}
C {lab_pin.sym} 2120 1890 0 1 {name=l73 lab=VM}
C {lab_pin.sym} 2120 1860 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/rppd.sym} 2400 1860 0 0 {name=RVF w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1830 0 0 {name=l75 lab=VG0}
C {lab_pin.sym} 2400 1890 0 0 {name=l76 lab=VG}
C {sg13g2_pr/cap_cmim.sym} 2700 1860 0 0 {name=CVF model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1830 0 0 {name=l77 lab=VG}
C {lab_pin.sym} 2700 1890 0 0 {name=l78 lab=VSS}
T {fixed tank trim} -40 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2360 0 0 {name=CF model=cap_cmim w=20.15e-6 l=20.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2330 0 0 {name=l79 lab=LP}
C {lab_pin.sym} 0 2390 0 0 {name=l80 lab=LN}
T {band 0: about 55 MHz step} -40 2740 0 0 0.2 0.2 {}
T {switch gate from VDDB buffers through an RC, so no tank ripple reaches an inverter whose gate sits at VDD} -40 2770 0 0 0.2 0.2 {}
T {input RC and first inverter low at VLO: a gate at VDD has no margin left for ripple at 1.32 V} -40 2800 0 0 0.2 0.2 {}
T {off: nodes at VM, so the coupled swing stays inside the rails} -40 2830 0 0 0.2 0.2 {}
T {on: nodes at VLO, so the switch oxide keeps its margin when they dip} -40 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2980 0 0 {name=RI0 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2950 0 0 {name=l81 lab=BAND0}
C {lab_pin.sym} 0 3010 0 0 {name=l82 lab=BI0}
C {sg13g2_pr/cap_cmim.sym} 300 2980 0 0 {name=CI0 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2950 0 0 {name=l83 lab=BI0}
C {lab_pin.sym} 300 3010 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2980 0 0 {name=MI0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2950 0 1 {name=l85 lab=VDDB}
C {lab_pin.sym} 580 2980 0 0 {name=l86 lab=BI0}
C {lab_pin.sym} 620 3010 0 1 {name=l87 lab=NB0}
C {lab_pin.sym} 620 2980 0 1 {name=l88 lab=VDDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2980 0 0 {name=MI0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2950 0 1 {name=l89 lab=NB0}
C {lab_pin.sym} 880 2980 0 0 {name=l90 lab=BI0}
C {lab_pin.sym} 920 3010 0 1 {name=l91 lab=VLO}
C {lab_pin.sym} 920 2980 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2980 0 0 {name=MJ0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2950 0 1 {name=l93 lab=VDDB}
C {lab_pin.sym} 1180 2980 0 0 {name=l94 lab=NB0}
C {lab_pin.sym} 1220 3010 0 1 {name=l95 lab=G0}
C {lab_pin.sym} 1220 2980 0 1 {name=l96 lab=VDDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2980 0 0 {name=MJ0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2950 0 1 {name=l97 lab=G0}
C {lab_pin.sym} 1480 2980 0 0 {name=l98 lab=NB0}
C {lab_pin.sym} 1520 3010 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1520 2980 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 2980 0 0 {name=RS0 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2950 0 0 {name=l101 lab=G0}
C {lab_pin.sym} 1800 3010 0 0 {name=l102 lab=S0}
C {sg13g2_pr/cap_cmim.sym} 2100 2980 0 0 {name=CG0 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2950 0 0 {name=l103 lab=S0}
C {lab_pin.sym} 2100 3010 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2980 0 0 {name=MK0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2950 0 1 {name=l105 lab=VM}
C {lab_pin.sym} 2380 2980 0 0 {name=l106 lab=G0}
C {lab_pin.sym} 2420 3010 0 1 {name=l107 lab=BB0}
C {lab_pin.sym} 2420 2980 0 1 {name=l108 lab=VM}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2980 0 0 {name=MK0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2950 0 1 {name=l109 lab=BB0}
C {lab_pin.sym} 2680 2980 0 0 {name=l110 lab=G0}
C {lab_pin.sym} 2720 3010 0 1 {name=l111 lab=VLO}
C {lab_pin.sym} 2720 2980 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3230 0 0 {name=CB0A model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3200 0 0 {name=l113 lab=LP}
C {lab_pin.sym} 0 3260 0 0 {name=l114 lab=A0}
C {sg13g2_pr/cap_cmim.sym} 300 3230 0 0 {name=CB0B model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3200 0 0 {name=l115 lab=LN}
C {lab_pin.sym} 300 3260 0 0 {name=l116 lab=B0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3230 0 0 {name=MS0 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3200 0 1 {name=l117 lab=A0}
C {lab_pin.sym} 580 3230 0 0 {name=l118 lab=S0}
C {lab_pin.sym} 620 3260 0 1 {name=l119 lab=B0}
C {lab_pin.sym} 620 3230 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 3230 0 0 {name=CBB0 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 3200 0 0 {name=l121 lab=BB0}
C {lab_pin.sym} 900 3260 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 3230 0 0 {name=RA0 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3200 0 0 {name=l123 lab=A0}
C {lab_pin.sym} 1200 3260 0 0 {name=l124 lab=BB0}
C {sg13g2_pr/rppd.sym} 1500 3230 0 0 {name=RB0 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3200 0 0 {name=l125 lab=B0}
C {lab_pin.sym} 1500 3260 0 0 {name=l126 lab=BB0}
T {band 1: twice band 0} -40 3610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3730 0 0 {name=RI1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3700 0 0 {name=l127 lab=BAND1}
C {lab_pin.sym} 0 3760 0 0 {name=l128 lab=BI1}
C {sg13g2_pr/cap_cmim.sym} 300 3730 0 0 {name=CI1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3700 0 0 {name=l129 lab=BI1}
C {lab_pin.sym} 300 3760 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3730 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3700 0 1 {name=l131 lab=VDDB}
C {lab_pin.sym} 580 3730 0 0 {name=l132 lab=BI1}
C {lab_pin.sym} 620 3760 0 1 {name=l133 lab=NB1}
C {lab_pin.sym} 620 3730 0 1 {name=l134 lab=VDDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3730 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3700 0 1 {name=l135 lab=NB1}
C {lab_pin.sym} 880 3730 0 0 {name=l136 lab=BI1}
C {lab_pin.sym} 920 3760 0 1 {name=l137 lab=VLO}
C {lab_pin.sym} 920 3730 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3730 0 0 {name=MJ1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3700 0 1 {name=l139 lab=VDDB}
C {lab_pin.sym} 1180 3730 0 0 {name=l140 lab=NB1}
C {lab_pin.sym} 1220 3760 0 1 {name=l141 lab=G1}
C {lab_pin.sym} 1220 3730 0 1 {name=l142 lab=VDDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3730 0 0 {name=MJ1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3700 0 1 {name=l143 lab=G1}
C {lab_pin.sym} 1480 3730 0 0 {name=l144 lab=NB1}
C {lab_pin.sym} 1520 3760 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1520 3730 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 3730 0 0 {name=RS1 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3700 0 0 {name=l147 lab=G1}
C {lab_pin.sym} 1800 3760 0 0 {name=l148 lab=S1}
C {sg13g2_pr/cap_cmim.sym} 2100 3730 0 0 {name=CG1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3700 0 0 {name=l149 lab=S1}
C {lab_pin.sym} 2100 3760 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3730 0 0 {name=MK1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 3700 0 1 {name=l151 lab=VM}
C {lab_pin.sym} 2380 3730 0 0 {name=l152 lab=G1}
C {lab_pin.sym} 2420 3760 0 1 {name=l153 lab=BB1}
C {lab_pin.sym} 2420 3730 0 1 {name=l154 lab=VM}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3730 0 0 {name=MK1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3700 0 1 {name=l155 lab=BB1}
C {lab_pin.sym} 2680 3730 0 0 {name=l156 lab=G1}
C {lab_pin.sym} 2720 3760 0 1 {name=l157 lab=VLO}
C {lab_pin.sym} 2720 3730 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3980 0 0 {name=CB1A model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3950 0 0 {name=l159 lab=LP}
C {lab_pin.sym} 0 4010 0 0 {name=l160 lab=A1}
C {sg13g2_pr/cap_cmim.sym} 300 3980 0 0 {name=CB1B model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3950 0 0 {name=l161 lab=LN}
C {lab_pin.sym} 300 4010 0 0 {name=l162 lab=B1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3980 0 0 {name=MS1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3950 0 1 {name=l163 lab=A1}
C {lab_pin.sym} 580 3980 0 0 {name=l164 lab=S1}
C {lab_pin.sym} 620 4010 0 1 {name=l165 lab=B1}
C {lab_pin.sym} 620 3980 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 3980 0 0 {name=CBB1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 3950 0 0 {name=l167 lab=BB1}
C {lab_pin.sym} 900 4010 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 3980 0 0 {name=RA1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3950 0 0 {name=l169 lab=A1}
C {lab_pin.sym} 1200 4010 0 0 {name=l170 lab=BB1}
C {sg13g2_pr/rppd.sym} 1500 3980 0 0 {name=RB1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3950 0 0 {name=l171 lab=B1}
C {lab_pin.sym} 1500 4010 0 0 {name=l172 lab=BB1}
T {divider clock buffer} -40 4360 0 0 0.2 0.2 {}
C {ckbuf.sym} 200 4500 0 0 {name=xckbuf}
C {lab_pin.sym} 120 4460 0 0 {name=l173 lab=LP}
C {lab_pin.sym} 120 4480 0 0 {name=l174 lab=LN}
C {lab_pin.sym} 280 4460 0 1 {name=l175 lab=CKO}
C {lab_pin.sym} 120 4540 0 0 {name=l176 lab=VDDB}
C {lab_pin.sym} 280 4540 0 1 {name=l178 lab=VSS}
T {output buffers} -40 6010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 6130 0 0 {name=CXP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 6100 0 0 {name=l221 lab=LP}
C {lab_pin.sym} 0 6160 0 0 {name=l222 lab=XP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 6130 0 0 {name=M1PP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 6100 0 1 {name=l223 lab=VDDB}
C {lab_pin.sym} 280 6130 0 0 {name=l224 lab=XP}
C {lab_pin.sym} 320 6160 0 1 {name=l225 lab=YP}
C {lab_pin.sym} 320 6130 0 1 {name=l226 lab=VDDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 6130 0 0 {name=M1PN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 6100 0 1 {name=l227 lab=YP}
C {lab_pin.sym} 580 6130 0 0 {name=l228 lab=XP}
C {lab_pin.sym} 620 6160 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 620 6130 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 6130 0 0 {name=RXP w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 6100 0 0 {name=l231 lab=YP}
C {lab_pin.sym} 900 6160 0 0 {name=l232 lab=XP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 6130 0 0 {name=M2PP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 6100 0 1 {name=l233 lab=VDDB}
C {lab_pin.sym} 1180 6130 0 0 {name=l234 lab=YP}
C {lab_pin.sym} 1220 6160 0 1 {name=l235 lab=OUTP}
C {lab_pin.sym} 1220 6130 0 1 {name=l236 lab=VDDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 6130 0 0 {name=M2PN l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 6100 0 1 {name=l237 lab=OUTP}
C {lab_pin.sym} 1480 6130 0 0 {name=l238 lab=YP}
C {lab_pin.sym} 1520 6160 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1520 6130 0 1 {name=l240 lab=VSS}
T {output buffers} -40 6510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 6630 0 0 {name=CXN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 6600 0 0 {name=l241 lab=LN}
C {lab_pin.sym} 0 6660 0 0 {name=l242 lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 6630 0 0 {name=M1NP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 6600 0 1 {name=l243 lab=VDDB}
C {lab_pin.sym} 280 6630 0 0 {name=l244 lab=XN}
C {lab_pin.sym} 320 6660 0 1 {name=l245 lab=YN}
C {lab_pin.sym} 320 6630 0 1 {name=l246 lab=VDDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 6630 0 0 {name=M1NN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 6600 0 1 {name=l247 lab=YN}
C {lab_pin.sym} 580 6630 0 0 {name=l248 lab=XN}
C {lab_pin.sym} 620 6660 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 620 6630 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 6630 0 0 {name=RXN w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 6600 0 0 {name=l251 lab=YN}
C {lab_pin.sym} 900 6660 0 0 {name=l252 lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 6630 0 0 {name=M2NP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 6600 0 1 {name=l253 lab=VDDB}
C {lab_pin.sym} 1180 6630 0 0 {name=l254 lab=YN}
C {lab_pin.sym} 1220 6660 0 1 {name=l255 lab=OUTN}
C {lab_pin.sym} 1220 6630 0 1 {name=l256 lab=VDDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 6630 0 0 {name=M2NN l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 6600 0 1 {name=l257 lab=OUTN}
C {lab_pin.sym} 1480 6630 0 0 {name=l258 lab=YN}
C {lab_pin.sym} 1520 6660 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 1520 6630 0 1 {name=l260 lab=VSS}
T {output latch} -40 7010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7130 0 0 {name=MLO1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7100 0 1 {name=l261 lab=VDDB}
C {lab_pin.sym} -20 7130 0 0 {name=l262 lab=YN}
C {lab_pin.sym} 20 7160 0 1 {name=l263 lab=YP}
C {lab_pin.sym} 20 7130 0 1 {name=l264 lab=VDDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 7130 0 0 {name=MLO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 7100 0 1 {name=l265 lab=YP}
C {lab_pin.sym} 280 7130 0 0 {name=l266 lab=YN}
C {lab_pin.sym} 320 7160 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 320 7130 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 7130 0 0 {name=MLO2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7100 0 1 {name=l269 lab=VDDB}
C {lab_pin.sym} 580 7130 0 0 {name=l270 lab=YP}
C {lab_pin.sym} 620 7160 0 1 {name=l271 lab=YN}
C {lab_pin.sym} 620 7130 0 1 {name=l272 lab=VDDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 7130 0 0 {name=MLO2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 7100 0 1 {name=l273 lab=YN}
C {lab_pin.sym} 880 7130 0 0 {name=l274 lab=YP}
C {lab_pin.sym} 920 7160 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 920 7130 0 1 {name=l276 lab=VSS}
T {buffer supply decoupling} -40 7510 0 0 0.2 0.2 {}
T {VDDB rippled 40 mV peak to peak at fast_hot without it, and VLO with it} -40 7540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 7660 0 0 {name=CDB model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 7630 0 0 {name=l277 lab=VDDB}
C {lab_pin.sym} 0 7690 0 0 {name=l278 lab=VSS}
T {wire loads} -40 8040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 8160 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 8130 0 0 {name=l279 lab=LP}
C {lab_pin.sym} 0 8190 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 8160 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 8130 0 0 {name=l281 lab=LN}
C {lab_pin.sym} 300 8190 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 8160 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 8130 0 0 {name=l283 lab=VCTRL}
C {lab_pin.sym} 600 8190 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 8160 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 8130 0 0 {name=l285 lab=TAIL}
C {lab_pin.sym} 900 8190 0 0 {name=l286 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 8160 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 8130 0 0 {name=l287 lab=CHP}
C {lab_pin.sym} 1200 8190 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 8160 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 8130 0 0 {name=l289 lab=CHN}
C {lab_pin.sym} 1500 8190 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 8160 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 8130 0 0 {name=l291 lab=VG}
C {lab_pin.sym} 1800 8190 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 8160 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 8130 0 0 {name=l293 lab=VBTI}
C {lab_pin.sym} 2100 8190 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 8410 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 8380 0 0 {name=l299 lab=XP}
C {lab_pin.sym} 0 8440 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 8410 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 8380 0 0 {name=l301 lab=YP}
C {lab_pin.sym} 300 8440 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 8410 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 8380 0 0 {name=l303 lab=XN}
C {lab_pin.sym} 600 8440 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 8410 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 8380 0 0 {name=l305 lab=YN}
C {lab_pin.sym} 900 8440 0 0 {name=l306 lab=VSS}
