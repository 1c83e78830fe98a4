source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval crossed {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config corners/crossed.toml
    variable folder [file join $root build crossed]
    variable corners {ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot ff_low_hot sf_cold sf_hot fs_cold fs_hot}
    # each block's shortest bench; wakeup holds the bias, headers and filter
    variable benches {pfd_reset cp_match cp_noise div_ratio vco_tune pdcurrent wakeup}
    # corners run at once, and cores each
    variable together 3
    variable cores 2
}

# one signoff sim line of a row's verdict
proc crossed::parse_row {line} {
    # a row with no figure names no corner; its reason follows
    if {[regexp {^row ([a-z0-9_]+), not measured: (.+)$} $line -> name reason]} {
        return [list $name {not measured} {} {} {} {}]
    }
    set pattern {^row ([a-z0-9_]+), ([^:]+): (\S+) ?(\S*) \((.*)\) at (\S+)$}
    if {![regexp $pattern $line -> name status value unit limit where]} {
        error "row line not understood: $line"
    }
    if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
        error "row value is no number: $line"
    }
    list $name $status $value $unit $limit $where
}

# rows of one corner's signoff sim output, in order
proc crossed::rows {text corner} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match {row *} $line]} {
            continue
        }
        lassign [crossed::parse_row $line] name status value unit limit where
        if {$where ne $corner && $status ne "not measured"} {
            error "row $name read at $where, not at $corner"
        }
        lappend rows [list $name $status $value $unit $limit]
    }
    if {[llength $rows] == 0} {
        error "no rows in the output for $corner"
    }
    return $rows
}

proc crossed::output {corner} {
    variable folder
    file join $folder $corner.txt
}

# signoff sim at each corner, a few corners at once; returns the corners that failed
proc crossed::run {corners} {
    variable root
    variable config
    variable benches
    variable together
    variable cores
    variable folder
    file mkdir $folder
    set failed {}
    for {set i 0} {$i < [llength $corners]} {incr i $together} {
        set pipes {}
        foreach corner [lrange $corners $i [expr {$i + $together - 1}]] {
            set command [list signoff sim $config {*}$benches --corner $corner --samples 0 \
                --out [file join $folder $corner] -j $cores]
            set pipe [open |[list sh -c {cd "$1" || exit 1; shift; "$@" > "$0" 2>&1; status=$?; echo $status > "$0.status"; exit $status} \
                [crossed::output $corner] $root {*}$command] r]
            lappend pipes $corner $pipe
        }
        foreach {corner pipe} $pipes {
            if {[catch {close $pipe}]} {
                lappend failed $corner
            }
            puts stderr "$corner done"
        }
    }
    return $failed
}

# the table of rows against corners, as reStructuredText
proc crossed::table {corners} {
    set names {}
    set cells [dict create]
    set limits [dict create]
    set missed {}
    foreach corner $corners {
        set path [crossed::output $corner]
        if {![file exists $path]} {
            error "no output for $corner: $path"
        }
        foreach row [crossed::rows [sim::slurp $path] $corner] {
            lassign $row name status value unit limit
            if {$name ni $names} {
                lappend names $name
            }
            if {$status eq "not measured"} {
                dict set cells $name $corner {not measured}
                lappend missed "$name at $corner"
                continue
            }
            dict set limits $name "$limit [string trim $unit]"
            set text [format %.4g $value]
            if {![string match {met*} $status]} {
                append text " ($status)"
                lappend missed "$name at $corner"
            }
            dict set cells $name $corner $text
        }
    }
    set header [list Row Limit {*}$corners]
    set lines {}
    foreach name $names {
        set limit {}
        if {[dict exists $limits $name]} {
            set limit [string trim [dict get $limits $name]]
        }
        set line [list $name $limit]
        foreach corner $corners {
            if {[dict exists $cells $name $corner]} {
                lappend line [dict get $cells $name $corner]
            } else {
                lappend line {not run}
            }
        }
        lappend lines $line
    }
    list [crossed::grid $header $lines] $missed
}

# a grid table; every cell padded to its column
proc crossed::grid {header lines} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach line $lines {
        set i 0
        foreach cell $line {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule +
    set head +
    foreach width $widths {
        append rule [string repeat - [expr {$width + 2}]] +
        append head [string repeat = [expr {$width + 2}]] +
    }
    set out [list $rule [crossed::grid_line $header $widths] $head]
    foreach line $lines {
        lappend out [crossed::grid_line $line $widths] $rule
    }
    join $out \n
}

proc crossed::grid_line {cells widths} {
    set text |
    foreach cell $cells width $widths {
        append text " [format %-${width}s $cell] |"
    }
    return $text
}

proc crossed::write_doc {path corners failed {unfinished {}}} {
    variable config
    variable benches
    lassign [crossed::table $corners] grid missed
    set channel [open $path w]
    puts $channel ".. generated by scripts/crossed.tcl (make crossed); do not edit"
    puts $channel ""
    puts $channel "Crossed corners"
    puts $channel "==============="
    puts $channel ""
    puts $channel "Each block's shortest bench at the crossings of the specification's"
    puts $channel "process, supply, temperature and passive ranges, on the schematic."
    puts $channel "The corners are defined in $config. The runs were made with"
    puts $channel ""
    puts $channel "    signoff sim $config [join $benches] --corner CORNER --samples 0"
    puts $channel ""
    puts $channel "one corner a run. Each cell is the figure that signoff printed for the"
    puts $channel "row at that corner, with its verdict where the row was not met. div_ratio"
    puts $channel "picks the tank's common mode and swing by supply and temperature, so a"
    puts $channel "crossed corner at 1.20 V takes those of typ, and one at 1.08 V or 1.32 V"
    puts $channel "those of the locked corner at its supply and temperature."
    puts $channel ""
    puts $channel $grid
    puts $channel ""
    if {[llength $unfinished]} {
        puts $channel "No finished run of signoff sim stands at [join $unfinished {, }]."
        puts $channel ""
    }
    if {[llength $missed] == 0 && [llength $failed] == 0} {
        puts $channel "Every row was met at every crossed corner in the table."
    } else {
        if {[llength $missed]} {
            puts $channel "Not met: [join $missed {, }]."
        }
        if {[llength $failed]} {
            puts $channel "signoff sim exited with an error at [join $failed {, }]."
        }
    }
    close $channel
    list $missed $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set corners $crossed::corners
    if {[llength $argv] > 1} {
        set corners [lrange $argv 1 end]
    }
    switch -- [lindex $argv 0] {
        run {
            # the table step fails on these, after writing them down
            set failed [crossed::run $corners]
            if {[llength $failed]} {
                puts stderr "signoff sim failed at: $failed"
            }
        }
        table {
            # a corner whose run has not finished is listed, not tabled
            set ran {}
            set unfinished {}
            set erred {}
            foreach corner $corners {
                set status [crossed::output $corner].status
                if {![file exists $status]} {
                    lappend unfinished $corner
                    continue
                }
                lappend ran $corner
                if {[string trim [sim::slurp $status]] ne "0"} {
                    lappend erred $corner
                }
            }
            lassign [crossed::write_doc [file join $crossed::root doc crossed_corners.rst] \
                $ran $erred $unfinished] missed failed
            set failed [concat $failed $unfinished]
            puts "crossed corners: [llength $missed] rows missed, [llength $failed] runs failed"
            if {[llength $failed]} {
                exit 1
            }
        }
        default {
            puts stderr "usage: tclsh scripts/crossed.tcl run|table ?corner ...?"
            exit 2
        }
    }
}
