# aster-lock

aster-lock is a 2.45 GHz delta-sigma fractional-N frequency synthesizer hard macro on IHP SG13G2 lv devices, for the radio of an industrial wireless sensor chip. A 26 MHz reference drives a tri-state phase-frequency detector and a 200 uA cascoded current-steering charge pump. A third-order passive filter (zero at 50 kHz, poles at 800 kHz and 6.6 MHz) sets the control voltage of a complementary cross-coupled LC VCO with AC-coupled MOS varactors, two band-select bits and self-biased buffers. A chain of six 2/3 cells divides the VCO by 64 + P, and a third-order MASH 1-1-1 modulator with 10-bit accumulators, clocked by the divided output, moves P around 30 for a mean ratio of 94 + 236/1024. The loop has a bandwidth of 200 kHz and 60 degrees of phase margin. The supply is 1.08 V to 1.32 V over -40 C to 125 C.

```
 REF ──► pfd ──UP/DN──► cp ──OUT──► loop_filter ──VCTRL──► vco ──► OUTP/OUTN
          ▲  EN            ▲ PRE      ▲ PRE (C1 plate)     │ BAND[1:0]
          │ DIV            │                               ▼
          └──── divider (ckrx, 2 x div23, 4 x div23s, RST) ◄── VCO clock (ckbuf)
                 ▲ P[5:0]                 │ DIV
   MASH (clock DIV) ◄── sequencer (clock REF) ◄── PD, NINT, FRAC, FRAC_EN
                            │ FS, PRE, RST, EN
 IREF, PD ──► bias (mirrors, filtered gate lines with fast-settle, VMID, clamps, headers)
```

This release is the whole synthesizer at transistor level. The leaf cells are xschem schematics in xschem/, the divider chain, tank inductor and analog top are SPICE in spice/, and the modulator is SystemVerilog in rtl/, joined to ngspice through d_cosim with Icarus. The sequencer, the phase-domain model, the layouts of the pfd and pump and the datasheet are not built yet and are listed in signoff/pending.

## Results

The figures below come from a run of `.ci/run` on a clean clone of commit 8ef2048 (its build/signoff/aster_lock/spec folder), which ended SIGNOFF OPEN after 3817 s of wall time on 8 cores. Every figure is from the schematic with estimated wire loads. Noise figures are estimates from .noise, since ngspice has no periodic noise analysis. Rows that are not met stand in signoff/pending with their reasons. The integer loop runs only at typ, as its row asks. The pump's worst mismatch sample at each corner comes from a row of the project's own, pump_mismatch_corners, which draws 30 samples at every corner against a design target of 2% that leaves room for the drawn layout.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Pump noise at 1 MHz (pA/rtHz) | at most 15 | 8.35 | 8.25 | 6.95 | 8.51 | 10.70 |
| Pump mismatch (%) | at most 3 | 1.12 | 0.65 | 1.17 | 1.15 | 1.15 |
| Pump mismatch, worst of 30 samples (%) | at most 3 | 1.40 |  |  |  |  |
| Pump mismatch, worst of 30 samples at each corner (%) | at most 2, own | 1.40 | 0.85 | 1.53 | 1.47 | 1.62 |
| VCO band cover margin (MHz) | at least 0 | 38.9 | 31.1 | 43.0 | 70.8 | 35.0 |
| Local Kvco at the lock point (MHz/V) | | 589 | 689 | 795 | 577 | 537 |
| CKO duty (%) | 45 to 55 | 51.1 | 51.9 | 51.0 | 50.2 | 50.0 |
| Largest voltage across a VCO gate oxide (V) | at most 1.32 | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 |
| Wake-up (us) | at most 2 | 0.52 | 0.60 | 0.69 | 0.45 | 0.43 |
| Power-down current (uA) | at most 5 |  |  |  |  | 3.82 |
| Reset pulse of the pfd (ps) | 150 to 350 | 216 | 313 | 329 | 155 | 152 |
| Divider miscounts with P stepping at both ends of its window (of 6) | 0 | 0 | 0 | 0 | 0 | 0 |
| First DIV edge after release, less one count (ns) | -1 to 1 | -0.03 | 0.74 | 0.80 | -0.46 | -0.38 |
| Integer loop phase error, worst of both start signs (ns) | at most 1.0 | 0.562 |  |  |  |  |
| Fractional loop phase error (ns) | at most 2.0 | 0.96 | 1.04 | 1.02 | 0.98 | 0.92 |
| Fractional loop pull ratio | at most 0.5 | 0.02 | 0.02 | 0.10 | 0.23 | 0.13 |
| Divider counts off the modulator's sequence in the fractional loop (of 40) | 0 | 0 | 0 | 0 | 0 | 0 |
| Power locked to the fractional ratio (mW) | at most 11 | 6.16 |  |  |  |  |
| VCO phase noise at 1 MHz, estimate (dBc/Hz) | stretch, at most -110 | -90.2 | -92.7 | -93.5 | -89.4 | -90.1 |

The integer loop ended at most 0.562 ns off over the last 20 cycles from both start signs. The fractional loop holds 0.92 to 1.04 ns and a pull ratio of 0.02 to 0.23 over the five corners, with every divider count on the modulator's sequence. The phase-noise estimate is set by the tail gate line of the VCO, which tunes the tank through its swing (doc/design_notes.rst). The integer loop rerun at half the step (`make half-step` on da71706) ended 0.468 ns off, 17% from the 0.562 ns of the CI run, and is recorded in the design notes (Loop step). In that CI run each loop run took 1220 to 1549 s of CPU, each fractional loop bench 1834 to 2289 s and the integer one 3103 s, as the benches print them (cpu_s). Each block's shortest bench at the nine crossed corners is in doc/crossed_corners.rst (`make crossed` on da71706, sf_cold again on cb98eea). Every row is met there except vco_tuning, which misses by 26.3 MHz at ff with wcs passives, 1.32 V and 125 C. The two band pins cannot cover the spread of the bands over the crossed corners with the present spans, and the case stands in signoff/pending with the rework it needs (design notes, Crossed corners).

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

Until the sequencer exists, the analog top aster_lock_analog also takes FS, PRE, RST and EN, and P[5:0] from the modulator. FS is held high for the first 0.5 us after PD falls and PRE for 2 us. RST is released on a REF rising edge after PRE, and EN rises on the falling REF edge after it. The wake-up figures above hold with this schedule, which the wakeup and loop benches use. A much shorter FS can miss the wake-up row, because once FS falls the pump gate lines settle through their own filter of about 2.8 us.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| pfd | xschem/pfd.sch | two resettable TSPC flip-flops with an AND reset path, REF gated by PD on the always-on supply, complementary UP/UPB and DN/DNB drivers, enable |
| cp | xschem/cp.sch | cascoded current-steering pump of 200 uA per branch, rppd-degenerated sources, dump paths to the rails, gate-line clamps, precharge switch |
| loop_filter | xschem/loop_filter.sch | R1 C1 + C2, then R2 C3, rppd and cap_cmim, precharge switch at the C1 plate |
| vco | xschem/vco.sch | NMOS and PMOS cross-coupled pairs, NMOS tail with a filtered gate, MOS varactors with their channels coupled to the tank and held at VCTRL and their gates at a filtered bias, an RF bypass on VCTRL, two band capacitors with switches biased at mid-rail, self-biased AC-coupled output buffers, the divider clock buffer ckbuf |
| ckbuf | xschem/ckbuf.sch | divider clock buffer inside the vco on VDDB, a self-biased AC-coupled stage and an inverter on LN, the same first stage on LP, and a weak cross latch between them |
| ckrx | xschem/ckrx.sch | divider clock receiver on VDDD, a self-biased AC-coupled stage and three tapered inverters, which rebuild the vco clock at full swing with sharp edges for the first cell |
| div23 | xschem/div23.sch | one 2/3 cell, a toggle flip-flop with two latches, held low in reset |
| div23s | xschem/div23s.sch | div23 held high in reset, for cells 3 to 6 of the divider |
| bias | xschem/bias.sch | IREF input switch, pump and VCO tail mirrors, filtered gate lines with fast-settle drive, cascode bias, VMID driver, stacked headers |
| divider | spice/divider.spice | the clock receiver, two div23 and four div23s, N = 64 + P, DIV from the last cell, held low until the first count ends |
| tank_inductor | spice/tank_inductor.spice | 2 nH with Q = 10 at 2.45 GHz, outside the core |
| aster_lock_analog | spice/aster_lock_analog.spice | the analog top with estimated wire loads between blocks |
| aster_lock_mash | rtl/aster_lock_mash.sv | MASH 1-1-1, 10-bit accumulators, noise cancellation, P = NINT - 64 + y registered on the DIV rising edge |

P must arrive between 0.1 ns and 20 ns after the DIV rising edge, while no cell of the divider reads it. The divider leaves reset four VCO cycles into its count, which makes up for the release latency, so its first DIV rising edge comes about N VCO cycles after RST falls. The design notes are in doc/design_notes.rst, and the design review of the plan is in doc/design_review.rst.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists every schematic and compiles the modulator for d_cosim |
| `make sim` | runs the main job, the fractional loop at the typical corner, and prints its figures |
| `make test` | runs the unit tests, then `signoff run` whole on each configuration in signoff/, then prints signoff/pending |
| `make half-step` | runs the integer loop at typ at half the loop benches' step and writes its figures to build/half_step.txt |
| `make crossed` | runs each block's shortest bench at the crossed corners of corners/crossed.toml, outside CI, and writes the table doc/crossed_corners.rst |

`make test` is what CI runs (.ci/run), which prints its wall time at the end. A loop run simulates the whole macro at transistor level over 1.6 us. In the run of the results above, `.ci/run` took 64 minutes on 8 cores. `make half-step` took 4280 s of CPU in its run on da71706, with its two loop runs side by side (design notes, Loop step).

## Tools

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice with d_cosim, xschem, Icarus Verilog, Tcl 8.6 and make. Sign-off is done by `signoff`, the project's sign-off command, which is installed with the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
