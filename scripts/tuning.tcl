namespace eval tuning {
    namespace export code_margin best_margin slope_near lock_control local_slope
}

# margin of one band code over the band, negative when it does not cover
proc tuning::code_margin {f_low_control f_high_control band_low band_high} {
    foreach value [list $f_low_control $f_high_control $band_low $band_high] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    if {$band_high <= $band_low} {
        error "empty band $band_low to $band_high"
    }
    return [expr {min($f_high_control - $band_high, $band_low - $f_low_control)}]
}

# largest margin in a dict code -> margin, returned as {code margin}
proc tuning::best_margin {margins} {
    if {[dict size $margins] == 0} {
        error "no band codes"
    }
    set best_code ""
    dict for {code margin} $margins {
        if {![string is double -strict $margin]} {
            error "code $code: not a number: $margin"
        }
        if {$best_code eq "" || $margin > $best_margin} {
            set best_code $code
            set best_margin $margin
        }
    }
    return [list $best_code $best_margin]
}

# slope df/dv of the segment of a tuning curve nearest the target frequency
proc tuning::slope_near {controls frequencies target} {
    if {[llength $controls] != [llength $frequencies] || [llength $controls] < 2} {
        error "need two or more control points with a frequency each"
    }
    set best ""
    for {set i 1} {$i < [llength $controls]} {incr i} {
        set v0 [lindex $controls [expr {$i - 1}]]
        set v1 [lindex $controls $i]
        set f0 [lindex $frequencies [expr {$i - 1}]]
        set f1 [lindex $frequencies $i]
        foreach value [list $v0 $v1 $f0 $f1] {
            if {![string is double -strict $value]} {
                error "not a number: $value"
            }
        }
        if {$v1 == $v0} {
            error "repeated control point $v0"
        }
        if {($f0 - $target) * ($f1 - $target) <= 0} {
            set distance 0.0
        } else {
            set distance [expr {min(abs($f0 - $target), abs($f1 - $target))}]
        }
        if {$best eq "" || $distance < $best} {
            set best $distance
            set slope [expr {($f1 - $f0) / ($v1 - $v0)}]
        }
    }
    return $slope
}

# control voltage at which a tuning curve meets the target, interpolated
# on the segment that brackets it
proc tuning::lock_control {controls frequencies target} {
    if {[llength $controls] != [llength $frequencies] || [llength $controls] < 2} {
        error "need two or more control points with a frequency each"
    }
    set points {}
    foreach v $controls f $frequencies {
        foreach value [list $v $f] {
            if {![string is double -strict $value]} {
                error "not a number: $value"
            }
        }
        lappend points [list $v $f]
    }
    set points [lsort -real -index 0 $points]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a v0 f0
        lassign $b v1 f1
        if {$v1 == $v0} {
            error "repeated control point $v0"
        }
        if {($f0 - $target) * ($f1 - $target) <= 0 && $f1 != $f0} {
            return [expr {$v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        }
    }
    error "the curve does not reach $target between [lindex $points 0 0] and [lindex $points end 0]"
}

# slope df/dv between two control points no further apart than a width
proc tuning::local_slope {v0 f0 v1 f1 width} {
    foreach value [list $v0 $f0 $v1 $f1 $width] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    if {$v1 == $v0} {
        error "both points at $v0"
    }
    if {abs($v1 - $v0) > $width + 1e-12} {
        error "points [expr {abs($v1 - $v0)}] V apart, wider than $width V"
    }
    return [expr {($f1 - $f0) / ($v1 - $v0)}]
}
