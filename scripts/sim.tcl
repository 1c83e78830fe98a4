namespace eval sim {}

# run decks at once, each in its own folder; returns their logs in order
# tolerated: patterns of log lines that the caller checks another way
proc sim::run_all {decks {tolerated {}}} {
    set pipes {}
    foreach deck $decks {
        set dir [file dirname [file normalize $deck]]
        set log [file rootname [file normalize $deck]].log
        # the shell's times builtin gives the run's CPU, which ngspice's
        # own "Total analysis time" does not (it is elapsed time)
        set command {cd "$1" || exit 1; ngspice -b "$2" > "$3" 2>&1; status=$?; echo "cpu times:" >> "$3"; times >> "$3"; exit $status}
        lappend pipes [open |[list sh -c $command sh $dir [file tail $deck] $log] r]
    }
    set failures {}
    foreach pipe $pipes {
        lappend failures [catch {close $pipe} message] $message
    }
    set logs {}
    foreach deck $decks {failed message} $failures {
        set log [file rootname [file normalize $deck]].log
        if {![file exists $log]} {
            error "ngspice left no log for $deck: $message"
        }
        set text [sim::slurp $log]
        sim::check_log $deck $log $text $tolerated
        if {$failed} {
            error "ngspice exited abnormally on $deck: $message (see $log)"
        }
        lappend logs $text
    }
    return $logs
}

# user and system CPU of the ngspice run whose log this is
proc sim::cpu_seconds {log} {
    if {![regexp {cpu times:\n\S+ \S+\n(\S+) (\S+)\n} $log -> user system]} {
        error "no cpu times in the ngspice log"
    }
    set total 0.0
    foreach field [list $user $system] {
        if {![regexp {^([0-9]+)m([0-9]+(?:\.[0-9]*)?)s$} $field -> minutes seconds]} {
            error "cpu time not understood: $field"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

proc sim::run {deck} {
    lindex [sim::run_all [list $deck]] 0
}

# a singular matrix that gmin stepping then mends is no failure
proc sim::check_log {deck log text {tolerated {}}} {
    foreach pattern {
        {(?n)^\s*Error[: ].*$}
        {(?n)^.*[Tt]imestep too small.*$}
        {(?n)^.*simulation\(s\) aborted.*$}
        {(?n)^.*gmin stepping failed.*$}
        {(?n)^.*source stepping failed.*$}
        {(?n)^.*could not find a valid modelname.*$}
        {(?n)^.*Unable to open input file.*$}
    } {
        foreach line [regexp -all -inline $pattern $text] {
            set known 0
            foreach allowed $tolerated {
                if {[regexp $allowed [string trim $line]]} {
                    set known 1
                }
            }
            if {!$known} {
                error "ngspice failed on $deck: [string trim $line] (see $log)"
            }
        }
    }
}

# a command bench needs the run folder, header and netlist that signoff makes
proc sim::require_signoff {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            puts stderr "$name is not set: run this bench through signoff"
            exit 2
        }
    }
}

proc sim::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# table written by wrdata with wr_singlescale and wr_vecnames
proc sim::read_table {path} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    gets $channel header
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $channel
        error "no column names in $path"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            close $channel
            error "header of $path holds a number, not names"
        }
        set columns($name) {}
    }
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        if {[string trim $line] eq ""} continue
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            close $channel
            error "line $row of $path has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            # nan and inf pass string is double
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                close $channel
                error "line $row of $path: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }
    close $channel
    if {$row < 3} {
        error "$path holds fewer than two rows"
    }
    set table {}
    foreach name $names {
        dict set table $name $columns($name)
    }
    return $table
}

proc sim::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}
