package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts oxide.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set cell [slurp [file join $cases oxide_cell.spice]]

# three samples; the worst |Vgs|, |Vgd| or |Vgb| is known for each table
proc table {in out mid vdd} {
    dict create time {0 1e-9 2e-9} v(a) $in v(y) $out v(xc.mid) $mid v(vdd) $vdd
}

test devices-known {MOS devices of the cell only, with a continued line} -body {
    oxide::devices $cell cell
} -result {{xmp out in vdd vdd} {xmn out in mid vss} {xms mid out vss vss}}

test devices-missing {a subcircuit that is not there fails} -body {
    oxide::devices $cell nosuch
} -returnCodes error -match glob -result {no subcircuit nosuch*}

test devices-none {a subcircuit with no MOS device fails} -body {
    oxide::devices [slurp [file join $cases oxide_empty.spice]] cell
} -returnCodes error -match glob -result {*holds no MOS device}

test ports-known {ports in order} -body {
    oxide::ports $cell cell
} -result {in out vdd vss}

test probes-known {ports take the instance nodes, inner nodes the prefix, ground is 0} -body {
    set probes [oxide::probes {in out vdd vss} {a y vdd 0} xc [oxide::devices $cell cell]]
    list [dict get $probes in] [dict get $probes mid] [dict get $probes vss]
} -result {v(a) v(xc.mid) 0}

test probes-miscounted {an instance with a missing node fails} -body {
    oxide::probes {in out vdd vss} {a y vdd} xc [oxide::devices $cell cell]
} -returnCodes error -match glob -result {3 instance nodes for 4 ports}

set hier [slurp [file join $cases oxide_hier.spice]]

test devices-hierarchy {devices below an instance take its path and its nodes} -body {
    oxide::devices $hier top
} -result {{xmp mid in vdd vdd} {xmn mid in vss vss} {xb.xm1 xb.n1 mid vdd vdd} {xb.xm2 out xb.n1 vss vss}}

test probes-hierarchy {an inner node below an instance takes both prefixes} -body {
    set probes [oxide::probes {in out vdd vss} {a y vdd 0} xt [oxide::devices $hier top]]
    list [dict get $probes xb.n1] [dict get $probes mid] [dict get $probes out]
} -result {v(xt.xb.n1) v(xt.mid) v(y)}

test devices-child-missing {an instance of a subcircuit that is not there fails} -body {
    oxide::devices [slurp [file join $cases oxide_nochild.spice]] top
} -returnCodes error -match glob -result {no subcircuit buf in the netlist*}

test devices-child-miscounted {an instance with a missing node fails} -body {
    oxide::devices [string map {{xb MID OUT VDD VSS buf} {xb MID OUT VDD buf}} $hier] top
} -returnCodes error -match glob -result {instance xb has 3 nodes for 4 ports*}

set devices [oxide::devices $cell cell]
set probes [oxide::probes {in out vdd vss} {a y vdd 0} xc $devices]

test worst-gate-source {pmos gate low against its source at VDD} -body {
    set t [table {0.0 0.6 0.6} {1.2 0.6 0.6} {0.3 0.3 0.3} {1.2 1.2 1.2}]
    lrange [oxide::worst $t $devices $probes 0 2e-9] 1 3
} -result {xmp gs 0}

test worst-source-below {nmos gate high against a source below ground} -body {
    set t [table {0.6 1.2 0.6} {0.6 0.6 0.6} {0.3 -0.25 0.3} {1.2 1.2 1.2}]
    set worst [oxide::worst $t $devices $probes 0 2e-9]
    list [format %.2f [lindex $worst 0]] {*}[lrange $worst 1 3]
} -result {1.45 xmn gs 1e-9}

test worst-bulk-later {gate against the grounded bulk, the later and larger sample wins} -body {
    set t [table {0.6 1.25 1.3} {0.6 1.0 1.0} {0.6 1.0 1.0} {1.3 1.3 1.3}]
    set worst [oxide::worst $t $devices $probes 0 2e-9]
    list [format %.2f [lindex $worst 0]] {*}[lrange $worst 1 3]
} -result {1.30 xmn gb 2e-9}

test worst-bulk-earlier {the same with the larger sample first} -body {
    set t [table {0.6 1.3 1.25} {0.6 1.0 1.0} {0.6 1.0 1.0} {1.3 1.3 1.3}]
    set worst [oxide::worst $t $devices $probes 0 2e-9]
    list [format %.2f [lindex $worst 0]] {*}[lrange $worst 1 3]
} -result {1.30 xmn gb 1e-9}

test worst-window {samples outside the window are ignored} -body {
    set t [table {0.6 1.25 1.3} {0.6 1.0 1.0} {0.6 1.0 1.0} {1.3 1.3 1.3}]
    set worst [oxide::worst $t $devices $probes 0 1e-9]
    format %.2f [lindex $worst 0]
} -result 1.25

test worst-missing-vector {a node the table lacks fails} -body {
    set t [dict create time {0 1e-9} v(a) {0 0} v(y) {0 0} v(vdd) {1 1}]
    oxide::worst $t $devices $probes 0 1e-9
} -returnCodes error -match glob -result {no vector v(xc.mid)*}

test worst-empty-window {a window with fewer than two samples fails} -body {
    set t [table {0.6 1.25 1.3} {0.6 1.0 1.0} {0.6 1.0 1.0} {1.3 1.3 1.3}]
    oxide::worst $t $devices $probes 3e-9 4e-9
} -returnCodes error -match glob -result {fewer than two samples*}

cleanupTests
