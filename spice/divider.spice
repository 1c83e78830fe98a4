* aster-lock divider, N = 64 + P

* Each cell reads its P bit once a count, at the end of the first low
* cycle of its output inside its modulus window. The windows nest at the
* end of the count, so P0 is read first, about 61 VCO cycles after the
* count starts, and P5 last, just before DIV rises (32 cycles before it
* when P5 is set). P must arrive between 0.1 ns and 20 ns after the DIV
* rising edge (both at VDD/2) at every corner, with the VCO at 2.7 GHz.
* At slow_hot and slow_cold the counts fail once P arrives 22.1 ns after
* DIV.

.subckt divider CK P0 P1 P2 P3 P4 P5 RST DIV VDD VSS

* modulus chain, cell 1 nearest the clock
x1 CK mod1 P0 ck1 mod0 RST VDD VSS div23
x2 ck1 mod2 P1 ck2 mod1 RST VDD VSS div23
x3 ck2 mod3 P2 ck3 mod2 RST VDD VSS div23
x4 ck3 mod4 P3 ck4 mod3 RST VDD VSS div23
x5 ck4 mod5 P4 ck5 mod4 RST VDD VSS div23
x6 ck5 VDD P5 ck6 mod5 RST VDD VSS div23

* first cell modulus output unused
xwmod0 mod0 VSS cparasitic C=2f

* div drives the pfd, the pin and the modulator clock
xbdiv DIV ck6 VDD VSS sg13g2_buf_4

.ends divider
