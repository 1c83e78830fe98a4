Design notes
============

Each note records a failure met while the design was built, its cause and
the fix taken. A note that a later change made obsolete says so at its end. Figures come from runs of the bench named in the note at the
typical corner unless a corner is named.

VCO tuning gain of 100 MHz/V
----------------------------

The varactor gates were first tied straight to the tank, whose common mode
sits near VDD less the PMOS threshold. The capacitance step then fell at a
control voltage of 0.2 to 0.3 V, below the control range, and Kvco was about
100 MHz/V. The gates are now coupled to the tank through 5.4 pF MIM
capacitors and biased apart.

VCO tuning range at the fast corners
------------------------------------

With the varactor gates biased at VDD the varactors stayed inverted over the
whole control range at the fast corners, which tuned only about 70 MHz. The
gate bias is now VDDB/2 plus the gate-source voltage of a diode at the same
body bias, so the capacitance step tracks the threshold. Every code now spans
150 to 240 MHz at every corner (vco_tune).

VCO start-up at slow_cold
-------------------------

With pairs of 40 and 80 um the tail went into triode at slow_cold with the
lowest band code at 0.40 V, and the oscillation died away. The pairs were
widened to 160 and 240 um, which holds the tail node above 0.14 V there.

VCO tail current
----------------

The bias block first fed the VCO's tail mirror from a 10/0.5 um diode while
the tail was drawn as 50 units of 2.4/0.5 um, so the tail carried 1.2 mA
instead of 2.5 mA. The diode was matched to the tail's current density.

VCO tail leakage in power-down
------------------------------

With its gate line clamped, the 120/0.5 um tail still leaked 6.7 uA at
fast_hot, more than the whole macro may draw. NMOS leakage peaks near a length
of 0.5 um at 125 C through the reverse short-channel effect (85 nA/um, against
13 nA/um at 0.13 um). The tail is now 40/0.13 um, mirrored 25:1 from a
1.6/0.13 um diode, and leaks 0.42 uA there. The short tail carries about 11
times the flicker noise, which costs 2.6 dB in the phase-noise estimate
(vco_pn). A long tail with a wide series switch that opens in power-down
would avoid that at about 9 mV of headroom, but puts a switch in the tail
path, which the plan keeps free of headers.

Gate-line wake-up
-----------------

With the fast-settle switches alone, the 10 uA reference slewed the 40 to
60 pF gate-line filters and the pump gates for several microseconds. Replica
diodes carrying 200 uA now drive VBP and VBN while FS is high, on nodes of
their own, through small switches. Tying the replica gates straight to the
lines kicked them by about 17 mV (9% of the current) when FS fell.

Switch leakage into the reference nodes
---------------------------------------

At fast_hot the leakage of the fast-settle switches, 0.2 to 0.7 uA, reached
the 10 uA reference nodes and moved the pump mismatch by up to 4% (cp_match).
NMOS or long switches and a boost arrangement in which each switch carries
only the imbalance fixed it.

Pump noise through the cascode gates
------------------------------------

Unfiltered cascode gate lines let the noise of the reference side reach the
output, 16 pA/rtHz (cp_noise). RC filters of 50 kOhm and 11 pF on VCP and VCN,
bypassed while FS is high, brought it to 8.2 pA/rtHz.

Pump systematic mismatch
------------------------

Pump and reference cascodes with different finger widths, and a down source
at the knee of its curve, left a systematic up/down offset. Equal finger
widths, longer cascodes and more drain voltage for the down source removed
it. Source lengths of 1 and 2 um gave a random mismatch of about 1.1% sigma,
so both were doubled, for about 0.25% sigma (cp_match with 30 samples).

Pump mismatch at the hot corners
--------------------------------

On the schematic the worst of 30 mismatch samples was 2.62% at fast_hot and
2.15% at slow_hot, with a systematic 1.77% at fast_hot. At 125 C the sources
had only 0.13 to 0.20 V across them, and the up source moved its current
by 3 to 3.8% a volt of drain voltage, the down source by about 1%, so the few
millivolts that the cascodes let through over the output range moved the
currents by 0.7 to 1.2%. The down cascode had 0.092 V at slow_hot with OUT
at 0.40 V and a gain of 1.9. The down reference cascode at fast_hot has the
reference gate, about 0.34 V, at its drain, and left saturation, so the down
current ran 0.8% high. The fast-settle boost devices leaked 30 nA into the
10 uA down reference node at 125 C. The resistor trim that centred up and
down acts as gm times R, 1.4% at slow_cold and 0.6% at fast_hot, so it
widened the spread over temperature, and the single 8u/4u down reference
device set most of the random part.

The down source is now twice as wide and the down cascode four times wider,
with VCN lowered (Rcn 103 um against 185 um), which gives the cascode
0.122 V at slow_hot with OUT at 0.40 V (3.6 kT/q) and a gain of 9.6. The
down reference runs at 40 uA from four-unit devices and 8 um wide resistors,
and a 2.5% narrower Mp2 replaces the resistor trim. Shrinking the
fast-settle switches to cut their leakage left the gate lines unsettled at
the end of FS (9.1 us to 5% at slow_cold), so they were kept, and their
leakage still costs about 0.4% at the hot corners. The wider down cascode
moves more charge into OUT at each switching event at the low end of the
range, about 146 fC lost per event at 0.40 V in a transient at typ against
58 fC before. The charge per event is to get a row of its own with the
drawn pump.

Leakage in the bias and pump in power-down
------------------------------------------

The 100 uA sink that sets the pump cascode gate leaked 1.8 uA at 125 C through
a 1 um mirror, and the down branch of the pump leaked 1.56 uA from VDD to VSS
through its off sources and dump path. The reference diode and its mirrors now
share one footer switch that opens in power-down, so its drop cancels and
nothing sits in the pump's output path, and a PMOS in the down dump return
opens in power-down. A switch held at a rail under a conducting device sees
the full supply and leaks into the reference, so the source of each off
device is pulled to the far rail. pd_current is 3.86 uA at fast_hot
(pdcurrent).

Mid-rail switches at slow_cold
------------------------------

A switch between two nodes near mid-rail measures about 62 kOhm um at 1.08 V
and -40 C, against 0.68 kOhm um for an NMOS switch at a rail. The fast-settle
boost branches now sit on the reference nodes and are switched at the rails.
The C1 plate gets a precharge driver of its own, a resistor divider switched
at both rails of about 150 Ohm to VDD/2 while PRE is high, in parallel with
the plan's switch to VMID.

Power-down operating point at slow_cold
---------------------------------------

With VDDD and VDDB floating in power-down the operating point at slow_cold
ended in NaN once the real divider was in place. The switched supplies are
now held at VSS in power-down, which also holds DIV low, at about 0.5 uA more
header leakage at fast_hot.

Reference starved at slow_cold
------------------------------

The IREF input switch was too narrow for 1.08 V at -40 C and the pump fell to
156 uA. It was widened to 10 um.

Divider counting 64 for P = 30
------------------------------

Charge from the inner PMOS stack nodes leaked onto the first stage of a cell
during the long clock-high phases of the slow cells, which cut the modulus
pulse short, and the chain counted 64. The clock PMOS now sits next to the
first-stage output.

First DIV edge 119 cycles after release
---------------------------------------

The reset state of the cells (X and M high) rippled through the chain on
release. Reset now holds A, X and M low, with the reset also in the first
stage of the toggle flip-flop, and the first DIV edge follows the release by
about 3.5 VCO cycles.

PFD reset pulse spread
----------------------

An inverter chain in the reset path gave a pulse of 141 to 362 ps over the
corners, since gate delay spreads about 2.7:1 in this kit rather than 2:1. An
OAI21 reset gate taken straight from the flip-flop nodes, followed by an rppd
and MIM delay, gives 152 to 329 ps (pfd_reset). The margin at the fast
corners is only 2 to 5 ps.

Modulator saw NINT = 0
----------------------

The subcircuit parameter was named nint, which ngspice evaluates as its
built-in function. The parameters of mash_cosim are named int_code,
frac_code and frac_on.

Divider at the slow corners
---------------------------

MODIN reaches each cell late through the next cell's flip-flop, and the
swallow failed at slow_hot at 2.45 GHz once wire loads were added. Wider
first-stage NMOS in the swallow and end-of-cycle flip-flops and wider output
inverters fixed it in a three-cell chain, but the six-cell chain still
miscounted at slow_hot, and at slow_cold the second cell stalled as its
second-stage node sagged by charge sharing. That cell reached about 2.5 GHz
at slow_hot against the plan's 2.7 GHz. It was replaced by the cell of the
next note.

Divider cell for 2.7 GHz
------------------------

The cell was redrawn as one toggle flip-flop with two latches beside it, 35
devices against 54 and four capacitors. The b latch goes high for the first
low cycle of CKOUT inside the modulus window and the y latch reads MODIN,
P and b at the end of it, so MODIN has two clock cycles to arrive. The
failures met on the way, each at a slow corner:

- A three-high PMOS stack in the flip-flop's first stage could not charge
  s1a within a 45% clock low. The clock PMOS sits next to s1a and is wide.
- With the clock NMOS on top of the second stage, s2a shared charge and
  sagged at slow_cold. The clock NMOS now sits at the bottom, which an
  earlier cell had failed with for another reason.
- CKOUT loaded the flip-flop loop directly. Two inverters now buffer it.
- The b latch discharged s1a as it fell, and the first count came out 0.34
  to 0.46 cycles short. The clock NMOS of the b latch sits next to b.
- After a swallow y recharged through a series stack too slowly for one
  clock low. Its pull-ups are wide, with MODIN last, next to y.

divider_ratio counts right at 2.7 GHz with P at both ends of its 0.1 to 20 ns
window at all five corners. The notes above on the divider describe the
first cell.

Modulator runs three times slower than the integer loop
-------------------------------------------------------

ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole
circuit as soon as an XSPICE device is present, so the loop run with the
modulator in d_cosim took 2.5 times as many time points as the integer run.
The loop decks set xtrtol to 7, which keeps the default.

Loop drifting after release
---------------------------

The first integer loop run at typ ended 9.7 ns off with the VCO 10 MHz above
its target, and both start offsets ended at the same frequency. The VCO ran
40 MHz faster after 1 us than in the 22 ns trim runs at the same control
voltage. Two causes were found with the VCO and bias alone at a fixed control
voltage. The loop decks started the tank with an .ic of 0.65 and 0.55 V,
which charged the 5.4 pF varactor coupling capacitors to a common mode 0.13 V
off the tank's own, and that leaked away through 20 kOhm over hundreds of ns.
Once the tank runs, the varactor bias VB also settles about 17 mV below its
operating point, whatever the stiffness of its source. The bias source was
made ten times stiffer and RG cut to 2 kOhm, so VB settles in about 50 ns.
The loop decks now kick the tank with 160 fC instead, and start each trim and
loop run from the VB, gate and VM levels of a 200 ns settle run per band, as
the 2 us of PRE leaves them on the chip.

That was not enough. The average charge of the varactors moves as the
oscillation grows, which lifts VB by about 23 mV and VCTRL by about 15 mV in
the first nanoseconds of every run, whatever levels the run starts from. VB
then settles again with a time constant of about 35 ns, and the VCO gains
about 11 MHz over the first 100 ns (a run with the divider released at 44 ns
and the pfd off). The 22 ns trim runs see the VCO before that gain, so the
loop starts about 11 MHz above the measured start. The integer loop at typ
then ended 3.0 and 2.3 ns off for the two signs, with the VCO within 0.7 MHz
of its target, against the limit of 1.0 ns. The loop runs of the integer
ratio so far are the first cut (the trim search stopped on a noisy slope),
9.7 ns with the .ic start and 3.0 ns with the settled bias, and lock_integer
stays in signoff/pending. The next step is to start every run from a
snapshot of the running tank (tank, gate, VB and band nodes at a voltage
peak of a settle run, where the inductor current is near zero), so that no
run starts an oscillation. A trim deck at typ, band 3 and 0.652 V, started
from .ic levels of 24 VCO, filter and bias nodes read at a voltage peak 195 ns
into such a settle run, held the VCO within 1.1 MHz of 2456.0 MHz over
125 ns with the divider released at 44 ns, where the same deck started from
the settled bias alone gained 11.6 MHz. The loop benches now start from
such a snapshot (Restarting a running tank).

Time reversal in the modulator bridge
-------------------------------------

The fractional loop runs ended with the Icarus shim of d_cosim reporting a
time reversal of about 5 ps after some DIV edges, where ngspice rejects a
step after the modulator has seen the edge. The shim has no roll-back. A
divider clocked by a sine with the modulator in d_cosim counted the RTL's own
sequence through three such reversals, and so did the fractional loop at
fast_hot through all of its. The loop bench now counts VCO cycles between DIV
edges and compares them with the modulator's sequence (count_errors, own row
loop_divider_counts), and only then lets that message pass. Setting the
model's irreversible parameter left the same reversals.

Divider counting one more for odd P in the loop
-----------------------------------------------

With the VCO clock buffer driving the chain, the first cell counted one VCO
cycle too many for every odd P at typ (16 of 40 counts in the fractional
loop), while a sine through kit inverters counted right. The buffer switches
near 0.6 V while LN sits near 0.72 V, so it holds the clock low for only
about 128 ps of each cycle (68.6% high at typ), and the stage-1 pull-up of
the swallow flip-flop (MX3 and the clock PMOS MX1) could not recharge s1x in
that time. MX1, MX3 and MX4 were doubled to 1.2 um, and a deck of the bias,
VCO, tank and divider then counts 94 and 95 for P of 30 and 31 at 2.45 and
2.50 GHz. div_ratio counts right at typ, fast_cold and fast_hot with the
wider devices, and misses all six counts at slow_hot, one more than before.
div_ratio drives a clock of even duty, so it cannot see this fault.

Divider counts flipping in the loop bench
-----------------------------------------

The first count check of the loop benches counted tank edges between DIV
edges. With the divider cell mended, the integer loop at typ still showed
counts of 95 and 93 among its 94s (4 of 40), and the fractional loop 1 of 40.
A DIV edge follows a tank edge by a fixed delay, and where that delay lands
near a whole number of VCO periods a few ps of drift moves one tank edge into
the next interval. The count is now the difference of the tank phase at
successive DIV edges, rounded, and both runs count 0 wrong from their saved
waveforms.

Divider clock at the slow corners
---------------------------------

The same threshold offset stops the divider clock buffer at slow_hot and
slow_cold, where LN swings between about 0.85 and 1.10 V at its input and
the buffer does not toggle. This is why the fractional loop gave no DIV edge
at slow_cold. Coupling the buffer's first inverter to LN through a 6 um MIM
capacitor and biasing it at its own threshold with a 38 by 0.5 um rppd feedback
resistor gave a duty of 51% at typ, 53% at slow_hot and 63% at slow_cold on
a copy of the VCO. It is not in the VCO yet, since it came too late to be run
in the loop. The OUTP and OUTN buffers shared the offset. All three buffers
were then reworked (VCO buffers DC-coupled to the tank).

VCO buffers DC-coupled to the tank
----------------------------------

The divider clock and output buffers of the first cut were inverters on the
tank nodes, whose common mode sits above their threshold. CKO ran at 68%
duty at typ and did not toggle at slow_hot and slow_cold. Each buffer now
has its first inverter coupled to the tank through an 8 um MIM capacitor and
held at its own threshold by a 0.5 um rppd from output to input. With that
alone the duty was 72% at slow_cold, since the tank's even harmonics move
each single-ended crossing. Two weak cross-coupled inverters now switch the
two first-stage outputs of each buffer together at the differential
crossing. First stages of 2 by 1 um could not drive the second stage at
slow_cold and were doubled. CKO duty is 50.1 to 52.7% over the five corners
(vco_tune in the CI run of commit 3304f06, own row cko_duty).

Band switch oxide
-----------------

An off band switch had its drain held at VDD while the coupled tank swing
rode on it, which put about 1.6 V across its gate oxide at typ. The switch
nodes are now held at VM (about VDDB/2) when off and at VLO when on, from a
resistor divider of VDDB, and the switch gates come from buffers on VDDB
through an RC, so no tank ripple reaches an inverter whose gate sits at a
rail. The largest voltage across any VCO gate oxide is now 1.08 V at the slow
corners, 1.20 V at typ and 1.32 V at the fast corners, which is the supply
there (vco_tune in the CI run of commit 3304f06, own row vco_oxide).

Varactor bias and its noise
---------------------------

The first cut biased the varactor gates from a divider of VDDB plus a diode
with 0.6 pF, so the supply and the noise of the divider and of both 2 kOhm
gate resistors tuned the tank. The varactors were turned round, with their
channels coupled to the tank and fed from VCTRL through 2 kOhm, and their
gates at a quiet bias VG behind 12 kOhm and 38 pF (0.46 us), since cut for
its settling (Varactor bias settling). The diode that
sets VG was first fed through a resistor, and VG rose 0.12 V from slow_cold
to fast_cold, which shifted the bands. Its current now comes from a mirror of
the tail gate line, so VG tracks the threshold. The tail gate has its own
filter of 50 kOhm and 3 pF (150 ns).

Varactor bias settling
----------------------

pull_fractional was 0.77 at fast_cold and 0.86 at fast_hot. The loop swung
from 2 MHz above its target to about 2.2 MHz below and came back slowly,
while VCTRL returned close to its start. A 2 us run of the loop bench's
settle deck at fast_cold, with the pump held off, showed the tank falling
from 2453.7 to 2449.0 MHz and still falling at the end, as VG rose 5.7 mV
and the diode node behind it 2.2 mV. VG, which the start of the tank had
moved, settles through 12 kOhm and 38 pF behind a diode of 10 uA and the
3.9 kOhm VM divider, a time constant of over a microsecond, so the 200 ns
settle run left VG a few millivolts off and the loop run carried its
drift. At typ the same run showed VG still within
0.1 mV.

The VG filter is now 1 kOhm and 9.6 pF, the diode runs at 40 uA from a
mirror four times wider, and the VM divider is a quarter of its resistance,
about 1 kOhm at VM, which costs about 0.35 mW. In the same 1.2 us run at
fast_cold VG settled within 0.1 mV by 0.2 us. VG and VM moved up 5 to 10
mV, which lowers the bands by 3 to 6 MHz. The filter corner of VG moved
from about 0.1 MHz to 2 MHz, and vco_pn adds the noise of the diode and of
the divider through it. With this and the filter start of the loop runs
(Filter start from the snapshot), pull_fractional read 0.02 to 0.23 at the
five corners in the run of `.ci/run` on commit 1a513b7.

Buffer supply ripple
--------------------

VDDB rippled 40 mV peak to peak at fast_hot once the buffers switched
through their threshold each cycle, and VLO with it, which moved the band
switch bias. A local MIM decoupling capacitor on VDDB took it out.

Second harmonic on VCTRL
------------------------

Both varactor channels pump their second harmonic into the control node,
whose only capacitance was C3 at the filter, and VCTRL carried 11 mV peak to
peak at 4.92 GHz in the fractional loop at typ. A 36 um MIM capacitor on
VCTRL inside the VCO bypasses it, and VCTRL now carries 0.27 mV peak to
peak in the integer loop at typ (loop_int, vctrl_ripple_mv).

Restarting a running tank
-------------------------

A snapshot of a settled run restarted with uic came up about 200 MHz off,
since the PSP models' inner nodes start at zero and VB fell 57 mV in the
first step. The benches now take every circuit node at the instant where
the voltage across the tank inductor rises through zero, where its current
peaks and equals the drop across its series resistor, and hand them to an
operating point as .ic lines, which leaves the device-inner nodes to it. A
VCO restarted this way at typ ran at 2466.64 MHz against 2466.53 MHz in the
settle run it came from (scripts/snapshot.tcl). The inductor's inner node
was at first forced as well, and the operating point then started the
inductor with no current, so the tank restarted from about 60 mV of swing.
At slow_cold vco_pn read the tank 100 MHz low for 3 ns and 0.045% adrift
over its window. The inner node is now left free, the inductor starts at its
peak current (18.9 mA there) and the drift fell to 0.007%.

Filter start from the snapshot
------------------------------

The first loop runs from a snapshot set every filter node to the start
voltage. That erased the settled offsets between them, since VCTRL carries
about 12 mV of ripple and VF sits 0.6 mV above the plate through the pump's
leakage, and the trims came out about 1.8 MHz off. The filter nodes, the
inner nodes of the MIM capacitors on them and the varactor channel nodes then
moved together by one step from the snapshot. Without the channel nodes,
which follow VCTRL through 2 kOhm in about 11 ns, the trim read a local
Kvco of 355 MHz/V against 576 MHz/V with them (loop_int at typ).

The step kept more than the settled offsets. The start of the tank in the
settle run pushes charge into the filter, and at the end of the 200 ns run
VCTRL still sat about 3 mV above the plate at fast_cold, charge that R1
returns to C1 over about 0.5 us. The loop runs carried it as a fall of
VCTRL and of the tank in their first half microsecond. The ripple on VCTRL
is now 0.3 mV behind the VCO's RF bypass, and the leakage drops across R1
and R2 are microvolts, so the filter nodes and the inner nodes of their MIM
capacitors now all take the start level, and only the varactor channels
move with VCTRL by one step.

Phase noise of the tail gate line
---------------------------------

vco_pn now adds the frequency noise of every node that tunes the tank, and
the estimate at 1 MHz fell to -91.9 dBc/Hz at typ, -95.1 at slow_cold and
-92.2 at fast_hot, against the stretch limit of -110. The tail gate tunes the
tank through the swing: 10 mV on VBTI raises the swing 3.2% and lowers the
tank 11 MHz at typ, so the tail line has a gain of -0.86 to -1.10 GHz/V over
those corners. VBTI carries 26 to 38 nV/rtHz at 1 MHz, about 21 nV from the
50 kOhm of its own filter, whose corner near 1 MHz hardly filters there, and
33 nV from the bias line VBT. The tail device's own noise referred to its
gate is 4.8 nV/rtHz. Leeson's part alone is -108.9 dBc/Hz at typ. This stays
open: a tail line much quieter at 1 MHz, or less conversion of swing into
frequency at the varactors, is the next step.

Divider clock running before the tank
-------------------------------------

The self-biased first stages of the clock buffer and its latch form a
relaxation oscillator, and CKO runs at about 0.6 GHz at typ and 1.0 GHz at
fast_hot, at 50% duty, while the tank is still. It did not at slow_cold.
Once the tank runs the buffer follows it. The divider is held in reset
until PRE ends, so the chip does not count these edges, but wakeup read a
CKO time of 0.005 us from them. wakeup now counts a window towards the CKO
time only when CKO has as many rising edges as the tank, within one, at a
duty of 45 to 55%. The buffer itself is not changed yet.

First DIV edge late after release
---------------------------------

With every cell reset low, the first DIV rising edge came one count plus
the release latency after RST fell, 1.5 ns late at typ, 2.2 ns at the slow
corners and 1.2 ns at the fast ones, since the chain waits for a CK edge and
its own delay. The loop then started with a phase step that it had not
pulled in by the last 20 cycles, and the integer loop at typ ended 1.60 ns
off (loop_int). Holding only cell 3 high made the first count four cycles
longer, since the cells above it, still reset low, saw their clock fall at
the release, so the chain started four cycles before a count. Cells 3 to 6
are now a variant, div23s, held high in reset, which after the first CK edge
is the state four cycles into a count, so the first count is four cycles
short and makes up for the latency. Cell 3's clock rests low in reset, so a
0.3 um PMOS holds its output high; cells 4 to 6 rest with the clock high, so
a 0.3 um NMOS pulls their inner node low through the clock NMOS. That reset
state has DIV high, so a latch that RST clears and the first fall of cell 6
sets holds DIV low through a NOR2 until then, and there is no DIV edge at
the release. The NOR2 is slower than the buffer it replaced, and the latest
arrival of P at the slow corners fell by about 0.1 ns, to 21.8 ns. div_ratio
now runs 260 ns to hold its seven DIV edges.

The first edge lands 0.05 ns late at typ, 0.70 and 0.68 ns at slow_hot and
slow_cold, and 0.31 and 0.24 ns early at fast_cold and fast_hot (div_ratio
at 2.7 GHz, own row divider_start). Swept over eight phases of RST against
CK in scratch decks, it spans -0.22 to +0.15 ns at typ and 2.7 GHz, and
-0.35 to 0 ns at typ and 2.45 GHz, where the four cycles are 0.15 ns longer.
Moving it later would take the slow corners near 1 ns at 2.7 GHz. A release
within about 3 ps of the last moment at which cell 1 still takes a CK edge
leaves cell 1 half set, and the first count is two cycles long (0.52 ns late
at typ, 1.26 ns at slow_hot). The first cell did the same. A release retimed
to the CK high phase would close it, but kit flip-flops take 168 ps at typ
against a half period of 185 ps, so it stays open.

Divider on the VCO's clock at slow_cold
---------------------------------------

The fractional loop at slow_cold ran up to 2.56 GHz with 19 of 40 counts
wrong, while the chain counts right there in div_ratio. The VCO's clock
buffer runs from VDDB, and at slow_cold CKO swings only 0.05 to 0.94 V at
about 50% duty. In a 45 ns rerun of the loop deck from its own start, the
first cell's output toggled about every four CK cycles instead of every two,
so the first DIV edge came a whole count late. div_ratio clocked the chain
from kit inverters at the full supply and could not see this.

At 2.7 GHz the buffer's two VDDB stages give 0.11 to 0.81 V at slow_cold,
and the first cell also needs clock edges under about 35 ps there: in
scratch decks a clean pulse with 48 ps edges (20 to 80%) made it divide by
3 with P0 low, and 29 ps edges by 2, at any duty from 40 to 60%. A chain of
four inverters on VDDD inside the VCO's buffer counted right at slow_cold,
slow_hot and typ, but overshot its rail by about 50 mV at fast_hot, 1.36 V
on a 1.31 V supply, over the 1.32 V oxide row of the VCO. Inverters
DC-coupled behind the VDDB stages drifted off their threshold and stuck
low. The buffer now stands in a block of its own, ckbuf, unchanged and on
VDDB, and the divider has a receiver, ckrx, on VDDD in front of cell 1, an
AC-coupled stage held at its own threshold and inverters of 4/2, 8/4 and
16/8 um, which gave 26 ps edges into the first cell at slow_cold.

div_ratio now clocks the chain through ckbuf and ckrx from differential sine
sources at 2.7 GHz that stand for the tank, with the tank's common mode and
swing from settled runs of the bias, VCO and tank at VCTRL = VDD/2, and the
headers of the bias block as supplies. RST falls at 20 ns, once the coupling
capacitors have settled. With Gear steps of 20 ps the receiver ran on its
own at about 450 MHz at slow_cold and missed every count, while a 60 ns copy
of the deck with the loop runs' trapezoidal 20 ps steps followed every
cycle, so div_ratio takes steps of at most 5 ps. It counts right at all five
corners, and divider_start reads -0.46 to +0.80 ns, the receiver adding its
delay at the slow corners. scripts/oxide.tcl now reads the devices of
instances inside the VCO, so ckbuf stays in the oxide row. xschem writes
the ckbuf subcircuit into the vco netlist as well, so runs that list both
cells define it twice and ngspice keeps the first with a warning. The two
come from the same schematic, but the duplicate is still to be taken out.
div_ratio now takes trapezoidal steps of at most 10 ps (CI run time).

Receiver operating point at slow_cold
-------------------------------------

With the receiver in the divider, the operating point of the loop bench's
settle run failed at slow_cold, gmin and source stepping both. The
receiver's stages all sit at their threshold in an operating point, since
its input is AC-coupled and its first stage is held there by RXE, and a
copy of the deck with the receiver shorted found its operating point. The
settle run now starts the receiver's later stages at the rails by .ic
(CK2 low, CK3 high, its output low), which is the state of a stopped clock.
With the schematics redrawn, the same operating point failed again with a
singular matrix at a node of the held divider. Either a shunt of 1 TOhm on
every node, or .ic on the divider's modulus nodes, or the sparse solver in
place of KLU let it through in copies of the deck, and the settle run now
carries the shunt, 1 pA at 1 V. Every later run of the bench starts from
the settle run's nodes.

Modulator image path
--------------------

All five fractional loop runs of one round divided by 64 throughout, with
every P bit low. The runs stood in folders whose names held capitals, and
ngspice lowers the case of the d_cosim image path, so Icarus could not open
the modulator image and its outputs stayed low, which only the count check
caught. The loop bench now copies the image into each run folder and names
it without a path, and a log line saying that a file could not be opened
now fails the run.

Loop gain with the measured Kvco
--------------------------------

The filter was sized for 600 MHz/V, and the first cut's varactors gave a
local Kvco of 913 MHz/V at the typ lock point, which would move the
crossover near 290 kHz. The reworked varactors give 528 to 765 MHz/V at the
lock point over the corners (vco_tune over a 20 mV span, in the CI run of
commit 3304f06), and the loop bench's own trim read 578 MHz/V at typ, so
the filter stays as sized. The crossover
and phase margin of the open loop with the drawn filter and the pump's
200 uA, from `tclsh scripts/loopgain.tcl` with each corner's slope:

.. list-table::
   :header-rows: 1

   * - Corner
     - Kvco (MHz/V)
     - Crossover (kHz)
     - Margin (degrees)
   * - typ
     - 570.2
     - 188.8
     - 60.2
   * - slow_hot
     - 683.4
     - 221.9
     - 59.9
   * - slow_cold
     - 764.6
     - 245.2
     - 59.3
   * - fast_cold
     - 577.6
     - 190.9
     - 60.2
   * - fast_hot
     - 528.2
     - 176.3
     - 60.1

The slow corners cross above 220 kHz and fast_hot below 180 kHz, at the
pump's nominal current. loop_bandwidth and loop_phase_margin are judged by
the model, which is not built yet, so they stay in signoff/pending. PRE and
the filter are unchanged, so the filter's settling at the end of PRE is as
before.

Schematics without wires
------------------------

Every leaf schematic, from the first cut on, joined its devices by a net
label on each pin and held no wire, so xschem netlisted them right but a
designer could not read them as circuits. All of them are now drawn with
wires, with labels only on ports, supplies, the bias and control lines that
run across the sheet, and the inner nets that benches read by name. For
each redrawn sheet, netgen with the kit's setup file compared the netlist
that xschem made before and after the redraw and reported that the circuits
match uniquely, and a comparison of every device's model, parameters and
pins by name found them the same. netgen leaves the cparasitic wire loads
out of its comparison and treats the two pins of an rppd resistor as
interchangeable, which the comparison by name covers. The sheets were
checked for loose wire ends and shorts by script, and have not been
reviewed on screen with their text.

Crossed corners
---------------

`make crossed` runs each block's shortest bench (pfd_reset, cp_match and
cp_noise, div_ratio, vco_tune, pdcurrent and wakeup, which holds the bias,
headers and filter) at nine crossings of the specification's ranges, defined
in corners/crossed.toml, and writes doc/crossed_corners.rst from what signoff
printed. The locked corners are unchanged.

At ff with wcs passives, 1.32 V and 125 C, vco_tuning missed by 26.3 MHz.
The high MIM capacitance with the fast transistors put band 0 at 2358 MHz
with a span of 231 MHz, so no code reaches 2.50 GHz within 0.40 V of the
rails. At -40 C the same crossing kept 3.4 MHz. At ss with bcs passives and
-40 C the bands sit highest, band 0 at 2631 MHz, and band 3 covers the range
with 14.8 MHz to spare.

Over the five locked and nine crossed corners the centre of band 0 spreads
over 273 MHz. A code covers the range when its centre lies in a window
around 2.45 GHz as wide as its span less 100 MHz. The window is narrowest at
1.08 V, 54 to 64 MHz at ff with bcs passives and 125 C and 71 to 81 MHz at
slow_hot, and widest at 1.32 V, 107 to 145 MHz. Raising every band, the
first remedy considered, trades the miss at ff_wcs_hot against the margin
of band 3 at ss_bcs_cold, and at the present step the two sum to -11.5 MHz.
A larger step lowers band 3 against band 0, but the step may not exceed the
narrowest window less twice the margin, or a temperature between two
corners leaves the tank between two codes. A scratch calculation, not kept
in the project, that scales these vco_tune figures for a raised ladder and
a larger step found at best 3 MHz of margin at every corner with the spans
as they are, which is within its own error. It found 13 MHz with spans 12%
wider and 20 MHz with spans 20% wider, each with a step about 10% larger
and every band about 1% higher. A span that much wider in the same control
range raises Kvco at the lock point by as much, above the 600 MHz/V that
the filter is sized for, unless the varactor's C-V curve is straightened
with staggered biases, and the loop rows would then be run again at every
corner. That belongs to a rework of the VCO and filter, and the case stands
in signoff/pending as crossed_vco_tuning. Every other row was met at every
crossing.

The power-down current at -40 C is below a nanoampere, which signoff took
for a figure without its unit's prefix, so pdcurrent now declares i_pd_ua as
printed. The first runs of vco_tune and wakeup at six crossings shared the
machine with a CI run at low priority and ran past their time-outs. The
table now comes from `make crossed` on commit da71706 on a machine it shared
only with `make half-step`.

Wake-up operating point at sf_cold
----------------------------------

In that run wakeup stopped at sf_cold. The power-down operating point of
its VCO deck, which holds the bias, the VCO, the clock receiver and the
first divider cell, failed dynamic and true gmin stepping and source
stepping, and ngspice went on from its transient operating point, which the
bench's log check counts as a failure. Dropping the deck's .ic on the tank
or adding shunts of 1 TOhm did not help, and shunts of 10 GOhm on every node
let gmin stepping complete. The VCO deck of wakeup now carries them. sf_cold
was run again with `tclsh scripts/crossed.tcl run sf_cold` on commit
cb98eea, and the table's sf_cold column comes from that run. The other
columns come from da71706, whose benches differ from cb98eea only in that
option.

Loop run time
-------------

A 1.6 us run of the whole macro evaluates every PSP transistor at every time
point. With the configuration's reltol of 1e-4 and Gear steps of 4 ps a loop
run would have taken about four hours of CPU. The first cut used ngspice's
default reltol of 1e-3 and trapezoidal steps of up to 20 ps, which brought a
run to about one hour: in the run of `.ci/run` on commit db68699 the two
integer loop runs took 3699 and 3740 s of CPU and the fractional one 3768 s,
and `make test` took about two hours on 8 cores.

The loop runs now use reltol of 2e-3 and KLU, and the divider cells have 35
and 36 transistors against 54 and four capacitors. The band is chosen from
eight 200 ns runs of the VCO, bias and tank with the first divider cell as
load, and the whole macro has one settle run, in the chosen band, from which
every trim and loop run starts. The two signs of loop_int run side by side.
In the run of `.ci/run` on commit 3304f06 each loop run printed 1669 to
1965 s, the loop benches took 39 to 45 minutes of wall time, and `make test`
63 minutes, with every bench of the configuration sharing the 8 cores.

ngspice's total analysis time, which the benches first printed as cpu_s,
is elapsed time, not CPU. A loop deck at half the step, rerun on its own at
low priority beside other work, printed 4510 s where the process had 1980 s
of CPU. Each run is now started from a shell that prints its times builtin
after ngspice ends, and the benches add up the user and system CPU of the
child (scripts/sim.tcl). In the run of `.ci/run` on commit 1a513b7 each loop
run took 960 to 1189 s of CPU, each fractional loop bench 1584 to 1904 s in
all and the integer one 2647 s, and `.ci/run` took 3600 s of wall time on
8 cores. In the run on commit 8ef2048, with the same circuits, each loop run
took 1220 to 1549 s of CPU, each fractional loop bench 1834 to 2289 s and
the integer one 3103 s, and `.ci/run` took 3817 s. The same loop decks took
up to 30% more CPU than in the earlier run.
The loop runs now take reltol 1e-2 and shorter band, settle and trim runs
(CI run time).

Loop step
---------

`make half-step` reruns loop_int at typ with a maximum step of 10 ps in
every run of the bench, from the band choice to the two loop runs. Its first
run ended at the bench's time-out of 60 minutes, while five fractional loop
benches and the integer one at 20 ps ran beside it. It was run again on
commit da71706, whose circuits are those of the CI run of 1a513b7, beside
the crossed-corner runs only, and the figures below are those that the bench
printed:

.. list-table::
   :header-rows: 1

   * - Step
     - Start offsets (MHz)
     - Phase error, + start (ns)
     - Phase error, - start (ns)
     - phase_error_ns
     - Target (V)
   * - 20 ps (CI run of 1a513b7)
     - +2.05, -1.99
     - 0.401
     - 0.562
     - 0.562
     - 0.6424
   * - 10 ps (`make half-step` on da71706)
     - +2.03, -1.98
     - 0.468
     - 0.461
     - 0.468
     - 0.6178

The half step moved phase_error_ns by 17%, and each sign by 17 to 18%,
under the 20% that the plan asks of the loop runs' step. The target moved
by 25 mV, about 15 MHz at the local Kvco of 588 to 618 MHz/V, which is the
trapezoidal error that trim and loop share. Each 10 ps loop run took 1528
to 1583 s of CPU, and the bench 4280 s in all.


CI run time
-----------

A clean clone of e4bf5d2 run whole by `.ci/run` on another machine of the
same kind, beside a few short runs, ended SIGNOFF FAIL after 6572 s with
37,400 s of user CPU (design review, case 38). loop_frac at four corners
and vco_tune at fast_cold ran past their time-outs, since every bench took
30 to 40% more CPU there than in the run that landed, and up to fourteen
ngspice processes ran at once on 8 cores. The benches are now cut to the
runs that their figures need, as below, the runs inside a VCO or wake-up
bench go one at a time, and `.ci/run` prints its user CPU beside its wall
time.

The CPU of each bench at typ, from `signoff sim signoff/aster_lock.toml
BENCH --corner typ` on e4bf5d2 and on the benches of this change, each run
on a machine shared with a few other runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - e4bf5d2 (s)
     - Now (s)
     - What changed
   * - loop_frac
     - 3288
     - 2471
     - band choice from five 80 ns runs in place of eight of 200 ns, a
       120 ns settle run in place of 200 ns, 30 ns trims, no trim at the
       start points
   * - vco_tune
     - 1404
     - 721
     - 80 ns settle runs with VCTRL held in place of 160 ns, converged runs
       of 12 ns in place of 18 ns, three points about the lock point in
       place of four
   * - vco_pn
     - 975
     - 327
     - 60 ns settle runs with R2 bypassed in place of 150 ns, fine runs of
       14 ns at 4 ps in place of 24 ns at 2 ps, the half-step run only for
       the record
   * - wakeup
     - 919
     - 601
     - PD released at 20 ns, the sequence run to 1 us after the release in
       place of 1.5 us, the settled VCO run 120 ns in place of 400 ns
   * - div_ratio
     - 956
     - 481
     - trapezoidal steps of at most 10 ps with reltol 1e-3 in place of Gear
       at 5 ps and reltol 1e-4

The loop_frac figure of this change was taken with band runs of 100 ns,
before they were cut to 80 ns. Its loop run took 2022 s against 2167 s on
e4bf5d2. In the same runs loop_frac took 2134 s of wall time, vco_tune
773 s, vco_pn 529 s, wakeup 551 s and div_ratio 501 s, and cp_match with
its 30 samples 20 s. The loop benches get a time-out of 75 minutes, and the
others keep signoff's default of 30 minutes, over twice their wall time.

Settle runs now hold VCTRL by 1 Ohm (R2 bypassed in vco_pn, the filter's
series resistor replaced in vco_tune and the band runs, VCTRL tied to the
estimate in the loop's settle run). Behind 1.36 kOhm the channel network
settles with a time constant of about 35 ns after the tank starts, and a
200 ns band run at typ still read 0.2 MHz above its final frequency. Held,
the channels follow within about 10 ns and the varactor gate bias sets the
pace, and the same run read 0.4 MHz above its final frequency at 80 to
100 ns and 0.03 MHz at 140 to 160 ns. No DC current flows in the control
feed, so the later runs find the same levels behind the real resistor.

A lock pair restarted from one settle run with VCTRL moved by 10 mV read
a local Kvco of 627.7 MHz/V at typ, where pairs settled at their own
points read 589 MHz/V, because the varactor gate bias has not followed the
move when the restart is read. vco_tune therefore settles each of its
points at its own control voltage. The loop trims still read the slope
after a move, which is the one that places their start in the first cycles
of the loop run (635 MHz/V at typ).

Each loop run now reads its start over its own cycles before the pfd takes
its first edge, with the divider running as in the trims, so the runs at
the start points are gone. At typ the start read 1.972 MHz, where the trim
at the start point had read 1.974 MHz on e4bf5d2.

The loop runs keep reltol 2e-3. A whole CI run on 75d40a7 took them at
1e-2, which cost about 10% less CPU in runs side by side, and the
fractional loop at slow_cold then counted 97 where the modulator asked for
96 (count 9 of 39) and ended with a pull ratio of 0.381. The same bench at
2e-3 counted right, with a pull ratio of 0.017 and a phase error of
0.903 ns. vntol of 1e-4, bypass and trtol changed nothing in runs of a
45 ns trim deck side by side. A settle run with a largest step of 40 ps and
trtol of 50 cost 37% less, but moved the converged frequency after it by
0.015 to 0.027%, and was not taken. Nor was a largest step of 100 ps in the
wake-up sequence run, which saved 5%.

.. list-table:: Records of the changed steps, windows and tolerances, at typ unless named
   :header-rows: 1

   * - Check
     - Run
     - Result
   * - div_ratio at half its step
     - `make half-step-div CORNER=typ` and `CORNER=slow_cold`
     - first_edge_error_ns -0.0245 at 10 ps and -0.0284 at 5 ps at typ,
       0.8027 and 0.7985 at slow_cold, against -0.0250 and 0.80 with Gear
       at 5 ps on e4bf5d2; no count wrong in any run. At 20 ps the first
       edge read -0.0041 at typ, 20 ps off, so 10 ps is kept.
   * - vco_tune at half its step
     - `make half-step-vco CORNER=typ` (2 ps)
     - band centres 2486.1, 2432.9, 2381.9 and 2331.2 MHz against 2485.5,
       2432.3, 2381.3 and 2330.7 MHz at 4 ps, 0.024 to 0.025%, under the
       0.05% allowed; cover_margin 39.34 against 38.67 MHz
   * - vco_tune settling
     - `VCO_SETTLE_NS=160 signoff sim signoff/aster_lock.toml vco_tune --corner typ`
     - band centres within 0.1 MHz of the 80 ns runs, cover_margin 38.87
       against 38.67 MHz
   * - vco_tune against e4bf5d2
     - the runs of the table above
     - cover_margin 38.67 against 38.90 MHz, centres 0.2 to 0.3 MHz lower
       (the old settle runs had not quite settled), cko_duty 51.06 against
       51.07%, vco_oxide 1.20 V in both, Kvco 594.5 against 589.0 MHz/V
   * - vco_pn step and settling
     - the bench at 2 ps and 80 ns (as `VCO_PN_STEP_PS=2 VCO_PN_SETTLE_NS=80`
       sets it) and as it stands
     - pn_1mhz_dbc -90.21 and -90.20, every contribution within 0.05 dB
       but VM (about -138 dBc/Hz), against -90.21 on e4bf5d2
   * - vco_pn at half its step
     - `VCO_PN_HALF=1 signoff sim signoff/aster_lock.toml vco_pn --corner typ`
     - the base tank 2387.395 MHz at 2 ps against 2386.835 MHz at 4 ps,
       0.024%, under the 0.05% allowed
   * - wakeup against e4bf5d2
     - the runs of the table above
     - t_pump_us 0.3053, t_vco_us 0.520, t_cko_us 0.365 and swing 0.694 V in
       both, the settled swing read over 350 to 400 ns of a 400 ns run on
       e4bf5d2 and over 70 to 120 ns now
   * - loop_frac against e4bf5d2
     - the runs of the table above
     - phase_error_ns 0.973, pull_ratio 0.017, power 6.157 mW, no count
       wrong, against 0.961, 0.025 and 6.157 mW
