* aster-lock divider, N = 64 + P

* Each cell reads its P bit once a count, at the end of the first low
* cycle of its output inside its modulus window. The windows nest at the
* end of the count, so P0 is read first, about 61 VCO cycles after the
* count starts, and P5 last, just before DIV rises (32 cycles before it
* when P5 is set). P must arrive between 0.1 ns and 20 ns after the DIV
* rising edge (both at VDD/2) at every corner, with the VCO at 2.7 GHz.
* The counts fail once P arrives 21.8 ns after DIV at slow_hot and
* 21.9 ns after it at slow_cold.

* RST holds cells 1 and 2 low and cells 3 to 6 high, the state four VCO
* cycles into a count, so the first count ends 64 + P - 4 cycles after
* the first CK edge that the chain takes. The four cycles make up for the
* wait for that edge and the delay of the chain. DIV stays low in reset and
* until cell 6 has fallen once, so there is no DIV edge at the release, and
* the first DIV rising edge comes about N VCO cycles after RST falls.
* P must hold its value from the release to the first DIV rising edge.
* A release within about 3 ps of the last moment at which cell 1 still
* takes a CK edge leaves cell 1 half set for a clock phase, and the first
* count is then two cycles longer (seen at typ and slow_hot).

.subckt divider CK P0 P1 P2 P3 P4 P5 RST DIV VDD VSS

xrstb rstb RST VDD VSS sg13g2_inv_1

* the vco clock rebuilt at full swing on this supply
xrx CK ckr VDD VSS ckrx

* modulus chain, cell 1 nearest the clock, cells 3 to 6 reset high
x1 ckr mod1 P0 ck1 mod0 RST VDD VSS div23
x2 ck1 mod2 P1 ck2 mod1 RST VDD VSS div23
x3 ck2 mod3 P2 ck3 mod2 RST rstb VDD VSS div23s
x4 ck3 mod4 P3 ck4 mod3 RST rstb VDD VSS div23s
x5 ck4 mod5 P4 ck5 mod4 RST rstb VDD VSS div23s
x6 ck5 VDD P5 ck6 mod5 RST rstb VDD VSS div23s

* first cell modulus output unused
xwmod0 mod0 VSS cparasitic C=2f

* armed once cell 6 falls, cleared by reset
xck6b ck6b ck6 VDD VSS sg13g2_inv_1
xarm armed RST armedb VDD VSS sg13g2_nor2_1
xarmb armedb armed ck6b VDD VSS sg13g2_nor2_1

* div drives the pfd, the pin and the modulator clock, ck6b on the input
* next to the output
xbdiv DIV armedb ck6b VDD VSS sg13g2_nor2_2

.ends divider
