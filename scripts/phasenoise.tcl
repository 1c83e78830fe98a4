namespace eval pn {}

proc pn::number {name value} {
    # nan and inf pass string is double
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$name '$value' is not a number"
    }
}

# phase noise of a node that tunes the tank, in dBc/Hz: a noise density vn
# (V/rtHz) through a tuning sensitivity k (Hz/V) is a frequency noise of
# k vn, and narrow-band FM puts (k vn / offset)^2 / 2 in each sideband
proc pn::node_dbc {k vn offset} {
    pn::number sensitivity $k
    pn::number "noise density" $vn
    pn::number offset $offset
    if {$offset <= 0} {
        error "offset $offset is not positive"
    }
    if {$vn < 0} {
        error "noise density $vn is negative"
    }
    set ratio [expr {$k * $vn / $offset}]
    if {$ratio == 0} {
        error "no frequency noise from sensitivity $k and density $vn"
    }
    return [expr {10 * log10($ratio * $ratio / 2)}]
}

# power sum of contributions given in dB
proc pn::sum_dbc {levels} {
    if {[llength $levels] == 0} {
        error "no contributions to add"
    }
    set total 0.0
    foreach level $levels {
        pn::number contribution $level
        set total [expr {$total + pow(10, $level / 10.0)}]
    }
    return [expr {10 * log10($total)}]
}

# Leeson's formula for a complementary pair on a tank of series inductor
# loss: kt (J), drain noise densities of the pair devices and tail (A^2/Hz),
# carrier f0 and differential amplitude amp. The pairs put half of each
# device's noise across the tank, the tail 8/9 of its own.
proc pn::leeson {kt in2_n in2_p in2_t f0 amp inductance series offset} {
    foreach name {kt in2_n in2_p in2_t f0 amp inductance series offset} {
        pn::number $name [set $name]
        if {[set $name] < 0 || ([set $name] == 0 && $name ni {in2_n in2_p in2_t})} {
            error "$name [set $name] must be positive"
        }
    }
    set wl [expr {2 * acos(-1) * $f0 * $inductance}]
    set rp [expr {$wl * $wl / $series + $series}]
    set q [expr {$rp / $wl}]
    set psig [expr {$amp * $amp / (2 * $rp)}]
    set factor [expr {1 + $rp / (4 * $kt) * (($in2_n + $in2_p) / 2 + 8.0 / 9 * $in2_t)}]
    set level [expr {10 * log10(2 * $factor * $kt / $psig * pow($f0 / (2 * $q * $offset), 2))}]
    return [dict create pn $level q $q rp $rp psig $psig factor $factor]
}

# model name and parameter words of one device of a subcircuit
proc pn::device {netlist subckt device} {
    set inside 0
    set found 0
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq [string tolower $subckt]}]
            set found [expr {$found || $inside}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first eq [string tolower $device]} {
            if {[llength $words] < 7} {
                error "device $device of $subckt has no model and parameters: '$line'"
            }
            set parameters [lrange $words 6 end]
            foreach word $parameters {
                if {![regexp {^[a-z_]+=\S+$} [string tolower $word]]} {
                    error "device $device of $subckt: '$word' is no parameter"
                }
            }
            return [list [lindex $words 5] $parameters]
        }
    }
    if {!$found} {
        error "no subcircuit $subckt in the netlist"
    }
    error "no device $device in subcircuit $subckt"
}

# solution x of rows . x = values, by elimination with partial pivoting;
# a pivot below 1e-9 of the largest entry counts as singular
proc pn::solve {rows values} {
    set n [llength $values]
    if {$n == 0 || [llength $rows] != $n} {
        error "need as many rows as values, not [llength $rows] and $n"
    }
    set a {}
    set scale 0.0
    foreach row $rows value $values {
        if {[llength $row] != $n} {
            error "row '$row' has [llength $row] entries, not $n"
        }
        foreach entry [list {*}$row $value] {
            pn::number entry $entry
        }
        foreach entry $row {
            set scale [expr {max($scale, abs($entry))}]
        }
        lappend a [list {*}$row $value]
    }
    for {set c 0} {$c < $n} {incr c} {
        set best $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $best $c])} {
                set best $r
            }
        }
        if {abs([lindex $a $best $c]) <= 1e-9 * $scale} {
            error "the rows are singular in column $c"
        }
        set pivot [lindex $a $best]
        lset a $best [lindex $a $c]
        lset a $c $pivot
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set factor [expr {[lindex $a $r $c] / double([lindex $pivot $c])}]
            for {set k $c} {$k <= $n} {incr k} {
                lset a $r $k [expr {[lindex $a $r $k] - $factor * [lindex $pivot $k]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set sum [lindex $a $r $n]
        for {set k [expr {$r + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $a $r $k] * [lindex $x $k]}]
        }
        lset x $r [expr {$sum / double([lindex $a $r $r])}]
    }
    return $x
}
