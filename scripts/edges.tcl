namespace eval edges {}

# threshold crossings of a sampled waveform, linearly interpolated
proc edges::crossings {times values threshold direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "need two equal lists of at least two samples"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 < $t0} {
            error "time runs backwards at $t1"
        }
        set below0 [expr {$v0 < $threshold}]
        set below1 [expr {$v1 < $threshold}]
        if {$below0 && !$below1 && $direction eq "rise"
                || !$below0 && $below1 && $direction eq "fall"} {
            lappend found [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# worst offset of the nearest divider edge over the last reference edges
proc edges::phase_error {reference divided count} {
    if {[llength $reference] < $count} {
        error "only [llength $reference] reference edges for a window of $count"
    }
    if {[llength $divided] == 0} {
        error "no divider edges"
    }
    set worst 0.0
    foreach edge [lrange $reference end-[expr {$count - 1}] end] {
        set nearest ""
        foreach other $divided {
            set offset [expr {$other - $edge}]
            if {$nearest eq "" || abs($offset) < abs($nearest)} {
                set nearest $offset
            }
        }
        if {abs($nearest) > abs($worst)} {
            set worst $nearest
        }
    }
    return [expr {abs($worst)}]
}

# first edge that the pfd takes: a reference edge after the enable or a
# divider edge after the release, whichever comes first
proc edges::first_event {reference enable divided release} {
    set first ""
    foreach {edges after} [list $reference $enable $divided $release] {
        foreach edge $edges {
            if {![string is double -strict $edge]} {
                error "edge '$edge' is not a number"
            }
            if {$edge > $after} {
                if {$first eq "" || $edge < $first} {
                    set first $edge
                }
                break
            }
        }
    }
    if {$first eq ""} {
        error "no edge after the enable or the release"
    }
    return [expr {double($first)}]
}

# mean frequency from the crossings that fall inside a window
proc edges::mean_frequency {crossings from to} {
    set inside {}
    foreach t $crossings {
        if {$t >= $from && $t <= $to} {
            lappend inside $t
        }
    }
    if {[llength $inside] < 2} {
        error "fewer than two crossings between $from and $to"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# remaining frequency error as a share of the start offset
proc edges::pull_ratio {final target start} {
    if {$start == $target} {
        error "start frequency equals the target"
    }
    return [expr {abs($final - $target) / abs($start - $target)}]
}

# last time a waveform lies outside a band around its final value
proc edges::settle_time {times values final low high} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "need two equal lists of at least two samples"
    }
    if {$low > $high} {
        error "band from $low to $high is empty"
    }
    set last [lindex $times 0]
    foreach t $times v $values {
        if {$v < $final * $low || $v > $final * $high} {
            set last $t
        }
    }
    return $last
}

# half the peak-to-peak of a waveform in consecutive windows; returns end times and swings
proc edges::window_swing {times values from to width} {
    if {$width <= 0 || $to <= $from} {
        error "empty windows from $from to $to by $width"
    }
    set ends {}
    set swings {}
    set start $from
    set high ""
    set low ""
    foreach t $times v $values {
        if {$t < $from} continue
        while {$t >= $start + $width && $start + $width <= $to} {
            if {$high eq ""} {
                error "no samples in the window from $start"
            }
            lappend ends [expr {$start + $width}]
            lappend swings [expr {($high - $low) / 2.0}]
            set start [expr {$start + $width}]
            set high ""
            set low ""
        }
        if {$start + $width > $to} break
        if {$high eq "" || $v > $high} {set high $v}
        if {$low eq "" || $v < $low} {set low $v}
    }
    if {[llength $ends] == 0} {
        error "no whole window between $from and $to"
    }
    return [list $ends $swings]
}

# clock periods between successive divider edges, from the clock phase at
# each divider edge. Counting the clock edges inside each interval instead
# flips a count by one whenever a divider edge lands near a clock edge.
proc edges::cycle_counts {clock divided} {
    if {[llength $divided] < 2} {
        error "need two divider edges, have [llength $divided]"
    }
    set phases {}
    set index 0
    set last [expr {[llength $clock] - 1}]
    set previous ""
    foreach edge $divided {
        if {$previous ne "" && $edge <= $previous} {
            error "divider edges out of order at $edge"
        }
        set previous $edge
        if {$last < 1 || $edge < [lindex $clock 0] || $edge >= [lindex $clock $last]} {
            error "divider edge at $edge lies outside the clock edges"
        }
        while {[lindex $clock [expr {$index + 1}]] <= $edge} {
            incr index
        }
        set t0 [lindex $clock $index]
        set t1 [lindex $clock [expr {$index + 1}]]
        lappend phases [expr {$index + ($edge - $t0) / ($t1 - $t0)}]
    }
    set counts {}
    foreach from [lrange $phases 0 end-1] to [lrange $phases 1 end] {
        lappend counts [expr {round($to - $from)}]
    }
    return $counts
}

# counts that differ from the ratios asked for, position by position
proc edges::count_errors {counts ratios} {
    if {[llength $ratios] < [llength $counts]} {
        error "[llength $counts] counts for only [llength $ratios] ratios"
    }
    set errors 0
    foreach count $counts ratio [lrange $ratios 0 [expr {[llength $counts] - 1}]] {
        if {$count != $ratio} {
            incr errors
        }
    }
    return $errors
}

# time average of a sampled waveform over a window, trapezoidal
proc edges::time_average {times values from to} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set area 0.0
    set span 0.0
    set previous ""
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            if {$previous ne ""} {
                lassign $previous t0 v0
                set area [expr {$area + ($t - $t0) * ($v + $v0) / 2.0}]
                set span [expr {$span + $t - $t0}]
            }
            set previous [list $t $v]
        }
    }
    if {$span <= 0.0} {
        error "fewer than two samples between $from and $to"
    }
    return [expr {$area / $span}]
}

# peak-to-peak of a sampled waveform over a window
proc edges::peak_to_peak {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "need two equal lists of samples"
    }
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set high ""
    set low ""
    set count 0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            if {$high eq "" || $v > $high} {set high $v}
            if {$low eq "" || $v < $low} {set low $v}
            incr count
        }
    }
    if {$count < 2} {
        error "fewer than two samples between $from and $to"
    }
    return [expr {$high - $low}]
}

# share of time a clock spends above a threshold, over the whole periods
# between its first and last rising crossing inside a window
proc edges::duty {times values threshold from to} {
    set crossings {}
    foreach t [edges::crossings $times $values $threshold rise] {
        lappend crossings [list $t rise]
    }
    foreach t [edges::crossings $times $values $threshold fall] {
        lappend crossings [list $t fall]
    }
    set inside {}
    foreach crossing [lsort -real -index 0 $crossings] {
        set t [lindex $crossing 0]
        if {$t >= $from && $t <= $to} {
            lappend inside $crossing
        }
    }
    while {[llength $inside] > 0 && [lindex $inside 0 1] ne "rise"} {
        set inside [lrange $inside 1 end]
    }
    while {[llength $inside] > 0 && [lindex $inside end 1] ne "rise"} {
        set inside [lrange $inside 0 end-1]
    }
    if {[llength $inside] < 3} {
        error "fewer than two rising crossings with a fall between them from $from to $to"
    }
    set high 0.0
    foreach {rise fall} [lrange $inside 0 end-1] {
        set high [expr {$high + [lindex $fall 0] - [lindex $rise 0]}]
    }
    return [expr {$high / ([lindex $inside end 0] - [lindex $inside 0 0])}]
}

# number of whole windows of a width from one time to another, inside the
# samples of a waveform
proc edges::window_count {times values from to width} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "need two equal lists of at least two samples"
    }
    if {$width <= 0 || $to <= $from} {
        error "empty windows from $from to $to by $width"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "windows from $from to $to lie outside the samples"
    }
    set count [expr {int(floor(($to - $from) / $width + 1e-9))}]
    if {$count < 1} {
        error "no whole window between $from and $to"
    }
    return $count
}

# share of each consecutive window that a waveform spends above a threshold;
# returns end times and duties. A window with two rising crossings or more
# is read over its whole cycles, from its first to its last rising crossing;
# one with fewer gives the plain share of its time, 0 or 1 for a stuck line.
proc edges::window_duty {times values threshold from to width} {
    set count [edges::window_count $times $values $from $to $width]
    # plain share of time above the threshold, one pass over the samples
    for {set w 0} {$w < $count} {incr w} {
        set above($w) 0.0
        set span($w) 0.0
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set w [expr {int(floor((($t0 + $t1) / 2 - $from) / $width))}]
        if {$w >= 0 && $w < $count} {
            set length [expr {$t1 - $t0}]
            set high0 [expr {$v0 >= $threshold}]
            set high1 [expr {$v1 >= $threshold}]
            if {$high0 && $high1} {
                set part $length
            } elseif {!$high0 && !$high1} {
                set part 0.0
            } else {
                set cross [expr {($threshold - $v0) / ($v1 - $v0) * $length}]
                set part [expr {$high1 ? $length - $cross : $cross}]
            }
            set above($w) [expr {$above($w) + $part}]
            set span($w) [expr {$span($w) + $length}]
        }
        set t0 $t1
        set v0 $v1
    }
    set rises [edges::crossings $times $values $threshold rise]
    set falls [edges::crossings $times $values $threshold fall]
    set ends {}
    set duties {}
    set f 0
    for {set w 0} {$w < $count} {incr w} {
        set start [expr {$from + $w * $width}]
        set end [expr {$start + $width}]
        set inside {}
        foreach r $rises {
            if {$r >= $start && $r <= $end} {
                lappend inside $r
            }
        }
        if {[llength $inside] >= 2} {
            set first [lindex $inside 0]
            set last [lindex $inside end]
            set high 0.0
            foreach r [lrange $inside 0 end-1] {
                while {$f < [llength $falls] && [lindex $falls $f] <= $r} {
                    incr f
                }
                set fall [expr {$f < [llength $falls] ? min([lindex $falls $f], $last) : $last}]
                set high [expr {$high + $fall - $r}]
            }
            lappend duties [expr {$high / ($last - $first)}]
        } else {
            if {$span($w) <= 0} {
                error "no samples in the window from $start"
            }
            lappend duties [expr {$above($w) / $span($w)}]
        }
        lappend ends $end
    }
    return [list $ends $duties]
}

# rising edges in each consecutive window: a rise passes above high after
# the waveform was below low, and counts in the window where it passes high.
# Returns end times and counts.
proc edges::window_rises {times values low high from to width} {
    if {$low > $high} {
        error "low level $low lies above high level $high"
    }
    set count [edges::window_count $times $values $from $to $width]
    set counts [lrepeat $count 0]
    set armed [expr {[lindex $values 0] < $low}]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$armed && $v1 >= $high} {
            set t [expr {$t0 + ($high - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            set w [expr {int(floor(($t - $from) / $width))}]
            if {$w >= 0 && $w < $count} {
                lset counts $w [expr {[lindex $counts $w] + 1}]
            }
            set armed 0
        } elseif {$v1 < $low} {
            set armed 1
        }
        set t0 $t1
        set v0 $v1
    }
    set ends {}
    for {set w 1} {$w <= $count} {incr w} {
        lappend ends [expr {$from + $w * $width}]
    }
    return [list $ends $counts]
}

# last time a waveform lies outside a fixed band; fails if it ends outside
proc edges::band_entry {times values low high} {
    if {[llength $times] != [llength $values] || [llength $times] < 1} {
        error "need two equal lists of samples"
    }
    if {$low > $high} {
        error "band from $low to $high is empty"
    }
    set final [lindex $values end]
    if {$final < $low || $final > $high} {
        error "ends at $final, outside the band from $low to $high"
    }
    set last [lindex $times 0]
    foreach t $times v $values {
        if {$v < $low || $v > $high} {
            set last $t
        }
    }
    return $last
}
