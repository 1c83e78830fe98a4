set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
foreach name {sim edges tuning snapshot oxide} {
    source [file join $scripts $name.tcl]
}

set band_low 2400.0
set band_high 2500.0
set lock_point 2450.0

# Settle runs at coarse steps with VCTRL held stiff, so that the channel
# nodes follow it within about 10 ns and the varactor gate bias sets the
# pace (about 30 ns a time constant), then a snapshot of their last
# nanosecond. No DC current flows in the control feed, so the converged
# runs find the same levels behind the filter's series resistor. After
# 80 ns the tank reads about 0.02% above its settled frequency.
set settle_stop 80e-9
set settle_step 20p

# Converged runs restart from the snapshot. Trapezoidal steps of at most
# 4 ps put a 2.45 GHz tank about 0.03% low. The restart carries a blip of
# about 1 MHz that is gone within 4 ns, so figures come from 4 ns on.
set run_step 4p

# VCO_STEP_PS and VCO_SETTLE_NS change them for the convergence and
# settling records
if {[info exists ::env(VCO_STEP_PS)]} {
    set run_step $::env(VCO_STEP_PS)p
}
if {[info exists ::env(VCO_SETTLE_NS)]} {
    set settle_stop [expr {$::env(VCO_SETTLE_NS) * 1e-9}]
}
foreach value [list [string trimright $run_step p] $settle_stop] {
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "vco_tune: step or settle length '$value' is not a positive number"
        exit 1
    }
}
set run_stop 12e-9
set read_from 4e-9
set slope_width 0.02
# signoff runs this bench at every corner at once, so its own runs go one
# at a time
set parallel 1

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
        "rctl vcs vctrl [expr {$kind eq "settle" ? 1 : 1360}]" \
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
            "tran $settle_step $settle_stop [expr {$settle_stop - 1e-9}] $settle_step" \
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

# settle runs at a list of {code control}; returns the settled state of each
proc settle {points} {
    global work
    set decks {}
    foreach point $points {
        lassign $point code control
        set dir [file join $work [format "b%d_%.4f" $code $control] settle]
        file delete -force $dir
        file mkdir $dir
        deck [file join $dir deck.sp] $code $control settle
        lappend decks [file join $dir deck.sp]
    }
    run_decks $decks
    set states {}
    foreach deck $decks {
        if {[catch {
            set raw [snapshot::read_raw [file join [file dirname $deck] snap.raw]]
            lappend states [snapshot::state $raw lp xind.mid]
        } message]} {
            fail "$deck: $message"
        }
    }
    return $states
}

# converged runs, each {code control state} restarted from the state that
# settled at its point; returns one result dict per run: frequency (MHz),
# duty, oxide, currents
proc converge {runs} {
    global work read_from run_stop devices probes
    set decks {}
    foreach item $runs {
        lassign $item code control state
        set dir [file join $work [format "b%d_%.4f" $code $control] run]
        file delete -force $dir
        file mkdir $dir
        set channel [open [file join $dir ic.inc] w]
        puts $channel [join [snapshot::ic_lines $state] \n]
        close $channel
        deck [file join $dir deck.sp] $code $control run
        lappend decks [file join $dir deck.sp]
    }
    run_decks $decks
    set results {}
    foreach item $runs deck $decks {
        lassign $item code control
        if {[catch {
            set table [sim::read_table [file join [file dirname $deck] run.txt]]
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
            fail "band code $code at $control V: $message"
        }
        set megahertz [expr {$hertz / 1e6}]
        puts stderr [format "code %d  vctrl %.4f V  %.3f MHz  duty %.2f%%  oxide %.3f V (%s %s)  vco %.3f mA  vddb %.3f mA" \
            $code $control $megahertz [expr {100 * $duty}] [lindex $worst 0] [lindex $worst 1] \
            [lindex $worst 2] [expr {1e3 * $ivco}] [expr {1e3 * $ibuf}]]
        lappend results [dict create frequency $megahertz duty $duty oxide [lindex $worst 0] \
            ivco $ivco ibuf $ibuf]
    }
    return $results
}

# every code at both ends of the control range, each settled at its point
set points {}
foreach code {0 1 2 3} {
    foreach control [list $v_low $v_high] {
        lappend points [list $code $control]
    }
}
set runs [lmap point $points state [settle $points] {list {*}$point $state}]
set oxide 0.0
set curves [dict create]
set margins [dict create]
foreach point $points result [converge $runs] {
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

# Two points 20 mV apart about the lock point, each settled at its own
# control voltage, since a restart moved by 10 mV reads the tank before the
# varactor gate bias has followed and gives a slope about 7% steeper. The
# first pair is centred where the chord between the ends of the best code
# meets the lock point. Where it misses the lock point, the point nearer it
# gets a partner 20 mV further on.
proc measure {points} {
    global best
    set items [lmap control $points {list $best $control}]
    set runs [lmap item $items state [settle $items] {list {*}$item $state}]
    converge $runs
}
if {[catch {tuning::lock_control {*}[best_curve] $lock_point} centre]} {
    fail $centre
}
set pair [list [format %.4f [expr {$centre - $slope_width / 2}]] \
    [format %.4f [expr {$centre + $slope_width / 2}]]]
set results [measure $pair]
set fresh $pair
set fresh_results $results
for {set round 0} {1} {incr round} {
    foreach control $fresh result $fresh_results {
        dict lappend curves $best $control [dict get $result frequency]
        set oxide [expr {max($oxide, [dict get $result oxide])}]
    }
    lassign $results low high
    set f_low [dict get $low frequency]
    set f_high [dict get $high frequency]
    if {($f_low - $lock_point) * ($f_high - $lock_point) <= 0} break
    if {$round == 2} {
        fail "no pair about $lock_point MHz after three rounds"
    }
    set below [expr {$f_low > $lock_point}]
    set control [format %.4f [expr {$below ? [lindex $pair 0] - $slope_width : [lindex $pair 1] + $slope_width}]]
    if {$control < $v_low || $control > $v_high} {
        fail "the lock point lies outside the control range in code $best"
    }
    set fresh [list $control]
    set fresh_results [measure $fresh]
    if {$below} {
        set pair [list $control [lindex $pair 0]]
        set results [list {*}$fresh_results $low]
    } else {
        set pair [list [lindex $pair 1] $control]
        set results [list $high {*}$fresh_results]
    }
}
if {[catch {
    set kvco [tuning::local_slope [lindex $pair 0] $f_low [lindex $pair 1] $f_high $slope_width]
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
