namespace eval oxide {}

# MOS devices of one subcircuit of a SPICE netlist and of the subcircuits
# that it instantiates, each as {name drain gate source bulk}, with node
# names in lower case; a device or node below an instance takes the
# instance path, as in xckbuf.xm1cp and xckbuf.net2
proc oxide::devices {text subckt} {
    set lines [oxide::joined $text]
    set bodies [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set bodies $name [list [lrange $words 2 end] {}]
            continue
        }
        if {$first eq ".ends"} {
            set name ""
            continue
        }
        if {$name ne "" && [string match x* $first]} {
            set body [dict get $bodies $name]
            lset body 1 end+1 $words
            dict set bodies $name $body
        }
    }
    set subckt [string tolower $subckt]
    if {![dict exists $bodies $subckt]} {
        error "no subcircuit $subckt in the netlist"
    }
    set devices [oxide::flatten $bodies $subckt {} "" 0]
    if {[llength $devices] == 0} {
        error "subcircuit $subckt holds no MOS device"
    }
    return $devices
}

# kit devices that are leaves; any other instance must be defined
set oxide::leaves {cap_cmim cap_rfcmim cparasitic rppd rsil rhigh}

proc oxide::flatten {bodies subckt map prefix depth} {
    if {$depth > 20} {
        error "subcircuit $subckt nests too deep"
    }
    lassign [dict get $bodies $subckt] ports instances
    set devices {}
    foreach words $instances {
        set model ""
        for {set i [expr {[llength $words] - 1}]} {$i > 0} {incr i -1} {
            if {[string first = [lindex $words $i]] < 0} {
                set model [lindex $words $i]
                break
            }
        }
        set nodes [lrange $words 1 [expr {$i - 1}]]
        set outer {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend outer [dict get $map $node]
            } else {
                lappend outer $prefix$node
            }
        }
        set name $prefix[lindex $words 0]
        if {[regexp {^sg13_(lv|hv)_(n|p)mos$} $model]} {
            if {[llength $outer] != 4} {
                error "MOS device $name has [llength $outer] nodes"
            }
            lappend devices [list $name {*}$outer]
        } elseif {[dict exists $bodies $model]} {
            set inner [lindex [dict get $bodies $model] 0]
            if {[llength $inner] != [llength $outer]} {
                error "instance $name has [llength $outer] nodes for [llength $inner] ports of $model"
            }
            set child [dict create]
            foreach port $inner node $outer {
                dict set child $port $node
            }
            lappend devices {*}[oxide::flatten $bodies $model $child $name. [expr {$depth + 1}]]
        } elseif {[string match sg13_* $model] || $model in $::oxide::leaves} {
            continue
        } else {
            error "no subcircuit $model in the netlist for instance $name"
        }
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
