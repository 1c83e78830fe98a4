namespace eval loopgain {}

# complex numbers as {re im}
proc loopgain::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc loopgain::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loopgain::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc loopgain::parallel {a b} {
    loopgain::div [loopgain::mul $a $b] [loopgain::add $a $b]
}

# open-loop gain Icp Kvco Z(s) / (N s) at frequency f, Kvco in Hz/V, with
# Z the transimpedance from the pump output to VCTRL of R1 C1 + C2, R2 C3
proc loopgain::gain {f loop} {
    foreach name {icp kvco n r1 c1 c2 r2 c3} {
        if {![dict exists $loop $name]} {
            error "loop lacks $name"
        }
        set value [dict get $loop $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name is '$value', not a positive number"
        }
        set $name $value
    }
    set w [expr {2 * acos(-1) * $f}]
    set zc1 [list 0 [expr {-1 / ($w * $c1)}]]
    set zc2 [list 0 [expr {-1 / ($w * $c2)}]]
    set zc3 [list 0 [expr {-1 / ($w * $c3)}]]
    set first [loopgain::parallel $zc2 [loopgain::add [list $r1 0] $zc1]]
    set second [loopgain::add [list $r2 0] $zc3]
    set z [loopgain::mul [loopgain::parallel $first $second] [loopgain::div $zc3 $second]]
    loopgain::mul [list [expr {$icp * $kvco / $n}] 0] [loopgain::div $z [list 0 $w]]
}

# unity-gain frequency by bisection between 1 kHz and 100 MHz, and the
# phase margin there, as {hertz degrees}
proc loopgain::crossover {loop} {
    set low 1e3
    set high 1e8
    lassign [loopgain::gain $low $loop] re im
    if {hypot($re, $im) < 1} {
        error "the loop gain is below one at $low Hz"
    }
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        lassign [loopgain::gain $middle $loop] re im
        if {hypot($re, $im) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [loopgain::gain $middle $loop] re im
    list $middle [expr {180 + atan2($im, $re) * 180 / acos(-1)}]
}

# The drawn filter: rppd at 260 Ohm/sq, MIM at 1.5 fF/um2 and 0.04 fF/um of
# edge, C3 with the VCO's 36 um bypass on VCTRL. Run as a script, it prints
# the crossover and margin for each Kvco in MHz/V given on the line.
proc loopgain::drawn {kvco} {
    set unit [expr {35e-6 * 35e-6 * 1.5e-3 + 4 * 35e-6 * 0.04e-9}]
    set bypass [expr {36e-6 * 36e-6 * 1.5e-3 + 4 * 36e-6 * 0.04e-9}]
    dict create icp 200e-6 kvco $kvco n 94.23 \
        r1 [expr {260 * 15.94 / 4}] c1 [expr {1644 * $unit}] c2 [expr {97 * $unit}] \
        r2 [expr {260 * 20.72 / 4}] c3 [expr {10 * $unit + $bypass}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach mhz $argv {
        lassign [loopgain::crossover [loopgain::drawn [expr {$mhz * 1e6}]]] hertz degrees
        puts [format "kvco %s MHz/V: crossover %.1f kHz, margin %.1f deg" $mhz [expr {$hertz / 1e3}] $degrees]
    }
}
