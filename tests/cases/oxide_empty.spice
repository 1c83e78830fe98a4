.subckt cell IN OUT VDD VSS
XR1 IN OUT VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
