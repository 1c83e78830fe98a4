namespace eval oxide {}

# MOS devices of one subcircuit of a SPICE netlist, each as
# {name drain gate source bulk}, with node names in lower case
proc oxide::devices {text subckt} {
    set lines [oxide::joined $text]
    set inside 0
    set found 0
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $subckt]}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} continue
        set model [lindex $words 5]
        if {[regexp {^sg13_(lv|hv)_(n|p)mos$} $model]} {
            lappend devices [lrange $words 0 4]
        }
    }
    if {$found == 0} {
        error "no subcircuit $subckt in the netlist"
    }
    if {[llength $devices] == 0} {
        error "subcircuit $subckt holds no MOS device"
    }
    return $devices
}

# port names of a subcircuit, in lower case
proc oxide::ports {text subckt} {
    foreach line [oxide::joined $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $subckt]} {
            return [lrange $words 2 end]
        }
    }
    error "no subcircuit $subckt in the netlist"
}

# netlist lines with continuations joined and comments dropped
proc oxide::joined {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {\**} [string trimleft $line]]} continue
        if {[string match {+*} [string trimleft $line]] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# vector name of each device node for one instance of the subcircuit:
# ports take the instance's nodes, inner nodes the instance prefix, and
# ground is 0
proc oxide::probes {ports nodes instance devices} {
    if {[llength $ports] != [llength $nodes]} {
        error "[llength $nodes] instance nodes for [llength $ports] ports"
    }
    set outer [dict create]
    foreach port $ports node $nodes {
        dict set outer [string tolower $port] [string tolower $node]
    }
    set probes [dict create]
    foreach device $devices {
        foreach node [lrange $device 1 4] {
            if {[dict exists $outer $node]} {
                set top [dict get $outer $node]
            } else {
                set top [string tolower $instance].$node
            }
            dict set probes $node [expr {$top in {0 gnd} ? "0" : "v($top)"}]
        }
    }
    return $probes
}

# largest |Vgs|, |Vgd| and |Vgb| of any device over the samples of a
# table inside a window, as {volts device pair time}
proc oxide::worst {table devices probes from to} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set times [oxide::vector $table time]
    set inside {}
    set index 0
    foreach t $times {
        if {$t >= $from && $t <= $to} {
            lappend inside $index
        }
        incr index
    }
    if {[llength $inside] < 2} {
        error "fewer than two samples between $from and $to"
    }
    set best ""
    foreach device $devices {
        lassign $device name drain gate source bulk
        set g [oxide::node_values $table $probes $gate]
        foreach other [list $source $drain $bulk] pair {gs gd gb} {
            if {$other eq $gate} continue
            set v [oxide::node_values $table $probes $other]
            foreach i $inside {
                set across [expr {abs([lindex $g $i] - [lindex $v $i])}]
                if {$best eq "" || $across > [lindex $best 0]} {
                    set best [list $across $name $pair [lindex $times $i]]
                }
            }
        }
    }
    return $best
}

proc oxide::vector {table name} {
    if {![dict exists $table $name]} {
        error "no vector $name in the table"
    }
    dict get $table $name
}

proc oxide::node_values {table probes node} {
    if {![dict exists $probes $node]} {
        error "no probe for node $node"
    }
    set name [dict get $probes $node]
    if {$name eq "0"} {
        return [lrepeat [llength [dict get $table time]] 0.0]
    }
    oxide::vector $table $name
}
