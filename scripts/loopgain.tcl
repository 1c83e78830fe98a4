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
