# aster-lock

aster-lock is a 2.45 GHz delta-sigma fractional-N frequency synthesizer hard macro on IHP SG13G2 lv devices, for the radio of an industrial wireless sensor chip. A 26 MHz reference drives a tri-state phase-frequency detector and a 200 uA cascoded current-steering charge pump. A third-order passive filter (zero at 50 kHz, poles at 800 kHz and 6.6 MHz) sets the control voltage of a complementary cross-coupled LC VCO with AC-coupled MOS varactors, two band-select bits and self-biased buffers. A chain of six 2/3 cells divides the VCO by 64 + P, and a third-order MASH 1-1-1 modulator with 10-bit accumulators, clocked by the divided output, moves P around 30 for a mean ratio of 94 + 236/1024. The loop has a bandwidth of 200 kHz and 60 degrees of phase margin. The supply is 1.08 V to 1.32 V over -40 C to 125 C.

```
 REF ──► pfd ──UP/DN──► cp ──OUT──► loop_filter ──VCTRL──► vco ──► OUTP/OUTN
          ▲  EN            ▲ PRE      ▲ PRE (C1 plate)     │ BAND[1:0]
          │ DIV            │                               ▼
          └──────────── divider (6 x div23, RST) ◄── VCO clock (buffered)
                 ▲ P[5:0]                 │ DIV
   MASH (clock DIV) ◄── sequencer (clock REF) ◄── PD, NINT, FRAC, FRAC_EN
                            │ FS, PRE, RST, EN
 IREF, PD ──► bias (mirrors, filtered gate lines with fast-settle, VMID, clamps, headers)
```

This release is the whole synthesizer at transistor level. The leaf cells are xschem schematics in xschem/, the divider chain, tank inductor and analog top are SPICE in spice/, and the modulator is SystemVerilog in rtl/, joined to ngspice through d_cosim with Icarus. The sequencer, the phase-domain model, the layouts of the pfd and pump and the datasheet are not built yet and are listed in signoff/pending.

## Results

The figures below come from a run of `.ci/run` on a clean clone of commit db68699 (its build/signoff/aster_lock/spec folder). The loop benches of the other corners were stopped by hand in that run, since at the load of a whole run they would have ended after the time this release had, so the loop rows hold typ only and the run has no verdict. The loop rows at typ are from that run. Its loop benches counted 1 and 4 wrong divider counts by counting tank edges between DIV edges, which flips a count whenever a DIV edge lands near a tank edge. The counts above were taken again from the run's own waveforms with the clock-phase count that replaced it. The integer loop runs took 3699 and 3740 s of CPU and the fractional one 3768 s. The wake-up and VCO phase-noise rows come from `signoff sim` runs on the reworked VCO at the corners they fill, and were not run on it at the others. Every figure is from the schematic with estimated wire loads. Noise figures are estimates from .noise, since ngspice has no periodic noise analysis. Rows that are not met stand in signoff/pending.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Pump noise at 1 MHz (pA/rtHz) | at most 15 | 8.17 | 8.04 | 6.79 | 8.32 | 10.48 |
| Pump mismatch (%) | at most 3 | 0.40 | 1.30 | 0.45 | 0.39 | 1.77 |
| Pump mismatch, worst of 30 samples (%) | at most 3 | 1.43 | | | | |
| VCO band cover margin (MHz) | at least 0 | 44.1 | 47.1 | 27.7 | 61.2 | 20.9 |
| Kvco near 2.45 GHz (MHz/V) | | 507 | 778 | 829 | 592 | 579 |
| Wake-up (us) | at most 2 | 0.52 | | 0.64 | | 0.42 |
| Power-down current (uA) | at most 5 | | | | | 3.86 |
| Reset pulse of the pfd (ps) | 150 to 350 | 216 | 313 | 329 | 155 | 152 |
| Divider miscounts with P stepping at both ends of its window (of 6) | 0 | 0 | 6 | 6 | 0 | 0 |
| Integer loop phase error, worst of both start signs (ns) | at most 1.0 | 3.00 | | | | |
| Fractional loop phase error (ns) | at most 2.0 | 3.21 | | | | |
| Fractional loop pull ratio | at most 0.5 | 0.32 | | | | |
| Divider counts off the modulator's sequence in the fractional loop (of 40) | 0 | 0 | | | | |
| Power locked to the fractional ratio (mW) | at most 11 | 5.34 | | | | |
| VCO phase noise at 1 MHz, estimate (dBc/Hz) | stretch, at most -110 | -91.9 | | -95.1 | | -92.2 |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IREF | input | 10 uA into the macro from the chip's reference, open in power-down |
| REF | input | 26 MHz CMOS reference clock, gated by PD at the input |
| PD | input | power-down, high is off |
| BAND[1:0] | input | VCO band, static |
| NINT[6:0], FRAC[9:0], FRAC_EN | input | integer ratio (94), fractional code (236), modulator enable, static |
| OUTP, OUTN | output | buffered VCO outputs |
| DIV | output | divided clock, low in power-down |
| LP, LN | inout | tank inductor terminals |

Until the sequencer exists, the analog top aster_lock_analog also takes FS, PRE, RST and EN, and P[5:0] from the modulator.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| pfd | xschem/pfd.sch | two resettable TSPC flip-flops with an AND reset path, REF gated by PD on the always-on supply, complementary UP/UPB and DN/DNB drivers, enable |
| cp | xschem/cp.sch | cascoded current-steering pump of 200 uA per branch, rppd-degenerated sources, dump paths to the rails, gate-line clamps, precharge switch |
| loop_filter | xschem/loop_filter.sch | R1 C1 + C2, then R2 C3, rppd and cap_cmim, precharge switch at the C1 plate |
| vco | xschem/vco.sch | NMOS and PMOS cross-coupled pairs, NMOS tail with a filtered gate, MOS varactors with their channels coupled to the tank and held at VCTRL and their gates at a filtered bias, an RF bypass on VCTRL, two band capacitors with switches biased at mid-rail, self-biased AC-coupled output and divider clock buffers |
| div23 | xschem/div23.sch | one 2/3 cell, a toggle flip-flop with two latches, held low in reset |
| div23s | xschem/div23s.sch | div23 held high in reset, for cells 3 to 6 of the divider |
| bias | xschem/bias.sch | IREF input switch, pump and VCO tail mirrors, filtered gate lines with fast-settle drive, cascode bias, VMID driver, stacked headers |
| divider | spice/divider.spice | two div23 and four div23s, N = 64 + P, DIV from the last cell, held low until the first count ends |
| tank_inductor | spice/tank_inductor.spice | 2 nH with Q = 10 at 2.45 GHz, outside the core |
| aster_lock_analog | spice/aster_lock_analog.spice | the analog top with estimated wire loads between blocks |
| aster_lock_mash | rtl/aster_lock_mash.sv | MASH 1-1-1, 10-bit accumulators, noise cancellation, P = NINT - 64 + y registered on the DIV rising edge |

P must arrive between 0.1 ns and 20 ns after the DIV rising edge, while no cell of the divider reads it. The divider leaves reset four VCO cycles into its count, which makes up for the release latency, so its first DIV rising edge comes about N VCO cycles after RST falls. The design notes of the first cut are in doc/design_notes.rst, and the design review of the plan is in doc/design_review.rst.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists every schematic and compiles the modulator for d_cosim |
| `make sim` | runs the main job, the fractional loop at the typical corner, and prints its figures |
| `make test` | runs the unit tests, then `signoff run` whole on each configuration in signoff/, then prints signoff/pending |
| `make half-step` | runs the integer loop at typ at half the loop benches' step and writes its figures to build/half_step.txt |

`make test` is what CI runs (.ci/run). A loop run of the whole macro holds about 500 PSP transistors over 1.6 us and takes an hour or more of CPU, so `make test` takes about two hours on 8 cores, well over the 30 minutes that CI aims at.

## Tools

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice with d_cosim, xschem, Icarus Verilog, Tcl 8.6 and make. Sign-off is done by `signoff`, the project's sign-off command, which is installed with the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
