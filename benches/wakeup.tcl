set root [pwd]
source [file join $root scripts sim.tcl]
source [file join $root scripts edges.tcl]

sim::require_signoff
set vdd $env(SIGNOFF_VDD)
set work $env(SIGNOFF_DIR)

# nodes this bench reads: the tank and the divider clock are bench nets on
# the vco's ports, the pump source drops are inner nodes of the pump
set tank_plus lp
set tank_minus ln
set clock ck
set pump_up_source xcp.sup
set pump_down_source xcp.sdn

# PD falls at 20 ns, FS high for 0.5 us after it, PRE for 2 us
set release 20e-9
set fs_end [expr {$release + 0.5e-6}]
set pre_end [expr {$release + 2.0e-6}]

# The pump run holds no VCO and takes long steps. The VCO run carries the
# tank to 1 us after the release, 0.5 us after FS ends and at least 0.3 us
# after the swing enters its band at every corner, so no run has to follow
# the tank for the whole sequence.
set vco_stop [expr {$release + 1.0e-6}]

# Final values come from settled runs with PD, FS and PRE low. The gate
# lines settle through 60 kOhm into about 47 pF (2.8 us) once FS ends, so
# the pump run goes on to 20 us, 6.9 time constants after FS, and its last
# 0.2 us give the final currents. An operating point with PD low failed at
# slow_cold. The vco's final swing comes from a run kicked at its operating
# point with PD low and the filter at the level PRE leaves, over its last
# 50 ns. That swing holds within 0.2% from 50 ns on, against a 400 ns run.
set pump_stop 20e-6
set pump_final_from [expr {$pump_stop - 0.2e-6}]
set final_stop 120e-9
set final_from 70e-9

# divider clock duty at VDD/2 over windows of 5 ns, within 45 to 55%
set duty_width 5e-9
set duty_low 0.45
set duty_high 0.55

# The clock buffer and its latch run on their own near 0.6 GHz at a duty
# near 50% before the tank starts, so a window counts only when the clock
# has as many rising edges as the tank, one either way for the window ends.
# Tank edges pass a tenth of the settled swing either side of zero, which
# the buffer's kick on a still tank does not reach.
set tank_hysteresis 0.1

set cpu 0.0

proc cpu_of {log} {
    global cpu
    set cpu [expr {$cpu + [sim::cpu_seconds $log]}]
}

proc edge {level at} {
    global vdd
    set start [expr {$level ? 0 : $vdd}]
    set end [expr {$level ? $vdd : 0}]
    return "pwl(0 $start $at $start [expr {$at + 100e-12}] $end)"
}

# the sequence, or PD, FS and PRE held low
proc controls {sequence} {
    global vdd release fs_end pre_end
    if {!$sequence} {
        return [list "vpds pds 0 0" "vfss fss 0 0" "vpres pres 0 0"]
    }
    set rise [expr {$release + 100e-12}]
    return [list \
        "vpds pds 0 pwl(0 $vdd $release $vdd $rise 0)" \
        "vfss fss 0 pwl(0 0 $release 0 $rise $vdd $fs_end $vdd [expr {$fs_end + 100e-12}] 0)" \
        "vpres pres 0 pwl(0 0 $release 0 $rise $vdd $pre_end $vdd [expr {$pre_end + 100e-12}] 0)"]
}

proc deck {name sequence body} {
    global env root vdd
    set dir [file join $::work $name]
    file mkdir $dir
    set lines [list "aster-lock wake-up, $name" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        "" "* supply, reference current from a bench pmos mirror" \
        "vdd vdd 0 $vdd" \
        "iref_src irefm 0 10u" \
        "xirefd irefm irefm vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1" \
        "xirefo iref irefm vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1" \
        "" "* sequence through kit buffers" \
        {*}[controls $sequence] \
        "xpdb pd pds vdd 0 sg13g2_buf_1" \
        "xfsb fs fss vdd 0 sg13g2_buf_1" \
        "xpreb pre pres vdd 0 sg13g2_buf_1" \
        "" "* blocks as in the analog top" \
        "xbias iref pd fs pre vbp vcp vbn vcn vbt vmid vddd vddb vdd 0 bias" \
        "xcp up upb dn dnb vf pre pd vmid vbp vcp vbn vcn vdd 0 cp" \
        "xlf vf vctrl pre vmid vdd 0 loop_filter"]
    lappend lines {*}$body ".end"
    set path [file join $dir run.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# pump: pfd held in reset by EN, its outputs steer both sources to the dumps
set pump_load [list \
    "vrefs refs 0 0" "rref refs ref 50" \
    "rdiv div 0 1k" \
    "vens ens 0 0" "ren ens en 1k" \
    "xpfd ref div en pd up upb dn dnb vdd vddd 0 pfd" \
    "rloadd vddd 0 100k" "rloadb vddb 0 100k"]
set pump [deck pump 1 [list {*}$pump_load \
    ".control" \
    "set num_threads=1" \
    "save v(vdd) v($pump_up_source) v($pump_down_source) v(vctrl)" \
    "tran 2n $pump_stop 0 2n" \
    "let iup = v(vdd) - v($pump_up_source)" \
    "let idn = v($pump_down_source)" \
    "let vc = v(vctrl)" \
    "set wr_singlescale" "set wr_vecnames" \
    "wrdata pump.txt iup idn vc" \
    "rusage time" \
    ".endc"]]

# vco: band code 2, the clock receiver and the first divider cell held in
# reset as the clock load
proc vco_load {} {
    global root
    return [list \
        ".include [file join $root spice tank_inductor.spice]" \
        "rup up 0 1k" "rupb upb vdd 1k" "rdn dn 0 1k" "rdnb dnb vdd 1k" \
        "rb0 band0 0 1k" "rb1 band1 vdd 1k" \
        "xvco vctrl band0 band1 pd vbt outp outn $::clock $::tank_plus $::tank_minus vdd vddb 0 vco" \
        "xtank $::tank_plus $::tank_minus tank_inductor" \
        "coutp outp 0 50f" "coutn outn 0 50f" \
        "rrst rst vddd 1k" "rp0 p0 0 1k" \
        "xrx $::clock ckr vddd 0 ckrx" "xcell1 ckr mod1 p0 ck1 mod0 rst vddd 0 div23" \
        "rmod1 mod1 vddd 1k" "cck1 ck1 0 10f" "cmod0 mod0 0 2f" \
        ".option reltol=1e-3 method=trap"]
}
cpu_of [sim::run $pump]

# pump table, and the control level that PRE holds just before it ends
set pump_table [sim::read_table [file join [file dirname $pump] pump.txt]]
set pump_time [sim::column $pump_table time]
set vpre [edges::time_average $pump_time [sim::column $pump_table vc] [expr {$pre_end - 0.1e-6}] $pre_end]

# tank and divider clock of a vco run
proc vco_control {stop} {
    global tank_plus tank_minus clock
    list ".control" \
        "set num_threads=1" \
        "save v($tank_plus) v($tank_minus) v($clock)" \
        "tran 20p $stop" \
        "let vt = v($tank_plus) - v($tank_minus)" \
        "let vck = v($clock)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata vco.txt vt vck" \
        "rusage time" \
        ".endc"
}

# The power-down operating point of this deck failed gmin and source
# stepping at sf_cold. Shunts of 10 GOhm on every node let it converge, and
# their 100 pA a volt is nothing beside the bias currents.
set vco [deck vco 1 [list {*}[vco_load] \
    ".ic v($tank_plus)=[expr {$vdd / 2 + 0.05}] v($tank_minus)=[expr {$vdd / 2 - 0.05}]" \
    ".option rshunt=1e10" \
    {*}[vco_control $vco_stop]]]
set vco_final [deck vco_final 0 [list {*}[vco_load] \
    ".ic v(vf)=$vpre v(vctrl)=$vpre v(xlf.plate)=$vpre" \
    "ikick $tank_plus $tank_minus pulse(0 2m 0 20p 20p 60p 1)" \
    {*}[vco_control $final_stop]]]
foreach deck [list $vco $vco_final] {
    cpu_of [sim::run $deck]
}

# pump sources within 5% of their final currents, read as degeneration drops
set t_pump $release
foreach name {iup idn} {
    set values [sim::column $pump_table $name]
    set final [edges::time_average $pump_time $values $pump_final_from $pump_stop]
    if {$final < 0.02} {
        error "pump source $name drops only $final V at the end of the run"
    }
    set t_pump [expr {max($t_pump, [edges::settle_time $pump_time $values $final 0.95 1.05])}]
}

# vco swing within 90% of its final value, from 10 ns windows
set final_table [sim::read_table [file join [file dirname $vco_final] vco.txt]]
set final_time [sim::column $final_table time]
lassign [edges::window_swing $final_time [sim::column $final_table vt] $final_from $final_stop 10e-9] ends swings
set final [expr {[tcl::mathop::+ {*}$swings] / [llength $swings]}]
set spread [expr {([tcl::mathfunc::max {*}$swings] - [tcl::mathfunc::min {*}$swings]) / $final}]
if {$final < 0.1} {
    error "vco swing of $final V at the end of the settled run"
}
if {$spread > 0.02} {
    error "vco swing still moves by [format %.1f [expr {$spread * 100}]]% at the end of the settled run"
}
set vco_table [sim::read_table [file join [file dirname $vco] vco.txt]]
set vco_time [sim::column $vco_table time]
lassign [edges::window_swing $vco_time [sim::column $vco_table vt] $release $vco_stop 10e-9] ends swings
set t_vco [edges::settle_time $ends $swings $final 0.9 1e9]
puts stderr [format "vco swing %.3f V settled, %.3f V at the end of the sequence run" $final [lindex $swings end]]

# divider clock duty from PD release, while the clock follows the tank
set threshold [expr {$vdd / 2}]
lassign [edges::window_duty $final_time [sim::column $final_table vck] $threshold $final_from $final_stop $duty_width] ends duties
set duty_final [expr {[tcl::mathop::+ {*}$duties] / [llength $duties]}]
set vck [sim::column $vco_table vck]
lassign [edges::window_duty $vco_time $vck $threshold $release $vco_stop $duty_width] ends duties
lassign [edges::window_rises $vco_time $vck $threshold $threshold $release $vco_stop $duty_width] - clock_rises
set level [expr {$final * $tank_hysteresis}]
lassign [edges::window_rises $vco_time [sim::column $vco_table vt] -$level $level $release $vco_stop $duty_width] - tank_rises
set usable [lmap duty $duties clock $clock_rises tank $tank_rises {
    expr {$tank > 0 && abs($clock - $tank) <= 1 && $duty >= $duty_low && $duty <= $duty_high}
}]
set alone [lmap clock $clock_rises tank $tank_rises {expr {$tank == 0 && $clock > 1 ? $clock : [continue]}}]
if {[llength $alone] > 0} {
    puts stderr [format "clock runs with the tank still in %d windows, at up to %.2f GHz" \
        [llength $alone] [expr {[tcl::mathfunc::max {*}$alone] / $duty_width / 1e9}]]
}
puts stderr [format "clock duty %.1f%% settled, %.1f%% at the end of the sequence run" \
    [expr {$duty_final * 100}] [expr {[lindex $duties end] * 100}]]

puts "t_pump_us = [format %.4f [expr {($t_pump - $release) * 1e6}]]"
puts "t_vco_us = [format %.4f [expr {($t_vco - $release) * 1e6}]]"
puts "swing_v = [format %.3f $final]"
puts "duty_cko_pct = [format %.2f [expr {[lindex $duties end] * 100}]]"
puts "cpu_s = [format %.1f $cpu]"
if {[catch {edges::band_entry $ends $usable 1 1} t_cko]} {
    puts stderr "wakeup: the divider clock does not follow the tank at a duty of 45 to 55% by the end of the run"
    exit 1
}
puts "t_cko_us = [format %.4f [expr {($t_cko - $release) * 1e6}]]"
puts "t_wake_us = [format %.4f [expr {(max($t_pump, $t_vco, $t_cko) - $release) * 1e6}]]"
