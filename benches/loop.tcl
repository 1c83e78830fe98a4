set root [pwd]
source [file join $root scripts sim.tcl]
source [file join $root scripts edges.tcl]
source [file join $root scripts mash.tcl]
source [file join $root scripts snapshot.tcl]

set mode [lindex $argv 0]
if {$mode ni {int frac}} {
    puts stderr "usage: tclsh benches/loop.tcl int|frac"
    exit 2
}
sim::require_signoff

set vdd $env(SIGNOFF_VDD)
set work $env(SIGNOFF_DIR)

# Every run of the macro shares one maximum step, so trims and loop carry
# the same trapezoidal error. LOOP_STEP_PS halves it for the recorded check.
set step_ps 20
if {[info exists env(LOOP_STEP_PS)]} {
    set step_ps $env(LOOP_STEP_PS)
    if {![string is double -strict $step_ps] || $step_ps <= 0} {
        error "LOOP_STEP_PS '$step_ps' is not a positive number"
    }
}
set step [expr {$step_ps * 1e-12}]

# Runs of the macro take reltol 2e-3. At 1e-2 a loop run cost about 10%
# less CPU, but the divider miscounted once in the fractional loop at
# slow_cold, where 2e-3 counts right. LOOP_RELTOL sets another for a
# recorded check.
set reltol 2e-3
if {[info exists env(LOOP_RELTOL)]} {
    set reltol $env(LOOP_RELTOL)
    if {![string is double -strict $reltol] || $reltol <= 0 || $reltol > 0.1} {
        error "LOOP_RELTOL '$reltol' is not a tolerance"
    }
}

# loop settings
set fref 26e6
set tref [expr {1.0 / $fref}]
set nint 94
set frac [expr {$mode eq "frac" ? 236 : 0}]
set target [expr {$fref * ($nint + $frac / 1024.0)}]
set offset 2e6
set vlow 0.40
set vhigh [expr {$vdd - 0.40}]

# REF rises first at tfirst, the divider leaves reset on that edge and the
# pfd is enabled on the falling edge after it, as the sequencer does after PRE
set tfirst 1e-9
set release $tfirst
set enable [expr {$tfirst + $tref / 2}]
set tstop [expr {$release + 40.5 * $tref}]

# Band runs of the vco, bias and tank alone, with VCTRL held stiff so that
# the channels follow it at once and the varactor gate bias settles in
# about 100 ns after the oscillation starts. They read the tank about
# 1 MHz above its settled frequency, alike at every point, which the trims
# of the macro then take out.
set band_stop 80e-9
set band_from 50e-9

# one settle run of the whole macro in the chosen band, then trims from its
# snapshot with the divider running and the pfd held off
set settle_stop 120e-9
set trim_stop 30e-9
set trim_from 8e-9
set kvco_span 0.020

proc logic {level} {
    global vdd
    expr {$level ? $vdd : 0.0}
}

proc write_deck {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set cpu {}
proc note_cpu {name log} {
    global cpu
    dict set cpu $name [sim::cpu_seconds $log]
}

# supply, reference current and the reference clock through a kit buffer
proc bench_lines {ref_at} {
    global env vdd tref
    set half [expr {$tref / 2 - 100e-12}]
    list "" "* supply and reference current" \
        "vdd vdd 0 $vdd" \
        "vss vss 0 0" \
        "iref_src irefm 0 10u" \
        "xirefd irefm irefm vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1" \
        "xirefo iref irefm vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1" \
        "" "* 26 MHz reference with real edges" \
        "vrefs refs 0 pulse(0 $vdd [expr {$ref_at - 50e-12}] 100p 100p $half $tref)" \
        "rrefs refs refb 50" \
        "xrefb ref refb vdd vss sg13g2_buf_4"
}

# static pins through 1 kOhm, which leaves the kit cells to the moving ones
proc static_lines {band pcode} {
    set levels [dict create pd 0 fs 0 pre 0]
    foreach pin {band0 band1} bit {0 1} {
        dict set levels $pin [expr {($band >> $bit) & 1}]
    }
    if {$pcode ne "mash"} {
        for {set bit 0} {$bit < 6} {incr bit} {
            dict set levels p$bit [expr {($pcode >> $bit) & 1}]
        }
    }
    set lines [list "" "* static pins"]
    dict for {pin level} $levels {
        lappend lines "v${pin}s ${pin}s 0 [logic $level]" "r${pin}s ${pin}s $pin 1k"
    }
    return $lines
}

# deck of the whole macro; body holds the run's own sources and analysis
proc macro_deck {path band pcode ref_at body} {
    global env root
    set lines [list "aster-lock loop run" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice tank_inductor.spice]" \
        ".include [file join $root spice divider.spice]" \
        ".include [file join $root spice aster_lock_analog.spice]"]
    lappend lines {*}[bench_lines $ref_at] {*}[static_lines $band $pcode]
    lappend lines "" "* macro, tank and output loads" \
        "xtop vdd vss iref ref pd band0 band1 p0 p1 p2 p3 p4 p5 fs pre rst en outp outn div lp ln aster_lock_analog" \
        "xtank lp ln tank_inductor" \
        "coutp outp 0 50f" \
        "coutn outn 0 50f" \
        "cdiv div 0 20f"
    lappend lines "" ".option reltol=$::reltol method=trap klu"
    lappend lines {*}$body ".end"
    write_deck $path $lines
}

proc hold_lines {rst en} {
    list "" "* divider reset and pfd enable" \
        "vrsts rsts 0 $rst" "xrstb rst rsts vdd vss sg13g2_buf_1" \
        "vens ens 0 $en" "xenb en ens vdd vss sg13g2_buf_1"
}

proc step_pwl {from to at} {
    return "pwl(0 $from [expr {$at + 200e-12}] $from [expr {$at + 300e-12}] $to)"
}

# vco, bias and tank alone at one band and control voltage
proc band_deck {name band vctrl} {
    global env root work vdd step band_stop
    set dir [file join $work $name]
    file mkdir $dir
    set lines [list "aster-lock band run" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice tank_inductor.spice]" \
        "" "* supply and reference current" \
        "vdd vdd 0 $vdd" \
        "iref_src irefm 0 10u" \
        "xirefd irefm irefm vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1" \
        "xirefo iref irefm vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1" \
        "" "* bias and vco as in the analog top, filter as a stiff source" \
        "rpd pd 0 1k" "rfs fs 0 1k" "rpre pre 0 1k" \
        "rb0 band0 [expr {$band & 1 ? "vdd" : "0"}] 1k" \
        "rb1 band1 [expr {$band & 2 ? "vdd" : "0"}] 1k" \
        "xbias iref pd fs pre vbp vcp vbn vcn vbt vmid vddd vddb vdd 0 bias" \
        "vctl vcs 0 $vctrl" "rctl vcs vctrl 1" \
        "xvco vctrl band0 band1 pd vbt outp outn ck lp ln vdd vddb 0 vco" \
        "xtank lp ln tank_inductor" \
        "coutp outp 0 50f" "coutn outn 0 50f" \
        "" "* clock receiver and first divider cell as the clock load, held in reset" \
        "rrst rst vddd 1k" "rp0 p0 0 1k" "rmod1 mod1 vddd 1k" \
        "xrx ck ckr vddd 0 ckrx" "xcell1 ckr mod1 p0 ck1 mod0 rst vddd 0 div23" \
        "cck1 ck1 0 10f" "cmod0 mod0 0 2f" \
        "ikick lp ln pulse(0 2m 0 20p 20p 60p 1)" \
        ".option reltol=2e-3 method=trap" \
        ".control" \
        "set num_threads=1" \
        "save v(lp) v(ln)" \
        "tran $step $band_stop" \
        "let vt = v(lp) - v(ln)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata tank.txt vt" \
        "rusage time" \
        ".endc" ".end"]
    write_deck [file join $dir run.sp] $lines
}

proc tank_frequency {deckpath file column from to} {
    set table [sim::read_table [file join [file dirname $deckpath] $file]]
    set rise [edges::crossings [sim::column $table time] [sim::column $table $column] 0.0 rise]
    edges::mean_frequency $rise $from $to
}

proc clamp {v low high} {
    expr {min(max($v, $low), $high)}
}

proc band_runs {names bands voltages} {
    global cpu band_from band_stop
    set decks [lmap name $names b $bands v $voltages {band_deck $name $b $v}]
    set seconds 0.0
    foreach log [sim::run_all $decks] {
        set seconds [expr {$seconds + [sim::cpu_seconds $log]}]
    }
    set before [expr {[dict exists $cpu band] ? [dict get $cpu band] : 0.0}]
    dict set cpu band [expr {$before + $seconds}]
    lmap path $decks {tank_frequency $path tank.txt vt $band_from $band_stop}
}

# Band choice: every band at mid-range, then the band nearest the target at
# a second point a sixth of the range towards it, which gives the control
# voltage of the target within a few mV.
set centre [expr {($vlow + $vhigh) / 2}]
set frequencies [band_runs {band_b0 band_b1 band_b2 band_b3} {0 1 2 3} [lrepeat 4 $centre]]
set band ""
foreach b {0 1 2 3} f $frequencies {
    puts stderr [format "band %d alone: %.2f MHz at %.3f V" $b [expr {$f / 1e6}] $centre]
    if {$band eq "" || abs($f - $target) < abs($fcentre - $target)} {
        set band $b
        set fcentre $f
    }
}
set direction [expr {$target >= $fcentre ? 1 : -1}]
set vsecond [expr {$centre + $direction * ($vhigh - $vlow) / 6}]
set fsecond [lindex [band_runs [list band_b${band}_second] [list $band] [list $vsecond]] 0]
if {($fsecond - $fcentre) * ($vsecond - $centre) <= 0} {
    error "band $band does not rise from $centre V to $vsecond V ($fcentre and $fsecond Hz)"
}
set vestimate [expr {$centre + ($target - $fcentre) * ($vsecond - $centre) / ($fsecond - $fcentre)}]
puts stderr [format "band %d alone: %.2f MHz at %.3f V, target at %.3f V" \
    $band [expr {$fsecond / 1e6}] $vsecond $vestimate]
if {$vestimate < $vlow || $vestimate > $vhigh} {
    error "no band reaches [expr {$target / 1e6}] MHz inside $vlow to $vhigh V (best $vestimate V in band $band)"
}

# Nodes that a start voltage sets: the filter nets and the inner nodes of
# the MIM capacitors on them and on the vco's control port. They all take the
# start level. At the end of the settle run VCTRL is still a few mV off the
# plate, charge that the tank's start pushed into the filter and that R1
# returns to C1 over about 0.5 us, which a shift of the snapshot would carry
# into the loop run as a drift. Leakage drops across R1 and R2 are microvolts.
set netlist [sim::slurp $env(SIGNOFF_NETLIST)]
set filter_nodes {xtop.vf xtop.vctrl xtop.xlf.plate}
foreach node [snapshot::cap_nodes $netlist loop_filter {VF PLATE VCTRL}] {
    lappend filter_nodes xtop.xlf.$node
}
foreach node [snapshot::cap_nodes $netlist vco {VCTRL}] {
    lappend filter_nodes xtop.xvco.$node
}
# The varactor channels sit at VCTRL through 2 kOhm and settle about 11 ns
# after a move, so they move with VCTRL and keep their offset from it.
set channel_nodes {xtop.xvco.chp xtop.xvco.chn}

# settle run of the whole macro; its last nanosecond holds every node
set dir [file join $work settle]
file mkdir $dir
set body [hold_lines [logic 1] 0]
# The clock receiver's self-biased stages all sit at their threshold in an
# operating point, which then failed at slow_cold, so its stages start low,
# high and low. Even so the matrix went singular at a node of the held
# divider there, and a shunt of 1 TOhm on every node, 1 pA at 1 V, lets the
# operating point through. VCTRL is held by 1 Ohm, which the loop runs
# drop, so that the varactor channels settle beside it within about 10 ns.
lappend body "" "* filter at the estimate, VCTRL held, tank kicked" \
    ".ic v(xtop.vf)=$vestimate v(xtop.xlf.plate)=$vestimate v(xtop.vctrl)=$vestimate" \
    "vhold hold 0 $vestimate" "rhold hold xtop.vctrl 1" \
    ".ic v(xtop.xdiv.xrx.ck2)=0 v(xtop.xdiv.xrx.ck3)=$vdd v(xtop.xdiv.ckr)=0" \
    ".option rshunt=1e12" \
    "ikick lp ln pulse(0 2m 0 20p 20p 60p 1)" \
    ".control" \
    "set num_threads=1" \
    "save all" \
    "tran $step $settle_stop [expr {$settle_stop - 1e-9}]" \
    "set filetype=ascii" \
    "write snap.raw all" \
    "rusage time" \
    ".endc"
set settle_deck [macro_deck [file join $dir run.sp] $band 30 [expr {2 * $settle_stop}] $body]
note_cpu settle [sim::run $settle_deck]
set state [snapshot::state [snapshot::read_raw [file join $dir snap.raw]] lp xtank.mid]

# the settled state with the filter moved so that its plate sits at a level
proc start_lines {level} {
    global state filter_nodes channel_nodes
    set step [expr {$level - [dict get $state xtop.vctrl]}]
    set moved [snapshot::shift $state $channel_nodes $step]
    snapshot::ic_lines [snapshot::level $moved $filter_nodes $level]
}

# trim runs from the snapshot, the filter at vctrl
proc trim_deck {name vctrl} {
    global work band release trim_stop step tfirst vdd
    set dir [file join $work $name]
    file mkdir $dir
    set body [hold_lines [step_pwl $vdd 0 $release] 0]
    lappend body "" "* settled start" {*}[start_lines $vctrl] \
        ".control" \
        "set num_threads=1" \
        "save v(lp) v(ln)" \
        "tran $step $trim_stop" \
        "let vt = v(lp) - v(ln)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata tank.txt vt" \
        "rusage time" \
        ".endc"
    macro_deck [file join $dir run.sp] $band 30 $tfirst $body
}

proc trim_round {round names voltages} {
    global trim_from trim_stop cpu
    set decks [lmap name $names v $voltages {trim_deck $name $v}]
    set logs [sim::run_all $decks]
    set seconds 0.0
    foreach log $logs {
        set seconds [expr {$seconds + [sim::cpu_seconds $log]}]
    }
    dict set cpu $round $seconds
    lmap path $decks {tank_frequency $path tank.txt vt $trim_from $trim_stop}
}

# local slope over 20 mV around the estimate, and the target from it
set va [expr {$vestimate - $kvco_span / 2}]
set vb [expr {$vestimate + $kvco_span / 2}]
lassign [trim_round trim_slope {trim_a trim_b} [list $va $vb]] fa fb
set kvco [expr {($fb - $fa) / ($vb - $va)}]
if {$kvco <= 0} {
    error "the VCO frequency falls from $va V to $vb V ($fa and $fb Hz)"
}
set vtarget [clamp [expr {$va + ($target - $fa) / $kvco}] $vlow $vhigh]
puts stderr [format "band %d, %.4f MHz at %.4f V, %.4f MHz at %.4f V, local kvco %.1f MHz/V, target at %.4f V" \
    $band [expr {$fa / 1e6}] $va [expr {$fb / 1e6}] $vb [expr {$kvco / 1e6}] $vtarget]

# Start points 2 MHz off. Each loop run measures its own start over the
# cycles before the pump first acts, with the divider running and the pfd
# waiting for its first edge as in the trims, which place it within a few
# per cent.
set signs [expr {$mode eq "int" ? {1 -1} : {1}}]
proc sign_name {sign} {
    expr {$sign > 0 ? "p" : "n"}
}
foreach sign $signs {
    set vstart($sign) [expr {$vtarget + $sign * $offset / $kvco}]
    puts stderr [format "start %+d: %.4f V" $sign $vstart($sign)]
}

# loop runs from the snapshot, the filter pre-charged to the start
proc loop_deck {name sign} {
    global work band vstart mode release enable tstop vdd nint frac root step tfirst
    set dir [file join $work $name]
    file mkdir $dir
    set body [hold_lines [step_pwl $vdd 0 $release] [step_pwl 0 $vdd $enable]]
    if {$mode eq "frac"} {
        # ngspice lowers the case of the d_cosim image path, so the image is
        # copied into the run folder and named without a path
        file copy -force [file join $root build rtl aster_lock_mash.vvp] $dir
        set text [sim::slurp [file join $root spice mash_cosim.spice]]
        lappend body "" "* modulator on DIV through d_cosim" \
            [string map [list {$ROOT/build/rtl/} {}] $text] \
            "xmash div rst p0 p1 p2 p3 p4 p5 vdd vss mash_cosim int_code=$nint frac_code=$frac"
        set pcode mash
    } else {
        set pcode [expr {$nint - 64}]
    }
    lappend body "" "* settled start" {*}[start_lines $vstart($sign)]
    # d_cosim would lower trtol to 1 and triple the run time
    lappend body ".control" \
        "set num_threads=1" \
        "set xtrtol=7" \
        "save v(lp) v(ln) v(ref) v(div) v(xtop.vctrl) i(vdd)" \
        "tran $step $tstop" \
        "let vt = v(lp) - v(ln)" \
        "let vref = v(ref)" \
        "let vdiv = v(div)" \
        "let idd = -i(vdd)" \
        "let vctrl = v(xtop.vctrl)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata loop.txt vt vref vdiv idd vctrl" \
        "rusage time" \
        ".endc"
    macro_deck [file join $dir run.sp] $band $pcode $tfirst $body
}

set decks [lmap sign $signs {loop_deck loop_[sign_name $sign] $sign}]
# The Icarus shim reports a time reversal when ngspice rejects a step just
# after a DIV edge. The counts below are checked against the modulator's own
# sequence instead, which catches a lost or doubled update of P.
set tolerated {}
if {$mode eq "frac"} {
    lappend tolerated {^Error: time reversal \([0-9.eE+-]+->[0-9.eE+-]+\) in Icarus Shim VPI!$}
}
set logs [sim::run_all $decks $tolerated]

# figures over the last 20 and last 10 reference cycles
set worst_phase 0.0
set worst_pull 0.0
set worst_counts 0
set worst_ripple 0.0
foreach sign $signs path $decks log $logs {
    note_cpu loop_[sign_name $sign] $log
    set table [sim::read_table [file join [file dirname $path] loop.txt]]
    set time [sim::column $table time]
    set threshold [expr {$vdd / 2}]
    set reference [edges::crossings $time [sim::column $table vref] $threshold rise]
    set divided [edges::crossings $time [sim::column $table vdiv] $threshold rise]
    set window {}
    foreach edge $reference {
        if {$edge > $release && $edge < $tstop} {
            lappend window $edge
        }
    }
    if {[llength $window] < 40} {
        error "only [llength $window] reference edges after the release"
    }
    set phase [edges::phase_error $window $divided 20]
    set tank [edges::crossings $time [sim::column $table vt] 0.0 rise]
    # the start, read until a nanosecond before the pfd takes its first edge
    set open_end [expr {[edges::first_event $reference $enable $divided $release] - 1e-9}]
    if {$open_end - $trim_from < 20e-9} {
        error "the pfd takes its first edge [expr {$open_end * 1e9}] ns into the run, too soon to read the start"
    }
    set fstart($sign) [edges::mean_frequency $tank $trim_from $open_end]
    if {abs($fstart($sign) - $target - $sign * $offset) > 0.5 * $offset} {
        error "start $sign lies [expr {($fstart($sign) - $target) / 1e6}] MHz from the target, not 2 MHz"
    }
    set released {}
    foreach edge $divided {
        if {$edge > $release} {
            lappend released $edge
        }
    }
    set counts [edges::cycle_counts $tank $released]
    if {$mode eq "frac"} {
        set ratios [mash::ratios $nint $frac [llength $counts]]
    } else {
        set ratios [lrepeat [llength $counts] $nint]
    }
    set miscounts [edges::count_errors $counts $ratios]
    set from [lindex $window end-10]
    set to [lindex $window end]
    set fend [edges::mean_frequency $tank $from $to]
    set pull [edges::pull_ratio $fend $target $fstart($sign)]
    set power [expr {$vdd * [edges::time_average $time [sim::column $table idd] $from $to]}]
    # control ripple between pump events, from 5 to 15 ns after the last REF edge
    set ripple [edges::peak_to_peak $time [sim::column $table vctrl] \
        [expr {[lindex $window end] + 5e-9}] [expr {[lindex $window end] + 15e-9}]]
    puts stderr [format "start %+d: %.4f MHz, phase error %.3f ns, end %.4f MHz, pull %.3f, power %.2f mW, %d of %d counts wrong, ripple %.2f mV, %s s" \
        $sign [expr {$fstart($sign) / 1e6}] [expr {$phase * 1e9}] [expr {$fend / 1e6}] $pull [expr {$power * 1e3}] $miscounts [llength $counts] \
        [expr {$ripple * 1e3}] [dict get $cpu loop_[sign_name $sign]]]
    set worst_phase [expr {max($worst_phase, $phase)}]
    set worst_pull [expr {max($worst_pull, $pull)}]
    set worst_counts [expr {max($worst_counts, $miscounts)}]
    set worst_ripple [expr {max($worst_ripple, $ripple)}]
}

puts "phase_error_ns = [format %.4f [expr {$worst_phase * 1e9}]]"
puts "pull_ratio = [format %.4f $worst_pull]"
puts "count_errors = $worst_counts"
puts "band = $band"
puts "vtarget_v = [format %.4f $vtarget]"
puts "kvco_mhz_per_v = [format %.1f [expr {$kvco / 1e6}]]"
puts "vctrl_ripple_mv = [format %.3f [expr {$worst_ripple * 1e3}]]"
puts "step_ps = $step_ps"
puts "reltol = $reltol"
foreach sign $signs {
    puts "start_offset_mhz_[sign_name $sign] = [format %.3f [expr {($fstart($sign) - $target) / 1e6}]]"
}
if {$mode eq "frac"} {
    puts "power_mw = [format %.3f [expr {$power * 1e3}]]"
}
set total 0.0
dict for {name seconds} $cpu {
    puts "cpu_s_$name = [format %.1f $seconds]"
    set total [expr {$total + $seconds}]
}
puts "cpu_s_total = [format %.1f $total]"
