.subckt filt A B PLATE VSS
XC1 PLATE VSS cap_cmim w=35e-6 l=35e-6 m=4
XC2 A VSS cap_cmim w=35e-6 l=35e-6 m=2
XC3 VSS B cap_cmim w=10e-6 l=10e-6 m=1
XR1 A PLATE VSS rppd w=4e-6 l=16e-6 m=1 b=0
.ends
.subckt other A VSS
XC9 A VSS cap_cmim w=10e-6 l=10e-6 m=1
.ends
