package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts loopgain.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set planned {icp 200e-6 kvco 600e6 n 94.23 r1 1.05e3 c1 3.03e-9 c2 179e-12 r2 1.36e3 c3 20e-12}

test crossover-planned {the planned loop crosses at 200 kHz with 60 degrees} -body {
    lassign [loopgain::crossover $planned] hertz degrees
    list [near $hertz 200e3 3e3] [near $degrees 60.2 0.3]
} -result {1 1}

test crossover-double {twice the pump current moves the crossover well above 300 kHz} -body {
    lassign [loopgain::crossover [dict replace $planned icp 400e-6]] hertz degrees
    list [expr {$hertz > 300e3 && $hertz < 400e3}] [expr {$degrees < 58}]
} -result {1 1}

test crossover-integrator {with C1 alone the gain falls 40 dB a decade and has no margin} -body {
    set loop [dict replace $planned r1 1e-3 c2 1e-18 r2 1e-3 c3 1e-18]
    lassign [loopgain::crossover $loop] hertz degrees
    list [near $hertz [expr {sqrt(200e-6 * 600e6 / 94.23 / 3.03e-9) / (2 * acos(-1))}] 100] [near $degrees 0 0.1]
} -result {1 1}

test gain-missing {a loop without its pump current fails} -body {
    loopgain::gain 1e5 [dict remove $planned icp]
} -returnCodes error -match glob -result {loop lacks icp}

test gain-garbled {a value that is no number fails} -body {
    loopgain::gain 1e5 [dict replace $planned kvco fast]
} -returnCodes error -match glob -result {kvco is 'fast'*}

test drawn-600 {the drawn filter at 600 MHz/V crosses near the planned 200 kHz} -body {
    lassign [loopgain::crossover [loopgain::drawn 600e6]] hertz degrees
    list [expr {$hertz > 190e3 && $hertz < 205e3}] [expr {$degrees > 58 && $degrees < 62}]
} -result {1 1}

test drawn-doubled {twice the Kvco raises the crossover by more than half} -body {
    set low [lindex [loopgain::crossover [loopgain::drawn 600e6]] 0]
    set high [lindex [loopgain::crossover [loopgain::drawn 1200e6]] 0]
    expr {$high / $low > 1.5 && $high / $low < 2.0}
} -result 1

cleanupTests
