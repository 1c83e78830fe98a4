package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts crossed.tcl]

set good "cp_match x: mismatch_pct=0.2\nrow pump_mismatch, met on the schematic: 0.2465 % (at most 3) at ss_bcs_cold\nrow pfd_reset_pulse, missed on the schematic: 412.5 ps (at least 150, at most 350) at ss_bcs_cold\nrow divider_ratio, met on the schematic: 0 (at most 0) at ss_bcs_cold\nNot a sign-off.\n"

test row-known {a row line gives name, verdict, value, unit and limit} -body {
    crossed::parse_row {row pump_mismatch, met on the schematic: 0.2465 % (at most 3) at ss_bcs_cold}
} -result {pump_mismatch {met on the schematic} 0.2465 % {at most 3} ss_bcs_cold}

test row-unitless {a row with no unit reads} -body {
    lrange [crossed::parse_row {row divider_ratio, met on the schematic: 0 (at most 0) at fs_hot}] 2 3
} -result {0 {}}

test row-garbled {a row line in another form fails} -body {
    crossed::parse_row {row pump_mismatch met 0.2465 % at ss_bcs_cold}
} -returnCodes error -match glob -result {row line not understood*}

test row-nan {a value that is no number fails} -body {
    crossed::parse_row {row pump_mismatch, met on the schematic: nan % (at most 3) at ss_bcs_cold}
} -returnCodes error -match glob -result {row value is no number*}

test row-unmeasured {a row with no figure reads as not measured} -body {
    crossed::parse_row {row pd_current, not measured: 1 of 1 runs gave no value: at fs_cold, the deck failed}
} -result {pd_current {not measured} {} {} {} {}}

test table-unmeasured {a row not measured at one corner is listed and marked there} -setup {
    set crossed::folder [makeDirectory crossedruns3]
    makeFile "row pd_current, met on the schematic: 0.35 uA (at most 5) at ss_bcs_hot\n" ss_bcs_hot.txt $crossed::folder
    makeFile "row pd_current, not measured: 1 of 1 runs gave no value\n" fs_cold.txt $crossed::folder
} -body {
    set result [crossed::table {ss_bcs_hot fs_cold}]
    list [lindex $result 1] [regexp {\| 0.35 +\| not measured \|} [lindex $result 0]]
} -result {{{pd_current at fs_cold}} 1}

test rows-order {rows come in the order printed} -body {
    lmap row [crossed::rows $good ss_bcs_cold] {lindex $row 0}
} -result {pump_mismatch pfd_reset_pulse divider_ratio}

test rows-corner {a row read at another corner fails} -body {
    crossed::rows $good fs_hot
} -returnCodes error -result {row pump_mismatch read at ss_bcs_cold, not at fs_hot}

test rows-empty {output with no rows fails} -body {
    crossed::rows "SIGNOFF ERROR: no such bench\n" fs_hot
} -returnCodes error -result {no rows in the output for fs_hot}

test table-missed {a missed row is marked at its corner and listed, in either corner order} -setup {
    set crossed::folder [makeDirectory crossedruns]
    makeFile $good ss_bcs_cold.txt $crossed::folder
    makeFile [string map {ss_bcs_cold fs_hot 412.5 300.0 missed met} $good] fs_hot.txt $crossed::folder
} -body {
    set first [crossed::table {ss_bcs_cold fs_hot}]
    set second [crossed::table {fs_hot ss_bcs_cold}]
    list [lindex $first 1] [lindex $second 1] \
        [regexp {\| 412.5 \(missed on the schematic\) +\| 300 +\|} [lindex $first 0]] \
        [regexp {\| 300 +\| 412.5 \(missed on the schematic\) +\|} [lindex $second 0]]
} -result {{{pfd_reset_pulse at ss_bcs_cold}} {{pfd_reset_pulse at ss_bcs_cold}} 1 1}

test table-absent {a corner with no output fails} -setup {
    set crossed::folder [makeDirectory crossedruns2]
} -body {
    crossed::table {ss_bcs_cold}
} -returnCodes error -match glob -result {no output for ss_bcs_cold*}

test grid-shape {every line of the grid is as wide as its rule} -body {
    set lines [split [crossed::grid {Row Limit a} {{x {at most 3} 1.5} {longer_name {} 2}}] \n]
    lsort -unique [lmap line $lines {string length $line}]
} -result 33

cleanupTests
