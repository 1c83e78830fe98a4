v {xschem version=3.4.7 file_version=1.2}
G {type=primitive
format="@name @@CKI @@CKO @@VDD @@VSS ckrx"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CKI dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=CKO dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {@name} -55 -80 0 0 0.2 0.2 {}
T {ckrx} -20 -5 0 0 0.25 0.25 {}
T {CKI} -55 -45 0 0 0.15 0.15 {}
T {CKO} 30 -45 0 0 0.15 0.15 {}
T {VDD} -55 35 0 0 0.15 0.15 {}
T {VSS} 30 35 0 0 0.15 0.15 {}
