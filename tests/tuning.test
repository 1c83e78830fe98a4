package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts tuning.tcl]

proc sine {frequency phase duration step} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set t 0.0} {$t <= $duration} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {0.5 * sin(2 * $pi * $frequency * $t + $phase)}]
    }
    return [list $times $values]
}

set case_folder [makeDirectory tuning_cases]

test margin-covers {code covering the band with 20 MHz at the top} -body {
    tuning::code_margin 2350.0 2520.0 2400.0 2500.0
} -result 20.0

test margin-low-edge {low edge limits the margin} -body {
    tuning::code_margin 2390.0 2600.0 2400.0 2500.0
} -result 10.0

test margin-short {code that misses the bottom is negative} -body {
    tuning::code_margin 2430.0 2600.0 2400.0 2500.0
} -result -30.0

test margin-garbled {non-numeric frequency} -body {
    tuning::code_margin 2350.0 nan?x 2400.0 2500.0
} -returnCodes error -match glob -result {not a number*}

test best-first {best code listed first} -body {
    tuning::best_margin {0 25.0 1 -40.0 2 10.0}
} -result {0 25.0}

test best-last {best code listed last} -body {
    tuning::best_margin {0 -40.0 1 10.0 2 25.0}
} -result {2 25.0}

test best-all-negative {none covers, the least bad is kept} -body {
    tuning::best_margin {0 -40.0 1 -5.0}
} -result {1 -5.0}

test best-empty {no codes} -body {
    tuning::best_margin {}
} -returnCodes error -match glob -result {no band codes}

test best-garbled {margin that is not a number} -body {
    tuning::best_margin {0 12.0 1 abc}
} -returnCodes error -match glob -result {*not a number*}

test slope-bracket {segment that brackets the target, curve rising} -body {
    format %.3f [tuning::slope_near {0.4 0.6 0.8} {2300.0 2420.0 2560.0} 2450.0]
} -result 700.000

test slope-bracket-reversed {same curve listed from the top} -body {
    format %.3f [tuning::slope_near {0.8 0.6 0.4} {2560.0 2420.0 2300.0} 2450.0]
} -result 700.000

test slope-sign {a falling curve keeps its sign} -body {
    format %.3f [tuning::slope_near {0.4 0.6 0.8} {2560.0 2420.0 2300.0} 2450.0]
} -result -700.000

test slope-outside {target above the curve takes the nearest segment} -body {
    format %.3f [tuning::slope_near {0.4 0.6 0.8} {2300.0 2350.0 2420.0} 2450.0]
} -result 350.000

test slope-missing {one point only} -body {
    tuning::slope_near {0.4} {2300.0} 2450.0
} -returnCodes error -match glob -result {need two*}

test lock-rising {lock point interpolated on the bracketing segment} -body {
    format %.4f [tuning::lock_control {0.4 0.6 0.8} {2300.0 2420.0 2560.0} 2450.0]
} -result 0.6429

test lock-unsorted {points in any order give the same lock point} -body {
    format %.4f [tuning::lock_control {0.8 0.4 0.6} {2560.0 2300.0 2420.0} 2450.0]
} -result 0.6429

test lock-low-segment {a target on the first segment} -body {
    format %.4f [tuning::lock_control {0.4 0.6 0.8} {2300.0 2420.0 2560.0} 2330.0]
} -result 0.4500

test lock-unreached {a curve that stays below the target fails} -body {
    tuning::lock_control {0.4 0.6 0.8} {2300.0 2350.0 2420.0} 2450.0
} -returnCodes error -match glob -result {*does not reach 2450.0*}

test lock-garbled {a frequency that is no number fails} -body {
    tuning::lock_control {0.4 0.6} {2300.0 x} 2450.0
} -returnCodes error -match glob -result {not a number*}

test local-slope {slope over 20 mV} -body {
    format %.1f [tuning::local_slope 0.59 2444.0 0.61 2456.0 0.02]
} -result 600.0

test local-slope-order {the slope keeps its sign whichever point comes first} -body {
    format %.1f [tuning::local_slope 0.61 2456.0 0.59 2444.0 0.02]
} -result 600.0

test local-slope-falling {a falling pair gives a negative slope} -body {
    format %.1f [tuning::local_slope 0.59 2456.0 0.61 2444.0 0.02]
} -result -600.0

test local-slope-wide {points further apart than the width fail} -body {
    tuning::local_slope 0.55 2420.0 0.65 2480.0 0.02
} -returnCodes error -match glob -result {*wider than 0.02 V}

test local-slope-same {two points at one control voltage fail} -body {
    tuning::local_slope 0.6 2450.0 0.6 2451.0 0.02
} -returnCodes error -match glob -result {both points at 0.6}

cleanupTests
