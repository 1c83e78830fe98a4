namespace eval snapshot {}

# ngspice ASCII raw file (set filetype=ascii, write FILE all) as a dict:
# names (in order), types (name -> type) and columns (name -> values)
proc snapshot::read_raw {path} {
    if {![file exists $path]} {
        error "no raw file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set at [string first "\nValues:\n" $text]
    if {$at < 0} {
        error "$path has no Values section (binary or cut short?)"
    }
    set header [string range $text 0 $at]
    set body [string range $text [expr {$at + 9}] end]
    if {![regexp {No\. Variables:\s*(\d+)} $header -> count]
            || ![regexp {No\. Points:\s*(\d+)} $header -> points]} {
        error "$path lacks its variable or point count"
    }
    set listing [string range $header [string first "Variables:\n" $header] end]
    set names {}
    set types {}
    foreach line [lrange [split $listing \n] 1 end] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]} {
            error "$path: variable line '[string trim $line]' is not index, name and type"
        }
        lassign $line index name type
        if {$index != [llength $names]} {
            error "$path: variable $name has index $index, expected [llength $names]"
        }
        lappend names $name
        dict set types $name $type
    }
    if {[llength $names] != $count} {
        error "$path lists [llength $names] variables, its header says $count"
    }
    set words [regexp -all -inline {\S+} $body]
    if {[llength $words] != $points * ($count + 1)} {
        error "$path holds [llength $words] words for $points points of $count variables"
    }
    set columns {}
    foreach name $names {
        dict set columns $name {}
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $words $position] != $point} {
            error "$path: point $point is numbered '[lindex $words $position]'"
        }
        incr position
        foreach name $names {
            set value [lindex $words $position]
            # nan and inf pass string is double
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path: point $point of $name is '$value', not a number"
            }
            dict lappend columns $name $value
            incr position
        }
    }
    if {$points < 2} {
        error "$path holds fewer than two points"
    }
    return [dict create names $names types $types columns $columns]
}

proc snapshot::column {raw name} {
    if {![dict exists $raw columns $name]} {
        error "no vector $name in the snapshot"
    }
    dict get $raw columns $name
}

# first time at which v(plus) - v(minus) rises through zero, as
# {index fraction time}: the state lies between points index and index + 1
proc snapshot::crossing {raw plus minus} {
    set times [snapshot::column $raw time]
    set a [snapshot::column $raw v($plus)]
    set b [snapshot::column $raw v($minus)]
    set previous ""
    for {set i 0} {$i < [llength $times]} {incr i} {
        set difference [expr {[lindex $a $i] - [lindex $b $i]}]
        if {$previous ne "" && $previous < 0 && $difference >= 0} {
            set fraction [expr {-$previous / ($difference - $previous)}]
            set t0 [lindex $times [expr {$i - 1}]]
            set time [expr {$t0 + $fraction * ([lindex $times $i] - $t0)}]
            return [list [expr {$i - 1}] $fraction $time]
        }
        set previous $difference
    }
    error "v($plus) - v($minus) never rises through zero in the snapshot"
}

# level of every circuit node at the instant where the voltage across the
# tank inductor (plus to its inner node minus) rises through zero, as a dict
# node -> volts. There the inductor current peaks and equals the drop across
# its series resistor. The inner node is left out: forced as well, it let the
# operating point start the inductor with no current and the tank from about
# 60 mV. Device-internal nodes (with #) are left to the operating point too.
proc snapshot::state {raw plus minus} {
    lassign [snapshot::crossing $raw $plus $minus] index fraction
    set state {}
    foreach name [dict get $raw names] {
        if {[dict get $raw types $name] ne "voltage" || [string first # $name] >= 0} continue
        if {![regexp {^v\((.+)\)$} $name -> node]} {
            error "voltage vector $name is not named v(node)"
        }
        if {$node eq $minus} continue
        set values [snapshot::column $raw $name]
        set v0 [lindex $values $index]
        dict set state $node [expr {$v0 + $fraction * ([lindex $values [expr {$index + 1}]] - $v0)}]
    }
    return $state
}

# the same state with the given nodes moved by one step, which keeps the
# differences between them
proc snapshot::shift {state nodes step} {
    snapshot::assign $state $nodes $step 1
}

# the same state with the given nodes set to one level, which drops the
# charge still moving between them when the snapshot was taken
proc snapshot::level {state nodes level} {
    snapshot::assign $state $nodes $level 0
}

proc snapshot::assign {state nodes value relative} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    foreach node $nodes {
        if {![dict exists $state $node]} {
            error "no node $node in the snapshot"
        }
        set base [expr {$relative ? [dict get $state $node] : 0.0}]
        dict set state $node [expr {$base + $value}]
    }
    return $state
}

proc snapshot::ic_lines {state} {
    set lines {}
    dict for {node level} $state {
        lappend lines [format ".ic v(%s)=%.7g" $node $level]
    }
    return $lines
}

# inner nodes (instance.1, behind the plate resistance) of the MIM
# capacitors of a subcircuit whose upper plate sits on one of the nets
proc snapshot::cap_nodes {netlist subckt nets} {
    set wanted [lmap net $nets {string tolower $net}]
    set inside 0
    set found 0
    set nodes {}
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $subckt]}]
            set found [expr {$found || $inside}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [llength $words] >= 4 && [lindex $words 3] eq "cap_cmim"
                && [lindex $words 1] in $wanted} {
            lappend nodes [lindex $words 0].1
        }
    }
    if {!$found} {
        error "no subcircuit $subckt in the netlist"
    }
    return $nodes
}
