set root [pwd]
source [file join $root scripts sim.tcl]
source [file join $root scripts edges.tcl]
source [file join $root scripts snapshot.tcl]
source [file join $root scripts phasenoise.tcl]

# VCO phase noise at 1 MHz, an estimate. ngspice has no periodic noise
# analysis, so the tank and active devices come from Leeson's formula with
# the drain noise of replica devices at the operating point, and the nodes
# that tune the tank add their frequency noise, with the noise of each from
# .noise at the operating point and its tuning sensitivity from settled,
# converged transients with the nodes moved by a small step.

sim::require_signoff
set vdd $env(SIGNOFF_VDD)
set work $env(SIGNOFF_DIR)

# vco inner nodes and devices that this bench reads
set pair_devices {xmn1 xmp1}
set pair_source xvco.top
set tail_device xmt
set tail_node xvco.tail
set tail_gate xvco.vbti
set channels {xvco.chp xvco.chn}
set varactor_gate xvco.vg
set divider_tap xvco.vm

# Nodes that tune the tank: the nodes whose mean is sensed for noise and
# tuning, and how the bench moves them. A source is a bench source in series
# with the node, stepped. An injection is a current into an inner node, sized
# for the step from the node's resistance at the operating point. VCTRL tunes
# through the varactor channels, which also carry the noise of RG. VM sets VG
# and the off band switches, and its divider noise reaches VG only through
# the 0.46 us gate filter, so it has an entry of its own. VLO follows VM
# through the divider in every move and is counted with it.
set tuning [dict create \
    vctrl [dict create sense $channels move {source vcs}] \
    vg [dict create sense [list $varactor_gate] move [list inject $varactor_gate]] \
    tail [dict create sense [list $tail_gate] move {source vtailm}] \
    vm [dict create sense [list $divider_tap] move [list inject $divider_tap]] \
    vddb [dict create sense {vddb} move {source vsupm}]]

# band code 2 at mid control range, offset 1 MHz, moves of 10 mV
set band 2
set vcontrol [expr {$vdd / 2}]
set offset 1e6
set step 0.01

# A settle run at 20 ps steps reaches the bias that the running tank holds.
# R2 is bypassed by 1 Ohm there, so VCTRL and the channels settle within
# about 10 ns and the varactor gate bias sets the pace. No DC current flows
# in R2, so the restarts find the same levels behind it. A run restarts from
# a snapshot at a fine step and is read once the kick of the restart has
# settled, within 4 ns. The sensitivities are differences between runs at
# one step and one settle length, and at typ 60 ns and 4 ps moved the
# estimate by 0.01 dB against 80 ns and 2 ps. The base tank drifted 0.012%
# over its window.
set settle_stop 60e-9
set fine_step 4e-12
set fine_stop 14e-9
set fine_from 4e-9
set converged 5e-4

# VCO_PN_HALF=1 adds a base run at half the fine step for the convergence
# record, which fails the bench if the frequency moves by more than 0.05%.
# VCO_PN_STEP_PS and VCO_PN_SETTLE_NS change the step and the settle length
# for the records.
set check_half [expr {[info exists env(VCO_PN_HALF)] && $env(VCO_PN_HALF) eq "1"}]
if {[info exists env(VCO_PN_STEP_PS)]} {
    set fine_step [expr {$env(VCO_PN_STEP_PS) * 1e-12}]
}
if {[info exists env(VCO_PN_SETTLE_NS)]} {
    set settle_stop [expr {$env(VCO_PN_SETTLE_NS) * 1e-9}]
}

# tank inductor model and its inner node, between L and its series R
set tank_l 2e-9
set tank_rs 3.08
set tank_inner xtank.mid

set netlist [sim::slurp $env(SIGNOFF_NETLIST)]
set cpu 0.0

proc fail {message} {
    puts stderr "vco_pn: $message"
    exit 1
}

proc write_deck {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# bench circuit; sources maps a bench source to its level, injections an
# inner node to the current driven into it
proc circuit {sources injections} {
    global env root vdd band vcontrol
    set level [dict merge [dict create vcs $vcontrol vtailm 0 vsupm 0] $sources]
    set lines [list \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice tank_inductor.spice]" \
        "" "* supply, reference current from a bench pmos mirror" \
        "vdd vdd 0 $vdd" \
        "iref_src irefm 0 10u" \
        "xirefd irefm irefm vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1" \
        "xirefo iref irefm vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1" \
        "" "* bias as in the analog top, PD, FS and PRE low" \
        "vpd pd 0 0" "vfs fs 0 0" "vpre pre 0 0" \
        "xbias iref pd fs pre vbp vcp vbn vcn vbtb vmid vddd vddbh vdd 0 bias" \
        "" "* series sources that move the tail gate line and VDDB" \
        "vtailm vbt vbtb dc [dict get $level vtailm]" \
        "vsupm vddb vddbh dc [dict get $level vsupm]" \
        "" "* control voltage through the filter's R2 and C3, the rest of the filter outside" \
        "vcs vf 0 dc [dict get $level vcs] ac 1" \
        "xr2 vf vctrl 0 rppd w=4e-6 l=20.72e-6 m=1 b=0" \
        "xc3 vctrl 0 cap_cmim w=35e-6 l=35e-6 m=10" \
        "" "* vco, tank and loads"]
    foreach pin {band0 band1} bit {0 1} {
        if {($band >> $bit) & 1} {
            lappend lines "r$pin $pin vdd 1k"
        } else {
            lappend lines "r$pin $pin 0 1k"
        }
    }
    lappend lines \
        "xvco vctrl band0 band1 pd vbt outp outn ck lp ln vdd vddb 0 vco" \
        "xtank lp ln tank_inductor" \
        "coutp outp 0 50f" "coutn outn 0 50f" \
        "" "* clock receiver and first divider cell held in reset as the clock load" \
        "rrst rst vddd 1k" "rp0 p0 0 1k" \
        "xrx ck ckr vddd 0 ckrx" "xcell1 ckr mod1 p0 ck1 mod0 rst vddd 0 div23" \
        "rmod1 mod1 vddd 1k" "cck1 ck1 0 10f" "cmod0 mod0 0 2f"
    set index 0
    dict for {node current} $injections {
        lappend lines "imove$index 0 $node dc $current"
        incr index
    }
    return $lines
}

proc log_value {log name} {
    if {![regexp "(?n)^figure $name (\\S+)\\s*$" $log -> value]} {
        error "no $name in the log"
    }
    pn::number $name $value
    return $value
}

proc cpu_of {log} {
    global cpu
    set cpu [expr {$cpu + [sim::cpu_seconds $log]}]
}

# one run at a time, since signoff runs this bench at every corner at once
proc run_batches {decks} {
    set logs {}
    foreach deck $decks {
        set log [sim::run $deck]
        cpu_of $log
        lappend logs $log
    }
    return $logs
}

# mean of nodes as an ngspice expression
proc mean_of {nodes} {
    set terms [lmap node $nodes {string cat "v($node)"}]
    return "([join $terms +]) / [llength $nodes]"
}

# noise deck: resistance of the injected nodes, noise density of each
# sensed mean at the offset, drain noise of the replicas, and a check that
# rppd makes noise. KLU breaks .noise, so this deck keeps the default
# solver.
set injected {}
dict for {name entry} $tuning {
    lassign [dict get $entry move] kind target
    if {$kind eq "inject"} {
        dict set injected $target 0
    } elseif {$kind ne "source"} {
        fail "tuning node $name is moved by '$kind', neither source nor inject"
    }
}
set lines [list "vco_pn noise" {*}[circuit {} $injected] "" "* sensed means"]
dict for {name entry} $tuning {
    lappend lines "bsense_$name sense_$name 0 v=[mean_of [dict get $entry sense]]"
}
lassign [pn::device $netlist vco [lindex $pair_devices 0]] nmodel nparams
lassign [pn::device $netlist vco [lindex $pair_devices 1]] pmodel pparams
lassign [pn::device $netlist vco $tail_device] tmodel tparams
lappend lines "" "* rppd of R2 alone, and a plain 1 kOhm for 4kT" \
    "ichk 0 rchk dc 1u" \
    "xrchk rchk 0 0 rppd w=4e-6 l=20.72e-6 m=1 b=0" \
    "rth rth 0 1k" \
    "" "* replicas of the pair and tail devices, drain noise through unit ccvs" \
    "vrg rg 0 dc 0.6 ac 1" "vrdn rdn 0 0.6" "vrt rt 0 0.2" \
    "xrn rdn rg rt 0 $nmodel [join $nparams]" \
    "vrdp rdp 0 0.6" "vrvdd rvdd 0 $vdd" \
    "xrp rdp rg rvdd rvdd $pmodel [join $pparams]" \
    "vrtg rtg 0 dc 0.5 ac 1" "vrtd rtd 0 0.2" \
    "xrt rtd rtg 0 0 $tmodel [join $tparams]" \
    "hn outn_n 0 vrdn 1" "hp outn_p 0 vrdp 1" "ht outn_t 0 vrtd 1" \
    ".control" "set num_threads=1" "op" \
    "set rchk = \"\$&v(rchk)\"" "echo figure r_chk \$rchk" \
    "let vcm = (v(lp) + v(ln)) / 2" \
    "let vtail = v($tail_node)" \
    "let vgate = v($tail_gate)" \
    "let vtop = v($pair_source)" \
    "alter vrg dc = vcm" "alter vrdn dc = vcm" "alter vrdp dc = vcm" \
    "alter vrt dc = vtail" "alter vrtd dc = vtail" "alter vrtg dc = vgate" \
    "alter vrvdd dc = vtop"
set index 0
dict for {node current} $injected {
    lappend lines "set base = \"\$&v($node)\"" \
        "alter imove$index dc = 1u" "op" \
        "let resistance = (v($node) - \$base) / 1u" \
        "echo figure r_$index \$&resistance" \
        "alter imove$index dc = 0" "op"
    incr index
}
set outputs {}
foreach name [dict keys $tuning] {
    lappend outputs $name v(sense_$name)
}
foreach {name output} [list {*}$outputs chk v(rchk) th v(rth)] {
    lappend lines "noise $output vcs lin 1 $offset $offset" \
        "echo figure vn_$name \$&onoise_spectrum"
}
foreach {name output input} {n v(outn_n) vrg p v(outn_p) vrg t v(outn_t) vrtg} {
    lappend lines "noise $output $input lin 1 $offset $offset" \
        "echo figure in_$name \$&onoise_spectrum"
}
lappend lines "rusage time" ".endc" ".end"
set noise_deck [write_deck [file join $work noise run.sp] $lines]
set noise_log [lindex [run_batches [list $noise_deck]] 0]

set kt [expr {pow([log_value $noise_log vn_th], 2) / 4e3}]
set rchk [expr {[log_value $noise_log r_chk] / 1e-6}]
set ratio [expr {pow([log_value $noise_log vn_chk], 2) / (4 * $kt * $rchk)}]
puts stderr [format "rppd of %.0f Ohm makes %.2f of 4kTR in .noise" $rchk $ratio]
if {$ratio < 0.8 || $ratio > 1.5} {
    fail "the rppd resistor makes [format %.2f $ratio] of its thermal noise in .noise"
}
set index 0
set currents {}
dict for {node current} $injected {
    set resistance [log_value $noise_log r_$index]
    if {$resistance <= 0} {
        fail "node $node has a resistance of $resistance Ohm at the operating point"
    }
    dict set currents $node [expr {$step / $resistance}]
    incr index
}

# states: the base and one with each tuning node moved
set states [dict create base [list {} {}]]
dict for {name entry} $tuning {
    lassign [dict get $entry move] kind target
    if {$kind eq "source"} {
        set level [expr {$target eq "vcs" ? $vcontrol + $step : $step}]
        dict set states $name [list [dict create $target $level] {}]
    } else {
        dict set states $name [list {} [dict create $target [dict get $currents $target]]]
    }
}

# settle runs, kicked with 160 fC since the operating point is balanced
set decks {}
dict for {state setting} $states {
    lassign $setting sources injections
    lappend decks [write_deck [file join $work settle_$state run.sp] [list \
        "vco_pn settle, $state" {*}[circuit $sources $injections] \
        "rstiff vf vctrl 1" \
        "ikick lp ln pulse(0 2m 0 20p 20p 60p 1)" \
        ".option reltol=1e-3 method=trap" \
        ".control" "set num_threads=1" "save all" \
        "tran 20p $settle_stop [expr {$settle_stop - 1e-9}]" \
        "set filetype=ascii" "write snap.raw all" "rusage time" ".endc" ".end"]]
}
run_batches $decks

# Restarts from the snapshot: every circuit node at the instant the voltage
# across the inductor rises through zero, but for the inductor's inner node.
# Forced as well, that node fed the series resistor from the operating point
# and the inductor started with no current, so the tank restarted from a
# small swing and at slow_cold read 100 MHz low for 3 ns and drifted 0.045%
# over the window. Left free, it makes the inductor carry the resistor's
# current, which is its peak.
set saved [list lp ln]
dict for {name entry} $tuning {
    lappend saved {*}[dict get $entry sense]
}
set saved [lsort -unique $saved]
set vectors [lmap node $saved {string cat "v($node)"}]
proc fine_deck {state setting name step} {
    global work fine_stop vectors tank_inner
    lassign $setting sources injections
    set dir [file join $work $name]
    set raw [snapshot::read_raw [file join $work settle_$state snap.raw]]
    set state [snapshot::state $raw lp $tank_inner]
    dict unset state $tank_inner
    write_deck [file join $dir ic.inc] [snapshot::ic_lines $state]
    write_deck [file join $dir run.sp] [list \
        "vco_pn fine, $name" {*}[circuit $sources $injections] \
        ".include ic.inc" \
        ".option reltol=1e-3 method=trap" \
        ".control" "set num_threads=1" \
        "save [join $vectors]" \
        "tran $step $fine_stop 0 $step" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata fine.txt [join $vectors]" "rusage time" ".endc" ".end"]
}
set decks {}
dict for {state setting} $states {
    lappend decks [fine_deck $state $setting fine_$state $fine_step]
}
if {$check_half} {
    lappend decks [fine_deck base [dict get $states base] fine_half [expr {$fine_step / 2}]]
}
run_batches $decks

# frequency, amplitude and sensed means of a restart
proc reading {name} {
    global work fine_from fine_stop tuning
    set table [sim::read_table [file join $work $name fine.txt]]
    set time [sim::column $table time]
    set tank [lmap p [sim::column $table v(lp)] n [sim::column $table v(ln)] {expr {$p - $n}}]
    set rise [edges::crossings $time $tank 0.0 rise]
    set middle [expr {($fine_from + $fine_stop) / 2}]
    set result [dict create \
        f [edges::mean_frequency $rise $fine_from $fine_stop] \
        early [edges::mean_frequency $rise $fine_from $middle] \
        late [edges::mean_frequency $rise $middle $fine_stop] \
        amp [expr {[edges::peak_to_peak $time $tank $fine_from $fine_stop] / 2}]]
    # means over whole tank cycles, since the channels swing with the tank
    set cycles {}
    foreach t $rise {
        if {$t >= $fine_from && $t <= $fine_stop} {
            lappend cycles $t
        }
    }
    foreach node [lsort -unique [concat {*}[lmap {n e} $tuning {dict get $e sense}]]] {
        dict set result $node [edges::time_average $time [sim::column $table v($node)] \
            [lindex $cycles 0] [lindex $cycles end]]
    }
    dict for {tname entry} $tuning {
        set sum 0.0
        foreach node [dict get $entry sense] {
            set sum [expr {$sum + [dict get $result $node]}]
        }
        dict set result sense_$tname [expr {$sum / [llength [dict get $entry sense]]}]
    }
    return $result
}

set base [reading fine_base]
set f0 [dict get $base f]
set drift [expr {abs([dict get $base late] - [dict get $base early]) / $f0}]
puts stderr [format "base %.3f MHz at %.1f ps, %.3f%% between halves of the window" \
    [expr {$f0 / 1e6}] [expr {$fine_step * 1e12}] [expr {$drift * 100}]]
if {$check_half} {
    set half [dict get [reading fine_half] f]
    set moved [expr {abs($half - $f0) / $half}]
    puts stderr [format "half step: %.3f MHz, %.4f%% from the base" [expr {$half / 1e6}] [expr {$moved * 100}]]
    puts [format "half_step_moved_pct = %.4f" [expr {$moved * 100}]]
    if {$moved > $converged} {
        fail "the frequency moved [format %.3f [expr {$moved * 100}]]% when the step was halved"
    }
}
if {$drift > $converged} {
    fail "the frequency drifted [format %.3f [expr {$drift * 100}]]% over the window"
}

# Sensitivities. A move shifts other sensed nodes too (VDDB moves VM and VG,
# VM moves VG, the tail line moves the diode current under VG), so the
# sensitivity to each node alone solves the shifts of every moved run
# against their frequency shifts.
set names [dict keys $tuning]
set rows {}
set shifts {}
dict for {name entry} $tuning {
    set other [reading fine_$name]
    set row [lmap sensed $names {
        expr {[dict get $other sense_$sensed] - [dict get $base sense_$sensed]}
    }]
    set dv [lindex $row [lsearch -exact $names $name]]
    if {abs($dv) < $step / 5} {
        fail "moving $name shifted its sensed mean by only [format %.2f [expr {$dv * 1e3}]] mV"
    }
    set df [expr {[dict get $other f] - $f0}]
    lappend rows $row
    lappend shifts $df
    set parts [lmap sensed $names dv $row {format "%s %+.2f mV" $sensed [expr {$dv * 1e3}]}]
    puts stderr [format "%s moved: %s, %+.3f MHz" $name [join $parts {, }] [expr {$df / 1e6}]]
}
if {[catch {pn::solve $rows $shifts} solved]} {
    fail "no sensitivities from the moved runs: $solved"
}

# Contributions of each node alone. The tuning total comes from .noise of
# the sum of sensed means weighted by their sensitivities, since VDDB reaches
# VM and VG and the noise of VM reaches VG.
foreach name $names k $solved {
    set vn [log_value $noise_log vn_$name]
    set level [pn::node_dbc $k $vn $offset]
    dict set contribution $name $level
    dict set sensitivity $name $k
    dict set density $name $vn
    puts stderr [format "%s: K %.1f MHz/V, %.2f nV/rtHz, %.2f dBc/Hz" \
        $name [expr {$k / 1e6}] [expr {$vn * 1e9}] $level]
}
set terms [lmap name $names k $solved {
    format "(%.6e) * [mean_of [dict get $tuning $name sense]]" $k
}]
set lines [list "vco_pn frequency noise" {*}[circuit {} $injected] \
    "" "* frequency deviation in Hz" \
    "bsense_f sense_f 0 v=[join $terms { + }]" \
    ".control" "set num_threads=1" \
    "noise v(sense_f) vcs lin 1 $offset $offset" \
    "echo figure fn \$&onoise_spectrum" \
    "rusage time" ".endc" ".end"]
set frequency_log [lindex [run_batches [list [write_deck [file join $work frequency run.sp] $lines]]] 0]
# K = 1 Hz/V on a density in Hz/rtHz
set tuning_total [pn::node_dbc 1.0 [log_value $frequency_log fn] $offset]

set leeson [pn::leeson $kt \
    [expr {pow([log_value $noise_log in_n], 2)}] \
    [expr {pow([log_value $noise_log in_p], 2)}] \
    [expr {pow([log_value $noise_log in_t], 2)}] \
    $f0 [dict get $base amp] $tank_l $tank_rs $offset]

set total [pn::sum_dbc [list [dict get $leeson pn] $tuning_total]]

puts [format "pn_1mhz_dbc = %.2f" $total]
puts [format "pn_leeson_dbc = %.2f" [dict get $leeson pn]]
dict for {name level} $contribution {
    puts [format "pn_%s_dbc = %.2f" $name $level]
}
puts [format "pn_tuning_dbc = %.2f" $tuning_total]
dict for {name k} $sensitivity {
    puts [format "k_%s_mhz_per_v = %.2f" $name [expr {$k / 1e6}]]
    puts [format "vn_%s_nv = %.3f" $name [expr {[dict get $density $name] * 1e9}]]
}
puts [format "f0_ghz = %.5f" [expr {$f0 / 1e9}]]
puts [format "amplitude_v = %.4f" [dict get $base amp]]
puts [format "q_loaded = %.3f" [dict get $leeson q]]
puts [format "noise_factor_db = %.2f" [expr {10 * log10([dict get $leeson factor])}]]
puts [format "cpu_s = %.1f" $cpu]
