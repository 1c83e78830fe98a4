package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts sim.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test table-known {a wrdata table reads into named columns} -body {
    set table [sim::read_table [file join $cases table_good.txt]]
    list [dict keys $table] [lindex [sim::column $table v(div)] 2]
} -result {{time v(ref) v(div)} 1.2}

test table-missing {a missing file fails} -body {
    sim::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no data file*}

test table-garbled {a value that is no number fails} -body {
    sim::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {line 3 of * is not a number}

test table-ragged {a short row fails} -body {
    sim::read_table [file join $cases table_ragged.txt]
} -returnCodes error -match glob -result {line 4 of * has 2 values for 3 columns}

test table-headless {a table with no names fails} -body {
    sim::read_table [file join $cases table_headless.txt]
} -returnCodes error -match glob -result {header of * holds a number*}

test column-absent {asking for a column that is not there fails} -body {
    sim::column {time {0 1}} v(x)
} -returnCodes error -match glob -result {no column v(x)*}

test run-error {a deck that ngspice rejects fails} -body {
    set dir [makeDirectory simrun]
    set deck [file join $dir bad.sp]
    set channel [open $deck w]
    puts $channel "bad deck\nr1 a 0 1k\nxq a b nosuchsubckt\n.control\nop\n.endc\n.end"
    close $channel
    sim::run $deck
} -returnCodes error -match glob -result {ngspice failed*}

test run-good {a deck that runs returns its log} -body {
    set dir [makeDirectory simrun2]
    set deck [file join $dir good.sp]
    set channel [open $deck w]
    puts $channel "good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end"
    close $channel
    regexp {v\(a\) = 1\.0+e\+00} [sim::run $deck]
} -result 1

test run-all-order {logs come back in the order of the decks} -body {
    set dir [makeDirectory simrun3]
    set decks {}
    foreach value {2 3} {
        file mkdir [file join $dir d$value]
        set deck [file join $dir d$value run.sp]
        set channel [open $deck w]
        puts $channel "deck $value\nv1 a 0 $value\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end"
        close $channel
        lappend decks $deck
    }
    set logs [sim::run_all $decks]
    list [regexp {v\(a\) = 2\.0+e\+00} [lindex $logs 0]] [regexp {v\(a\) = 3\.0+e\+00} [lindex $logs 1]]
} -result {1 1}

test run-all-one-bad {one failing deck among good ones fails the set} -body {
    set dir [makeDirectory simrun4]
    set decks {}
    foreach {name model} {good {r1 a 0 1k} bad {xq a b nosuchsubckt}} {
        file mkdir [file join $dir $name]
        set deck [file join $dir $name run.sp]
        set channel [open $deck w]
        puts $channel "deck\nv1 a 0 1\n$model\n.control\nop\n.endc\n.end"
        close $channel
        lappend decks $deck
    }
    sim::run_all $decks
} -returnCodes error -match glob -result {ngspice failed on */bad/run.sp*}

test log-mended {a singular matrix mended by gmin stepping passes} -body {
    sim::check_log deck log "Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result {}

test log-op-failed {an operating point that no stepping finds fails} -body {
    sim::check_log deck log "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
} -returnCodes error -match glob -result {ngspice failed on deck: *gmin stepping failed*}

test log-timestep {a time step that collapses fails} -body {
    sim::check_log deck log "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
} -returnCodes error -match glob -result {ngspice failed on deck: *Timestep too small*}

set reversal {Error: time reversal (2.74974e-07->2.749672629e-07) in Icarus Shim VPI!}
set reversal_pattern {^Error: time reversal \([0-9.eE+-]+->[0-9.eE+-]+\) in Icarus Shim VPI!$}

test log-reversal {a co-simulation time reversal fails unless the caller checks it} -body {
    sim::check_log deck log "$reversal\n"
} -returnCodes error -match glob -result {ngspice failed on deck: Error: time reversal*}

test log-reversal-tolerated {a tolerated line passes} -body {
    sim::check_log deck log "$reversal\nNote: done\n" [list $reversal_pattern]
} -result {}

test log-reversal-other {a tolerated line leaves other errors failing, in either order} -body {
    list [catch {sim::check_log deck log "$reversal\nError: no such vector v(x)\n" [list $reversal_pattern]}] \
        [catch {sim::check_log deck log "Error: no such vector v(x)\n$reversal\n" [list $reversal_pattern]}]
} -result {1 1}

test log-image {a co-simulation image that Icarus cannot open fails} -body {
    sim::check_log deck log "/work/x/aster_lock_mash.vvp: Unable to open input file.\n"
} -returnCodes error -match glob -result {ngspice failed on deck: /work/x/aster_lock_mash.vvp: Unable to open input file.*}

test cpu-known {the child line gives the CPU, user and system added} -body {
    sim::cpu_seconds "x\ncpu times:\n0m0.010000s 0m0.020000s\n1m2.500000s 0m0.500000s\n"
} -result 63.0

test cpu-run {a run that burns a second of CPU reads at least that} -body {
    set dir [makeDirectory simrun5]
    set channel [open [file join $dir burn.py] w]
    puts $channel "import time\nstart = time.process_time()\nwhile time.process_time() - start < 1.0:\n    pass"
    close $channel
    set deck [file join $dir burn.sp]
    set channel [open $deck w]
    puts $channel "burn\nv1 a 0 1\nr1 a 0 1k\n.control\nshell python3 burn.py\nop\n.endc\n.end"
    close $channel
    set seconds [sim::cpu_seconds [sim::run $deck]]
    expr {$seconds >= 1.0 && $seconds < 3.0}
} -result 1

test cpu-missing {a log with no cpu times fails} -body {
    sim::cpu_seconds "Total analysis time (seconds) = 12.5\n"
} -returnCodes error -result {no cpu times in the ngspice log}

test cpu-garbled {a cpu time in another form fails} -body {
    sim::cpu_seconds "cpu times:\n0m0.01s 0m0.02s\n1h2s 0m0.5s\n"
} -returnCodes error -result {cpu time not understood: 1h2s}

cleanupTests
