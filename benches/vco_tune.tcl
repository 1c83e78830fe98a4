set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
foreach name {sim edges tuning snapshot oxide} {
    source [file join $scripts $name.tcl]
}

set band_low 2400.0
set band_high 2500.0
set lock_point 2450.0

# Settle runs at coarse steps until the channel nodes and the varactor
# gate bias have settled after the start of the oscillation (about 100 ns
# through the 1.36 kOhm feed), then a snapshot of their last nanosecond.
set settle_stop 160e-9
set settle_step 20p

# Converged runs restart from the snapshot. Trapezoidal steps of at most
# 4 ps put a 2.45 GHz tank about 0.03% low. The first few ns after a
# restart carry a small blip, so figures come from 10 ns on.
set run_step 4p

# optional arguments for the convergence and settling checks: the step of
# the converged runs and the length of the settle runs
if {[llength $argv] > 0} {
    set run_step [lindex $argv 0]
}
if {[llength $argv] > 1} {
    set settle_stop [lindex $argv 1]
}
set run_stop 18e-9
set read_from 10e-9
set slope_width 0.02
set parallel 3

proc fail {message} {
    puts stderr "vco_tune: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
set work $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set inductor [file join $root spice tank_inductor.spice]
foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $inductor] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
set v_low 0.40
set v_high [expr {$vdd - 0.40}]

# gate oxide probes: every MOS device of the vco with the bench's nodes
set netlist [sim::slurp $::env(SIGNOFF_NETLIST)]
set vco_nodes {vctrl band0 band1 pd vbt outp outn cko lp ln vddv vddbv 0}
if {[catch {
    set devices [oxide::devices $netlist vco]
    set probes [oxide::probes [oxide::ports $netlist vco] $vco_nodes xvco $devices]
} message]} {
    fail $message
}
set probe_vectors [lsort -unique [lsearch -all -inline -not [dict values $probes] 0]]

proc level {bit} {
    global vdd
    expr {$bit ? $vdd : 0.0}
}

# deck around the vco, the bias block with its headers and the first
# divider cell; kind is settle or run
proc deck {path code control kind} {
    global vdd inductor vco_nodes settle_stop settle_step run_stop run_step probe_vectors
    set lines [list "vco tuning, band code $code at $control V, $kind run" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include $inductor" \
        "" "* supply, reference current from a bench pmos mirror" \
        "vdd vdd 0 $vdd" \
        "iref_src irefm 0 10u" \
        "xirefd irefm irefm vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1" \
        "xirefo iref irefm vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1" \
        "" "* static controls through kit buffers" \
        "vpds pds 0 0" "xbpd pd pds vdd 0 sg13g2_buf_1" \
        "vfss fss 0 0" "xbfs fs fss vdd 0 sg13g2_buf_1" \
        "vpres pres 0 0" "xbpre pre pres vdd 0 sg13g2_buf_1" \
        "vb0s b0s 0 [level [expr {$code & 1}]]" "xbb0 band0 b0s vdd 0 sg13g2_buf_1" \
        "vb1s b1s 0 [level [expr {($code >> 1) & 1}]]" "xbb1 band1 b1s vdd 0 sg13g2_buf_1" \
        "" "* bias block and headers as in the analog top" \
        "xbias iref pd fs pre vbp vcp vbn vcn vbt vmid vddd vddb vdd 0 bias" \
        "" "* vco with metered supplies, control through the filter's series resistor" \
        "vmv vdd vddv 0" \
        "vmb vddb vddbv 0" \
        "xvco [join $vco_nodes] vco" \
        "xind lp ln tank_inductor" \
        "vctl vcs 0 $control" \
        "rctl vcs vctrl 1.36k" \
        "" "* output pins, clock wire, the clock receiver and the first divider cell on VDDD" \
        "xloadp outp 0 cparasitic C=50f" \
        "xloadn outn 0 cparasitic C=50f" \
        "xwck cko 0 cparasitic C=6f" \
        "xrx cko ckr vddd 0 ckrx" \
        "x1 ckr mod1 p0 ck1 mod0 rst vddd 0 div23" \
        "rmod1 mod1 vddd 1k" \
        "rp0 p0 vddd 1k" \
        "xwck1 ck1 0 cparasitic C=15f" \
        "xwmod0 mod0 0 cparasitic C=2f"]
    if {$kind eq "settle"} {
        # the cell leaves reset after the operating point, whose dynamic
        # nodes would otherwise float; the kick breaks the tank's symmetry
        lappend lines "vrst rst 0 pwl(0 $vdd 2n $vdd 2.1n 0)" \
            "ikick lp ln pulse(0 2m 0 20p 20p 60p 1)" \
            ".option reltol=1e-3 method=trap" \
            ".control" \
            "set num_threads=1" \
            "save all" \
            "tran $settle_step $settle_stop [expr {$settle_stop - 1e-9}]" \
            "set filetype=ascii" \
            "write snap.raw all" \
            "rusage all" \
            ".endc"
    } else {
        lappend lines "vrst rst 0 0" \
            ".include ic.inc" \
            ".option reltol=1e-3 method=trap" \
            ".control" \
            "set num_threads=1" \
            "save v(lp) v(ln) i(vmv) i(vmb) [join $probe_vectors]" \
            "tran $run_step $run_stop 0 $run_step" \
            "let vt = v(lp) - v(ln)" \
            "let ivco = i(vmv)" \
            "let ibuf = i(vmb)" \
            "set wr_singlescale" "set wr_vecnames" \
            "wrdata run.txt vt ivco ibuf [join $probe_vectors]" \
            "rusage all" \
            ".endc"
    }
    lappend lines ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

set cpu 0.0
proc run_decks {decks} {
    global parallel cpu
    for {set i 0} {$i < [llength $decks]} {incr i $parallel} {
        set batch [lrange $decks $i [expr {$i + $parallel - 1}]]
        if {[catch {sim::run_all $batch} logs]} {
            fail $logs
        }
        foreach deck $batch log $logs {
            if {[catch {sim::cpu_seconds $log} seconds]} {
                fail "$seconds, in the log of $deck"
            }
            set cpu [expr {$cpu + $seconds}]
        }
    }
}

# settled, converged runs at a list of {code control}; returns one result
# dict per point: frequency (MHz), duty, oxide, currents
proc measure {points} {
    global work read_from run_stop devices probes
    set settles {}
    set runs {}
    foreach point $points {
        lassign $point code control
        set dir [file join $work [format "b%d_%.4f" $code $control]]
        file delete -force $dir
        file mkdir [file join $dir settle] [file join $dir run]
        deck [file join $dir settle deck.sp] $code $control settle
        deck [file join $dir run deck.sp] $code $control run
        lappend settles [file join $dir settle deck.sp]
        lappend runs [file join $dir run deck.sp]
    }
    run_decks $settles
    foreach settle $settles run $runs {
        if {[catch {
            set raw [snapshot::read_raw [file join [file dirname $settle] snap.raw]]
            set lines [snapshot::ic_lines [snapshot::state $raw lp xind.mid]]
        } message]} {
            fail "$settle: $message"
        }
        set channel [open [file join [file dirname $run] ic.inc] w]
        puts $channel [join $lines \n]
        close $channel
    }
    run_decks $runs
    set results {}
    foreach point $points run $runs {
        if {[catch {
            set table [sim::read_table [file join [file dirname $run] run.txt]]
            set time [sim::column $table time]
            set rise [edges::crossings $time [sim::column $table vt] 0.0 rise]
            set hertz [edges::mean_frequency $rise $read_from $run_stop]
            if {[lindex $rise end] - $read_from < 15 / $hertz} {
                error "fewer than fifteen periods to read"
            }
            set half [expr {[edges::time_average $time [sim::column $table v(vddbv)] \
                $read_from $run_stop] / 2}]
            set duty [edges::duty $time [sim::column $table v(cko)] $half $read_from $run_stop]
            set worst [oxide::worst $table $devices $probes $read_from $run_stop]
            set ivco [edges::time_average $time [sim::column $table ivco] $read_from $run_stop]
            set ibuf [edges::time_average $time [sim::column $table ibuf] $read_from $run_stop]
        } message]} {
            fail "band code [lindex $point 0] at [lindex $point 1] V: $message"
        }
        set megahertz [expr {$hertz / 1e6}]
        puts stderr [format "code %d  vctrl %.4f V  %.3f MHz  duty %.2f%%  oxide %.3f V (%s %s)  vco %.3f mA  vddb %.3f mA" \
            {*}$point $megahertz [expr {100 * $duty}] [lindex $worst 0] [lindex $worst 1] \
            [lindex $worst 2] [expr {1e3 * $ivco}] [expr {1e3 * $ibuf}]]
        lappend results [dict create frequency $megahertz duty $duty oxide [lindex $worst 0] \
            ivco $ivco ibuf $ibuf]
    }
    return $results
}

# every code at both ends of the control range
set points {}
foreach code {0 1 2 3} {
    foreach control [list $v_low $v_high] {
        lappend points [list $code $control]
    }
}
set oxide 0.0
set curves [dict create]
set margins [dict create]
foreach point $points result [measure $points] {
    lassign $point code control
    dict lappend curves $code $control [dict get $result frequency]
    set oxide [expr {max($oxide, [dict get $result oxide])}]
}
dict for {code curve} $curves {
    lassign $curve c0 f0 c1 f1
    dict set margins $code [tuning::code_margin $f0 $f1 $band_low $band_high]
}
lassign [tuning::best_margin $margins] best best_margin
puts stderr "best band code $best"

# two inner points of the best code, then a pair 20 mV apart at the lock point
proc best_curve {} {
    global curves best
    set controls {}
    set frequencies {}
    foreach {c f} [dict get $curves $best] {
        lappend controls $c
        lappend frequencies $f
    }
    list $controls $frequencies
}
set inner {}
foreach share {0.333 0.667} {
    lappend inner [list $best [format %.4f [expr {$v_low + $share * ($v_high - $v_low)}]]]
}
foreach point $inner result [measure $inner] {
    dict lappend curves $best [lindex $point 1] [dict get $result frequency]
    set oxide [expr {max($oxide, [dict get $result oxide])}]
}
for {set round 0} {$round < 2} {incr round} {
    if {[catch {tuning::lock_control {*}[best_curve] $lock_point} vlock]} {
        fail $vlock
    }
    set pair [list [list $best [format %.4f [expr {$vlock - $slope_width / 2}]]] \
        [list $best [format %.4f [expr {$vlock + $slope_width / 2}]]]]
    set results [measure $pair]
    foreach point $pair result $results {
        dict lappend curves $best [lindex $point 1] [dict get $result frequency]
        set oxide [expr {max($oxide, [dict get $result oxide])}]
    }
    lassign $results low high
    set f_low [dict get $low frequency]
    set f_high [dict get $high frequency]
    # a pair that does not hold the lock point is measured again about it
    if {($f_low - $lock_point) * ($f_high - $lock_point) <= 0} break
}
if {[catch {
    set kvco [tuning::local_slope [lindex $pair 0 1] $f_low [lindex $pair 1 1] $f_high $slope_width]
    set vlock [tuning::lock_control {*}[best_curve] $lock_point]
} message]} {
    fail $message
}
set duty 0.5
foreach result $results {
    if {abs([dict get $result duty] - 0.5) >= abs($duty - 0.5)} {
        set duty [dict get $result duty]
    }
}
set ivco [dict get [lindex $results 0] ivco]
set ibuf [dict get [lindex $results 0] ibuf]

puts [format "cover_margin_mhz = %.2f" $best_margin]
foreach code {0 1 2 3} {
    lassign [dict get $curves $code] c0 f0 c1 f1
    puts [format "span_b%d_mhz = %.2f" $code [expr {$f1 - $f0}]]
    puts [format "centre_b%d_mhz = %.2f" $code [expr {($f1 + $f0) / 2}]]
}
puts [format "kvco_mhz_per_v = %.1f" $kvco]
puts [format "vlock_v = %.4f" $vlock]
puts [format "cko_duty_pct = %.2f" [expr {100 * $duty}]]
puts [format "oxide_max_v = %.3f" $oxide]
puts [format "vco_ma = %.3f" [expr {1e3 * $ivco}]]
puts [format "vddb_ma = %.3f" [expr {1e3 * $ibuf}]]
puts [format "cpu_s = %.1f" $cpu]
