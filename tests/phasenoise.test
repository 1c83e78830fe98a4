package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts phasenoise.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test node-known {1 GHz/V on 1 nV/rtHz at 1 MHz is (1e-6)^2 / 2} -body {
    near [pn::node_dbc 1e9 1e-9 1e6] -123.0103 1e-3
} -result 1

test node-double {twice the noise density is 6 dB more} -body {
    near [expr {[pn::node_dbc 1e9 2e-9 1e6] - [pn::node_dbc 1e9 1e-9 1e6]}] 6.0206 1e-3
} -result 1

test node-offset {twice the offset is 6 dB less, and the sign of K does not matter} -body {
    near [expr {[pn::node_dbc -1e9 1e-9 2e6] - [pn::node_dbc 1e9 1e-9 1e6]}] -6.0206 1e-3
} -result 1

test node-zero {a node that does not tune gives no level} -body {
    pn::node_dbc 0 1e-9 1e6
} -returnCodes error -match glob -result {no frequency noise*}

test node-garbled {a density that is no number fails} -body {
    pn::node_dbc 1e9 nan 1e6
} -returnCodes error -match glob -result {noise density 'nan'*}

test node-negative {a negative density fails} -body {
    pn::node_dbc 1e9 -1e-9 1e6
} -returnCodes error -match glob -result {*is negative}

test sum-known {two equal levels add 3 dB, in either order} -body {
    list [near [pn::sum_dbc {-120 -120}] -116.9897 1e-3] \
        [near [pn::sum_dbc {-110 -120}] [pn::sum_dbc {-120 -110}] 1e-12] \
        [near [pn::sum_dbc {-110 -120}] -109.5861 1e-3]
} -result {1 1 1}

test sum-empty {no contributions fail} -body {
    pn::sum_dbc {}
} -returnCodes error -match glob -result {no contributions*}

test sum-garbled {a level that is no number fails} -body {
    pn::sum_dbc {-120 low}
} -returnCodes error -match glob -result {contribution 'low'*}

test leeson-known {noise factor, Q and level of a worked case} -body {
    set r [pn::leeson 4.1e-21 4e-22 2e-22 9e-22 2.45e9 0.9 2e-9 3.08 1e6]
    list [near [dict get $r rp] 310.832 1e-3] [near [dict get $r q] 10.0960 1e-4] \
        [near [dict get $r factor] 21.8485 1e-3] [near [dict get $r pn] -116.937 1e-3]
} -result {1 1 1 1}

test leeson-quiet {noiseless devices leave the tank alone, F = 1} -body {
    set r [pn::leeson 4.1e-21 0 0 0 2.45e9 0.9 2e-9 3.08 1e6]
    list [dict get $r factor] [near [dict get $r pn] -130.331 1e-3]
} -result {1.0 1}

test leeson-amplitude {twice the amplitude is 6 dB less} -body {
    set a [dict get [pn::leeson 4.1e-21 0 0 0 2.45e9 0.45 2e-9 3.08 1e6] pn]
    set b [dict get [pn::leeson 4.1e-21 0 0 0 2.45e9 0.9 2e-9 3.08 1e6] pn]
    near [expr {$a - $b}] 6.0206 1e-3
} -result 1

test leeson-zero {no amplitude fails} -body {
    pn::leeson 4.1e-21 0 0 0 2.45e9 0 2e-9 3.08 1e6
} -returnCodes error -match glob -result {amp 0 must be positive}

test device-known {model and parameters of a device, in any case} -body {
    pn::device [slurp [file join $cases vco_devices.spice]] OSC xmp1
} -result {sg13_lv_pmos {w=240u l=0.2u ng=120 m=1}}

test device-other {the same name in another subcircuit is not taken} -body {
    pn::device [slurp [file join $cases vco_devices.spice]] osc XMN1
} -result {sg13_lv_nmos {w=160u l=0.2u ng=80 m=1}}

test device-missing {a device the subcircuit lacks fails} -body {
    pn::device [slurp [file join $cases vco_devices.spice]] osc xmn2
} -returnCodes error -match glob -result {no device xmn2*}

test device-bare {a device with no parameters fails} -body {
    pn::device [slurp [file join $cases vco_devices.spice]] osc xmt
} -returnCodes error -match glob -result {*has no model and parameters*}

test device-garbled {a parameter without a name fails} -body {
    pn::device [slurp [file join $cases vco_devices.spice]] osc xmbad
} -returnCodes error -match glob -result {*'0.13u' is no parameter}

test device-subckt {a subcircuit the netlist lacks fails} -body {
    pn::device [slurp [file join $cases vco_devices.spice]] vco xmp1
} -returnCodes error -match glob -result {no subcircuit vco*}

test solve-known {a coupled system of three moves} -body {
    set x [pn::solve {{10 0 0} {2 10 0} {5 5 10}} {-5 9 37.5}]
    list [near [lindex $x 0] -0.5 1e-12] [near [lindex $x 1] 1.0 1e-12] [near [lindex $x 2] 3.5 1e-12]
} -result {1 1 1}

test solve-order {the rows in either order give the same solution} -body {
    set a [pn::solve {{1 3} {4 2}} {7 8}]
    set b [pn::solve {{4 2} {1 3}} {8 7}]
    list [near [lindex $a 0] 1.0 1e-12] [near [lindex $a 1] 2.0 1e-12] \
        [near [lindex $b 0] 1.0 1e-12] [near [lindex $b 1] 2.0 1e-12]
} -result {1 1 1 1}

test solve-pivot {a zero on the diagonal is pivoted, not divided by} -body {
    pn::solve {{0 2} {3 0}} {4 9}
} -result {3.0 2.0}

test solve-singular {two moves that shift the nodes alike fail} -body {
    pn::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

test solve-ragged {a row of the wrong length fails} -body {
    pn::solve {{1 2} {3}} {1 2}
} -returnCodes error -match glob -result {row '3' has 1 entries*}

test solve-garbled {an entry that is no number fails} -body {
    pn::solve {{1 0} {0 nan}} {1 2}
} -returnCodes error -match glob -result {entry 'nan'*}

test solve-empty {no rows fail} -body {
    pn::solve {} {}
} -returnCodes error -match glob -result {need as many rows*}

cleanupTests
