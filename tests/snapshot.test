package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts snapshot.tcl]

proc sim_slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test raw-known {an ASCII raw file reads into named columns} -body {
    set raw [snapshot::read_raw [file join $cases raw_good.txt]]
    list [llength [dict get $raw names]] [dict get $raw types i(l.xt.l1)] [snapshot::column $raw v(a)]
} -result {6 current {1.000000e+00 2.000000e+00 3.000000e+00}}

test raw-missing {a missing raw file fails} -body {
    snapshot::read_raw [file join $cases no_such_raw.txt]
} -returnCodes error -match glob -result {no raw file*}

test raw-garbled {a value that is no number fails} -body {
    snapshot::read_raw [file join $cases raw_garbled.txt]
} -returnCodes error -match glob -result {*point 1 of v(a) is 'nan'*}

test raw-short {a file cut short fails} -body {
    snapshot::read_raw [file join $cases raw_short.txt]
} -returnCodes error -match glob -result {*words for 3 points of 6 variables}

test raw-headless {a file with no values fails} -body {
    snapshot::read_raw [file join $cases raw_headless.txt]
} -returnCodes error -match glob -result {*has no Values section*}

test raw-miscounted {a header that miscounts its variables fails} -body {
    snapshot::read_raw [file join $cases raw_miscounted.txt]
} -returnCodes error -match glob -result {*lists 6 variables, its header says 7}

test crossing-known {the inductor voltage rises through zero halfway between the first points} -body {
    set raw [snapshot::read_raw [file join $cases raw_good.txt]]
    lassign [snapshot::crossing $raw lp xt.mid] index fraction time
    list $index [near $fraction 0.5 1e-9] [near $time 1.5e-9 1e-15]
} -result {0 1 1}

test crossing-swapped {swapped terminals find the other edge} -body {
    set raw [snapshot::read_raw [file join $cases raw_good.txt]]
    lassign [snapshot::crossing $raw xt.mid lp] index fraction time
    list $index [near $time 3e-9 1e-15]
} -result {1 1}

test crossing-none {a waveform that never rises through zero fails} -body {
    set raw [snapshot::read_raw [file join $cases raw_good.txt]]
    snapshot::crossing $raw a lp
} -returnCodes error -match glob -result {*never rises through zero*}

test state-known {the state holds the interpolated levels of circuit nodes but the inductor's inner node} -body {
    set raw [snapshot::read_raw [file join $cases raw_good.txt]]
    set state [snapshot::state $raw lp xt.mid]
    list [dict keys $state] [near [dict get $state a] 1.5 1e-12] [near [dict get $state lp] 0.6 1e-12]
} -result {{lp a} 1 1}

test shift-known {a shift moves the named nodes and no other} -body {
    set raw [snapshot::read_raw [file join $cases raw_good.txt]]
    set state [snapshot::shift [snapshot::state $raw lp xt.mid] {a} -0.05]
    list [near [dict get $state a] 1.45 1e-12] [near [dict get $state lp] 0.6 1e-12]
} -result {1 1}

test shift-unknown {a shift of a node the snapshot lacks fails} -body {
    set raw [snapshot::read_raw [file join $cases raw_good.txt]]
    snapshot::shift [snapshot::state $raw lp xt.mid] {vctrl} 0.01
} -returnCodes error -match glob -result {no node vctrl*}

test shift-garbled {a step that is no number fails} -body {
    set raw [snapshot::read_raw [file join $cases raw_good.txt]]
    snapshot::shift [snapshot::state $raw lp xt.mid] {a} up
} -returnCodes error -match glob -result {*is not a number}

test level-known {a level sets the named nodes and no other} -body {
    set raw [snapshot::read_raw [file join $cases raw_good.txt]]
    set state [snapshot::level [snapshot::state $raw lp xt.mid] {a} 0.7]
    list [near [dict get $state a] 0.7 1e-12] [near [dict get $state lp] 0.6 1e-12]
} -result {1 1}

test level-unknown {a level for a node the snapshot lacks fails} -body {
    set raw [snapshot::read_raw [file join $cases raw_good.txt]]
    snapshot::level [snapshot::state $raw lp xt.mid] {vctrl} 0.7
} -returnCodes error -match glob -result {no node vctrl*}

test level-garbled {a level that is no number fails} -body {
    set raw [snapshot::read_raw [file join $cases raw_good.txt]]
    snapshot::level [snapshot::state $raw lp xt.mid] {a} high
} -returnCodes error -match glob -result {*is not a number}

test ic-known {.ic lines carry the state} -body {
    snapshot::ic_lines {lp 0.6 a 1.5}
} -result {{.ic v(lp)=0.6} {.ic v(a)=1.5}}

test caps-known {the inner nodes of capacitors whose upper plate is on the nets} -body {
    set text [sim_slurp [file join $cases caps_netlist.spice]]
    snapshot::cap_nodes $text filt {plate A}
} -result {xc1.1 xc2.1}

test caps-lower {a capacitor with only its lower plate on a net is left out} -body {
    set text [sim_slurp [file join $cases caps_netlist.spice]]
    snapshot::cap_nodes $text filt {B}
} -result {}

test caps-missing {a subcircuit the netlist lacks fails} -body {
    set text [sim_slurp [file join $cases caps_netlist.spice]]
    snapshot::cap_nodes $text vco {VCTRL}
} -returnCodes error -match glob -result {no subcircuit vco*}

cleanupTests
