Design review
=============

The plan of aster-lock was reviewed before design work by reading and by
arithmetic with a linear phase model of the loop. No circuit was simulated in
that review. A second reading of the plan added cases 13 to 16. Cases 17 to
22, 25, 26, 29 and 30 came from runs of the first cut and are covered by the
benches named beside them. Cases 23, 24, 27 and 28 are held for the parts
they concern and stand in signoff/pending until then. The table
keeps each failing case, its severity, the fix taken and the test or run that
covers it. Case 38 came from a whole CI run of the corners work on another
machine of the same kind. A case whose part does not exist yet is held in signoff/pending
until it does.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Bands of 150 MHz placed 120 MHz apart leave a 50 MHz window for the low
       edge, so a 30 MHz shift of the tank at 1.08 V leaves no code covering
       2.40 to 2.50 GHz.
     - serious
     - Band step no larger than the span at 1.08 V less 100 MHz. Span of at
       least 160 MHz, step about 55 MHz, varactor bias tracking the threshold.
     - vco_tuning at all five corners. vco_tune prints each code's span and
       centre.
   * - 2
     - A sequencer clocked by DIV never leaves reset, since DIV does not
       toggle while the divider is held.
     - serious
     - Sequencer on REF, modulator on DIV with an asynchronous reset.
     - logic_bench and lock_time, both pending until the sequencer and the
       model exist.
   * - 3
     - Divider release and pfd enable on the same REF edge start the loop a
       full cycle off.
     - serious
     - Divider released on REF edge k, pfd enabled on the falling edge after
       it.
     - The loop benches drive RST and EN with this timing. The order check
       in logic_bench is pending.
   * - 4
     - A pump stack of 0.39 V in 0.40 V at slow_hot. Cascodes leave
       saturation at the ends of the range.
     - serious
     - Stack budget at slow_hot of 0.06 V degeneration, 0.13 V source,
       0.13 V cascode, 0.05 V switch, and no header in the pump path.
     - pump_mismatch at slow_hot and slow_cold, pump_noise at fast_hot.
   * - 5
     - Gate-line filters at 0.3 us pass half the reference-side noise at
       1 MHz, and a 5% settling needs 4.5 time constants, so noise and
       wake-up cannot both close.
     - serious
     - Gate-line corner at 50 to 100 kHz with fast-settle switches across the
       filter resistors for the first 0.5 us (FS).
     - pump_noise at fast_hot, wake_up at slow_cold.
   * - 6
     - In power-down IREF still sinks through the input diode and large
       headers leak 6 to 14 uA at ff and 125 C.
     - serious
     - IREF switch opens in power-down, pump and VCO tail off by clamps, only
       the pfd, divider and buffers behind stacked headers.
     - pd_current at fast_hot, counting the VDD and IREF pins.
   * - 7
     - Forty cycles from an accurately trimmed filter cannot tell a working
       loop from a cut or reversed pump.
     - serious
     - Filter pre-charged 2 MHz off the trimmed frequency, both signs for the
       integer loop, and the pull_fractional row.
     - lock_integer, lock_fractional, pull_fractional.
   * - 8
     - A plain VMID divider cannot charge 3 nF in 2 us within the power
       budget, and charging through the pump output leaves C1 behind R1.
     - minor
     - A 150 Ohm VMID driver enabled only during PRE, with switches at the C1
       plate and at the pump output.
     - wake_up. lock_time and the wake-up-to-lock run are pending.
   * - 9
     - A reset-pulse window of 150 to 300 ps is narrower than the 2:1 spread
       of gate delay over the corners.
     - minor
     - Window of 150 to 350 ps.
     - pfd_reset_pulse at every corner.
   * - 10
     - A lock criterion on instantaneous frequency never settles, since the
       modulator moves the VCO by about 40 kHz rms per reference cycle.
     - minor
     - Frequency averaged over 10 reference cycles.
     - lock_time, pending until the model exists.
   * - 11
     - The dump node of the current-steering pump had nothing holding its
       voltage.
     - minor
     - Dump path returned to a rail behind the cascode, so no buffer and no
       stability row is needed.
     - The loop runs and pump_mismatch.
   * - 12
     - At 1.08 V the short-channel thresholds sum to about 0.97 V, so the VCO
       tail and pairs have no headroom at the slow corners.
     - minor
     - Pairs sized for gm of at least 2/Rp at slow_cold, with lengths that
       lower the threshold, their capacitance counted in the tank.
     - wake_up (swing) and vco_tuning at slow_cold.
   * - 13
     - P steps between 31 and 32 while the 2/3 cells read their bits, P5
       first, so the chain counts 64 or 127 and the loop loses lock. The
       loop run with zero-delay logic cannot show it.
     - serious
     - P is registered on the DIV rising edge and must arrive inside a stated
       window after it, while no cell reads.
     - divider_ratio steps P at the earliest and latest arrival, and
       loop_divider_counts compares every count of the fractional loop with
       the modulator's sequence. The flow's arrival constraint is pending
       until the flow exists.
   * - 14
     - A running REF and the ungated control logic draw current in
       power-down that a deck with REF static and no logic never sees.
     - serious
     - REF gated by PD at the macro input on the always-on supply.
     - pd_current with REF toggling. The logic as transistors in that run is
       pending until the flow exists.
   * - 15
     - A modulator whose first carry is a cycle early or late still passes
       the range and 1024-cycle sum checks, while its shaping falls to second
       order.
     - serious
     - The logic bench also checks every cycle that 1024 y equals FRAC less
       the third difference of the last residue, allowing for latency.
     - logic_bench, pending until the bench exists.
   * - 16
     - The drawn pfd and cp have no configuration of kind analog, so a faulty
       layout would pass under rows labelled as extracted.
     - serious
     - A configuration of kind analog for each drawn block, with the pump
       figures taken from its extracted netlist.
     - Pending until the layouts exist.
   * - 17
     - Trapezoidal steps of about 18 ps put the tank 0.7% (17 MHz) low. Trim
       and loop share the error, but every absolute frequency a bench
       reports carries it.
     - serious
     - Every frequency figure comes from a run whose step, halved, moves it
       by at most 0.05%. vco_tune reads at 4 ps (0.03% low). The loop runs
       keep 20 ps in trim and loop alike, and one loop run at 10 ps is
       recorded.
     - vco_tuning from converged runs. `make half-step`, recorded in the
       design notes (Loop step).
   * - 18
     - The tank gains 9 to 11.5 MHz over 150 ns after any start as the
       varactor bias settles, so runs that start an oscillation read it
       early and the loop starts far from its trim.
     - serious
     - Every run that reports a frequency or closes the loop starts from a
       settle run of its corner and band, all nodes set by .ic at a zero
       crossing of the inductor voltage, the filter nodes set to the start
       level and the varactor channels moved with VCTRL.
     - lock_integer and lock_fractional. vco_tuning.
   * - 19
     - The local Kvco at the lock point was 913 MHz/V against the 600 that
       the filter was sized for, which moves the crossover near 290 kHz.
     - serious
     - Varactors turned round, with the channels at VCTRL and the gates at a
       quiet bias. The local slope at the lock point is 528 to 765 MHz/V
       over the corners, so the filter stays as sized. Crossover and margin
       from the measured slopes are in the design notes (Loop gain with the
       measured Kvco).
     - vco_tune prints the local Kvco at the lock point. loop_bandwidth and
       loop_phase_margin, pending until the model exists.
   * - 20
     - The clock and output buffers are inverters DC-coupled to a tank whose
       common mode sits above their threshold. CKO runs at 68% duty at typ
       and stops at slow_hot and slow_cold.
     - serious
     - AC-coupled inverters held at their own threshold, with weak
       cross-coupled inverters that switch both sides at the differential
       crossing.
     - Own row cko_duty at every corner, with the first divider cell as load.
       loop_divider_counts in the loop runs, clocked through the buffer.
   * - 21
     - The divider cell misses every count at slow_hot and slow_cold, at
       about 2.5 GHz against 2.7 GHz.
     - serious
     - A faster cell of 35 devices, against 54 and four capacitors. The
       VCO's clock buffer swings only 0.11 to 0.81 V at slow_cold, so a
       receiver on the divider supply rebuilds the clock for the first
       cell.
     - divider_ratio at 2.7 GHz at every corner, clocked through the VCO's
       buffer and the receiver from sources that stand for the tank.
       loop_divider_counts in the fractional loop at every corner.
   * - 22
     - A loop run costs about an hour of CPU, so loop_int cannot hold a
       60-minute bench budget and CI runs for about two hours.
     - serious
     - reltol of 2e-3 and KLU in the loop runs, a smaller divider, the band
       chosen from the VCO, bias and tank alone with one settle run of the
       whole macro, and the two signs of loop_int in parallel. Each loop run
       at most 45 minutes of CPU, each bench at most 60 minutes of wall time.
     - The CPU of every run, which the loop benches print as cpu_s, read
       from the shell's times builtin around ngspice. The wall time printed
       by .ci/run.
   * - 25
     - The varactor bias is a divider of VDDB plus a diode with 0.6 pF, so
       the supply and the noise of the bias and gate resistors tune the
       tank, and the tail gate line is unfiltered. vco_pn leaves all of
       them out.
     - serious
     - Varactor gate bias from a diode of 40 uA behind 1 kOhm and 9.6 pF,
       which settles in about 70 ns after the tank starts, tail gate behind
       50 kOhm and 3 pF. vco_tune and vco_pn carry the bias block and header, and
       vco_pn adds the frequency noise of every node that tunes the tank.
     - vco_phase_noise (stretch) from the whole noise.
   * - 26
     - An off band switch has its drain at VDD with the coupled tank swing
       on it, about 1.6 V across its gate oxide at typ.
     - serious
     - Switch nodes held at VM when off and VLO when on, switch gates driven
       through an RC from buffers on VDDB.
     - Own row vco_oxide, the largest voltage across any VCO gate oxide at
       most 1.32 V at every corner.
   * - 29
     - wakeup takes the final pump current 0.65 time constants after FS ends,
       so a step of 10% at the end of FS would pass unseen.
     - minor
     - Final values from settled runs, the pump from a long run and the VCO
       from a run of its own.
     - wake_up.
   * - 30
     - Both varactor channels pump their second harmonic into VCTRL, whose
       only capacitance is C3 at the filter: 11 mV peak to peak at 4.92 GHz
       in the fractional loop at typ.
     - minor
     - A local MIM bypass on VCTRL inside the VCO.
     - The loop runs, which print the VCTRL ripple (vctrl_ripple_mv).
   * - 38
     - A clean clone of the corners work, run whole by .ci/run on another
       machine of the same kind, ended SIGNOFF FAIL after 6572 s with
       37,400 s of user CPU. Four loop_frac runs and vco_tune at fast_cold
       passed their time-outs, with up to fourteen ngspice processes on
       8 cores.
     - serious
     - Each bench cut to the runs its figures need (div_ratio on
       trapezoidal 10 ps steps, settle runs with VCTRL held, shorter VCO
       and wake-up runs, band choice from five short runs, reltol 1e-2 in
       the loop runs), with a record at half the step or at the tighter
       tolerance for every change. Time-outs at twice a bench's wall time
       run alone, and fewer runs at once inside each bench.
     - The wall time and the user CPU printed by .ci/run (at most 90
       minutes and 25,000 s). The records in the design notes (CI run
       time).
