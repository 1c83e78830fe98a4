package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts edges.tcl]

# 100 MHz sine sampled every 0.1 ns
proc sine {frequency phase} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-10}]
        lappend times $t
        lappend values [expr {0.6 + 0.5 * sin(2 * acos(-1) * $frequency * $t + $phase)}]
    }
    return [list $times $values]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test crossings-rise {rising crossings of a sine land on its zero phase} -body {
    lassign [sine 1e8 0] t v
    set rise [edges::crossings $t $v 0.6 rise]
    list [llength $rise] [near [lindex $rise 0] 1e-8 2e-12] [near [lindex $rise 1] 2e-8 2e-12]
} -result {9 1 1}

test crossings-fall {falling crossings sit half a period after the rising ones} -body {
    lassign [sine 1e8 0] t v
    set fall [edges::crossings $t $v 0.6 fall]
    near [lindex $fall 0] 5e-9 2e-12
} -result 1

test crossings-direction {an unknown direction is refused} -body {
    edges::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test crossings-short {unequal lists are refused} -body {
    edges::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {need two equal*}

test crossings-backwards {time running backwards is refused} -body {
    edges::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {time runs backwards*}

test frequency-known {mean frequency of the 100 MHz sine} -body {
    lassign [sine 1e8 0.3] t v
    set f [edges::mean_frequency [edges::crossings $t $v 0.6 rise] 0 1e-7]
    near $f 1e8 1e4
} -result 1

test frequency-window {a window with one crossing fails} -body {
    lassign [sine 1e8 0] t v
    edges::mean_frequency [edges::crossings $t $v 0.6 rise] 0 1.5e-8
} -returnCodes error -match glob -result {fewer than two*}

set reference {0 10 20 30 40}

test phase-known {worst offset of the divider over the last three edges} -body {
    near [edges::phase_error $reference {0.5 9.9 20.3 29.8 40.1} 3] 0.3 1e-9
} -result 1

test phase-late-first {the worst late edge is found before a smaller early one} -body {
    near [edges::phase_error $reference {0 10 20.7 29.6 40} 3] 0.7 1e-9
} -result 1

test phase-early-first {the worst early edge is found before a smaller late one} -body {
    near [edges::phase_error $reference {0 10 19.3 30.6 40} 3] 0.7 1e-9
} -result 1

test phase-window {edges before the window do not count} -body {
    edges::phase_error $reference {3 10 20 30 40} 3
} -result 0.0

test phase-few {too few reference edges fail} -body {
    edges::phase_error {0 10} {0 10} 3
} -returnCodes error -match glob -result {only 2 reference edges*}

test phase-none {no divider edges fail} -body {
    edges::phase_error $reference {} 3
} -returnCodes error -match glob -result {no divider edges}

test pull-closed {a loop that closed half the offset} -body {
    edges::pull_ratio 2451.0e6 2450.0e6 2452.0e6
} -result 0.5

test pull-sign {a reversed pump pulls past the start} -body {
    edges::pull_ratio 2442.0e6 2450.0e6 2448.0e6
} -result 4.0

test pull-zero {a start at the target fails} -body {
    edges::pull_ratio 2450.0e6 2450.0e6 2450.0e6
} -returnCodes error -match glob -result {start frequency equals*}

# first-order settling from 0 to 1 with a 1 us time constant
proc settling {} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend times $t
        lappend values [expr {1 - exp(-$t / 1e-6)}]
    }
    return [list $times $values]
}

test settle-known {5% band is reached after three time constants} -body {
    lassign [settling] t v
    near [edges::settle_time $t $v 1.0 0.95 1.05] 2.99e-6 1.1e-8
} -result 1

test settle-tolerance {a 1% band takes 4.6 time constants, not 3} -body {
    lassign [settling] t v
    near [edges::settle_time $t $v 1.0 0.99 1.01] 4.6e-6 1.1e-8
} -result 1

test settle-overshoot {a late excursion above the band counts} -body {
    edges::settle_time {0 1 2 3 4} {0.5 1.0 1.2 1.0 1.0} 1.0 0.95 1.05
} -result 2

test settle-undershoot {a late dip below the band counts} -body {
    edges::settle_time {0 1 2 3 4} {1.0 1.2 1.0 0.8 1.0} 1.0 0.95 1.05
} -result 3

test settle-empty {a band whose low edge lies above its high edge fails} -body {
    edges::settle_time {0 1} {1 1} 1.0 1.05 0.95
} -returnCodes error -match glob -result {band from*}

test swing-known {a sine of 0.5 V amplitude gives 0.5 in every window} -body {
    lassign [sine 1e8 0] t v
    lassign [edges::window_swing $t $v 0 1e-7 2e-8] ends swings
    list [llength $ends] [near [lindex $swings 0] 0.5 1e-3] [near [lindex $ends end] 1e-7 1e-12]
} -result {5 1 1}

test swing-growing {a growing sine gives growing swings} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-10}]
        lappend times $t
        lappend values [expr {$t / 1e-7 * sin(2 * acos(-1) * 1e8 * $t)}]
    }
    lassign [edges::window_swing $times $values 0 1e-7 2e-8] ends swings
    list [expr {[lindex $swings 0] < [lindex $swings 1]}] [near [lindex $swings end] 0.95 0.06]
} -result {1 1}

test swing-empty {a window longer than the run fails} -body {
    edges::window_swing {0 1 2} {0 1 0} 0 2 5
} -returnCodes error -match glob -result {no whole window*}

# clock every 1 ns
proc clock_ns {count} {
    set clock {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend clock [expr {$i * 1e-9}]
    }
    return $clock
}

test counts-known {clock periods between divider edges} -body {
    edges::cycle_counts [clock_ns 40] {1.5e-9 11.5e-9 31.5e-9}
} -result {10 20}

test counts-jitter {divider edges a hair either side of a clock edge keep their counts} -body {
    edges::cycle_counts [clock_ns 40] {9.9999e-9 20.0001e-9 29.9999e-9}
} -result {10 10}

test counts-outside {a divider edge outside the clock edges is refused} -body {
    edges::cycle_counts [clock_ns 40] {0.5e-9 10.5e-9}
} -returnCodes error -match glob -result {divider edge at * lies outside*}

test counts-order {divider edges out of order are refused} -body {
    edges::cycle_counts {1 2 3 4} {2.5 1.5}
} -returnCodes error -match glob -result {divider edges out of order*}

test counts-short {one divider edge gives no count} -body {
    edges::cycle_counts {1 2 3} {2.5}
} -returnCodes error -match glob -result {need two divider edges*}

test count-errors-both {a miss is found on either side of the ratio} -body {
    list [edges::count_errors {94 96 96} {94 95 96 97}] [edges::count_errors {94 94 96} {94 95 96}]
} -result {1 1}

test count-errors-short {too few ratios is refused} -body {
    edges::count_errors {94 95 96} {94 95}
} -returnCodes error -match glob -result {3 counts for only 2*}

test average-sine {a sine over whole periods averages to its offset} -body {
    lassign [sine 1e8 0.3] t v
    near [edges::time_average $t $v 10e-9 90e-9] 0.6 1e-3
} -result 1

# samples bunched at the low end must not pull the mean down
test average-uneven {uneven samples of a ramp give its mid value} -body {
    edges::time_average {0 0.1 0.2 0.3 1 2} {0 0.1 0.2 0.3 1 2} 0 2
} -result 1.0

test average-empty {a window with no samples fails} -body {
    edges::time_average {0 1 2} {0 1 2} 5 6
} -returnCodes error -match glob -result {fewer than two samples*}

test peak-known {peak-to-peak of the sine over whole periods} -body {
    lassign [sine 1e8 0] t v
    near [edges::peak_to_peak $t $v 0 5e-8] 1.0 1e-3
} -result 1

test peak-window {a window on the rising quarter sees half the swing} -body {
    lassign [sine 1e8 0] t v
    near [edges::peak_to_peak $t $v 1e-8 1.25e-8] 0.5 1e-3
} -result 1

test peak-empty {a window with no samples fails} -body {
    lassign [sine 1e8 0] t v
    edges::peak_to_peak $t $v 2e-7 3e-7
} -returnCodes error -match glob -result {fewer than two*}

test peak-reversed {a reversed window fails} -body {
    edges::peak_to_peak {0 1} {0 1} 1 0
} -returnCodes error -match glob -result {empty window*}

# square clock of 1 ns period, high for a share of it, sampled every 10 ps
proc clock {share} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-11}]
        set phase [expr {fmod($t, 1e-9) / 1e-9}]
        lappend times $t
        lappend values [expr {$phase < $share ? 1.2 : 0.0}]
    }
    return [list $times $values]
}

test duty-known {a clock high for 30% of each period} -body {
    lassign [clock 0.3] t v
    format %.3f [edges::duty $t $v 0.6 0.5e-9 9.5e-9]
} -result 0.300

test duty-complement {the inverted clock gives the complement} -body {
    lassign [clock 0.3] t v
    set inverted [lmap x $v {expr {1.2 - $x}}]
    format %.3f [edges::duty $t $inverted 0.6 0.5e-9 9.5e-9]
} -result 0.700

test duty-sine {a sine about its own mean is high half the time} -body {
    lassign [sine 1e8 0.3] t v
    format %.3f [edges::duty $t $v 0.6 0 1e-7]
} -result 0.500

test duty-offset {a threshold above the mean of a sine shortens the high time} -body {
    lassign [sine 1e8 0.3] t v
    format %.3f [edges::duty $t $v [expr {0.6 + 0.5 * sin(acos(-1) / 10)}] 0 1e-7]
} -result 0.400

test duty-stuck {a clock that never crosses fails} -body {
    edges::duty {0 1e-9 2e-9} {1.2 1.2 1.2} 0.6 0 2e-9
} -returnCodes error -match glob -result {fewer than two rising*}

test duty-one-period {a window holding one rising crossing fails} -body {
    lassign [clock 0.5] t v
    edges::duty $t $v 0.6 0.5e-9 1.5e-9
} -returnCodes error -match glob -result {fewer than two rising*}

# square-ish clock: the sine above a threshold a quarter of its swing up is
# high for a third of each period
test duty-known {a third of each cycle above the threshold, over whole cycles} -body {
    lassign [sine 1e8 0.3] t v
    lassign [edges::window_duty $t $v 0.85 0 1e-7 2.5e-8] ends duties
    list [llength $ends] [near [lindex $ends 0] 2.5e-8 1e-15] \
        [near [lindex $duties 0] [expr {1 / 3.0}] 2e-3] [near [lindex $duties end] [expr {1 / 3.0}] 2e-3]
} -result {4 1 1 1}

test duty-swapped {the threshold below the middle gives two thirds, not one} -body {
    lassign [sine 1e8 0.3] t v
    lassign [edges::window_duty $t $v 0.35 0 1e-7 2.5e-8] ends duties
    near [lindex $duties 1] [expr {2 / 3.0}] 2e-3
} -result 1

test duty-stuck {a line stuck high reads 1 and one stuck low 0} -body {
    set t {0 1e-9 2e-9 3e-9 4e-9}
    list [lindex [edges::window_duty $t {1 1 1 1 1} 0.5 0 4e-9 2e-9] 1] \
        [lindex [edges::window_duty $t {0 0 0 0 0} 0.5 0 4e-9 2e-9] 1]
} -result {{1.0 1.0} {0.0 0.0}}

test duty-start {a clock that starts late reads its share, then its duty} -body {
    lassign [sine 1e8 0.3] t v
    set v [lmap x $v y $t {expr {$y < 5e-8 ? 0.0 : $x}}]
    lassign [edges::window_duty $t $v 0.85 0 1e-7 2.5e-8] ends duties
    list [lindex $duties 0] [near [lindex $duties end] [expr {1 / 3.0}] 2e-3]
} -result {0.0 1}

test duty-outside {windows past the samples fail} -body {
    lassign [sine 1e8 0] t v
    edges::window_duty $t $v 0.6 0 2e-7 2.5e-8
} -returnCodes error -match glob -result {*outside the samples}

test duty-width {a window of no width fails} -body {
    lassign [sine 1e8 0] t v
    edges::window_duty $t $v 0.6 0 1e-7 0
} -returnCodes error -match glob -result {empty windows*}

test rises-known {rising edges of a 100 MHz sine in 25 ns windows} -body {
    lassign [sine 1e8 0.3] t v
    edges::window_rises $t $v 0.6 0.6 0 1e-7 2.5e-8
} -result {{2.5e-8 5e-8 7.5e-8 1e-7} {2 3 2 3}}

test rises-hysteresis {a ripple that spans the threshold counts only without hysteresis} -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 1000} {incr i} {
        lappend t [expr {$i * 1e-10}]
        lappend v [expr {0.6 + 0.01 * sin(2 * acos(-1) * 1e9 * $i * 1e-10 + 0.1)}]
    }
    list [lindex [edges::window_rises $t $v 0.5 0.7 0 1e-7 5e-8] 1] \
        [lindex [edges::window_rises $t $v 0.6 0.6 0 1e-7 5e-8] 1]
} -result {{0 0} {50 50}}

test rises-levels {a low level above the high one fails} -body {
    lassign [sine 1e8 0] t v
    edges::window_rises $t $v 0.7 0.5 0 1e-7 2.5e-8
} -returnCodes error -match glob -result {low level 0.7 lies above*}

test rises-outside {windows past the samples fail} -body {
    lassign [sine 1e8 0] t v
    edges::window_rises $t $v 0.6 0.6 0 2e-7 2.5e-8
} -returnCodes error -match glob -result {*outside the samples}

test rises-ragged {unequal lists fail} -body {
    edges::window_rises {0 1 2} {0 1} 0.5 0.5 0 2 1
} -returnCodes error -match glob -result {need two equal lists*}

test entry-known {the band is entered after the last value outside it} -body {
    edges::band_entry {1 2 3 4 5} {0.7 0.52 0.56 0.5 0.49} 0.45 0.55
} -result 3

test entry-order {a value below the band counts as one above it does} -body {
    edges::band_entry {1 2 3 4 5} {0.5 0.40 0.5 0.5 0.5} 0.45 0.55
} -result 2

test entry-never {a waveform that ends outside the band fails} -body {
    edges::band_entry {1 2 3} {0.5 0.5 0.68} 0.45 0.55
} -returnCodes error -match glob -result {ends at 0.68, outside*}

test entry-empty {an empty band fails} -body {
    edges::band_entry {1 2} {0.5 0.5} 0.55 0.45
} -returnCodes error -match glob -result {band from*}

test first-event-reference {a reference edge after the enable that comes before the divider} -body {
    edges::first_event {1.05e-9 39.5e-9 78e-9} 20.2e-9 {41.0e-9 79e-9} 1e-9
} -result 3.95e-8

test first-event-divider {a divider edge after the release that comes before the reference} -body {
    edges::first_event {1.05e-9 39.5e-9 78e-9} 20.2e-9 {38.4e-9 79e-9} 1e-9
} -result 3.84e-8

test first-event-before-enable {a reference edge before the enable is not taken} -body {
    edges::first_event {1.05e-9 60e-9} 20.2e-9 {0.5e-9 70e-9} 1e-9
} -result 6e-8

test first-event-none {no edge after the enable or the release} -body {
    edges::first_event {1.05e-9} 20.2e-9 {} 1e-9
} -returnCodes error -result {no edge after the enable or the release}

test first-event-garbled {a garbled edge fails} -body {
    edges::first_event {1.05e-9 x39} 20.2e-9 {38.4e-9} 1e-9
} -returnCodes error -match glob -result {edge 'x39' is not a number}

cleanupTests
