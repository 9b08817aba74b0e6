# Phase-step DNL of the line with the control found by a secant search

source [file join [file dirname [info script]] measure.tcl]

set root [pwd]
set folder [measure::setting SIGNOFF_DIR]
set header [measure::setting SIGNOFF_HEADER]
set netlist [measure::setting SIGNOFF_NETLIST]
set supply [measure::number SIGNOFF_VDD]
set frequency 400e6
set period [expr {1.0 / $frequency}]
# Run lengths in periods; a search run reads only its last S to E delay
set periods 8
set search_periods 6
set accuracy [expr {[info exists env(SIGNOFF_ACCURACY)] && $env(SIGNOFF_ACCURACY) == 1}]
set taps {}
for {set k 0} {$k < 32} {incr k} {lappend taps $k}

# Write and run one deck at a held control
proc simulate {name control step all_taps} {
    global root folder header netlist supply period periods search_periods taps
    set length [expr {$all_taps ? $periods : $search_periods}]
    set vectors [list v(s_p) v(s_n) v(g16_p) v(g16_n) v(e_p) v(e_n)]
    if {$all_taps} {
        foreach k $taps {lappend vectors v(ph_p$k) v(ph_n$k)}
    }
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "Line delay at control $control"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle ".param control=$control period=$period"
    puts $handle ".include [file join $root cells delay_line.sp]"
    puts $handle ".include [file join $root benches selector_input_load.sp]"
    puts $handle ".include [file join $root benches dnl_line.sp]"
    puts $handle ".tran $step [expr {$length * $period}] 0 $step"
    puts $handle ".control"
    puts $handle "set wr_singlescale"
    puts $handle "set wr_vecnames"
    puts $handle "save [join $vectors]"
    puts $handle "run"
    puts $handle "rusage time"
    puts $handle "wrdata [file join $folder $name.dat] [join $vectors]"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    puts "dnl_search: $name at control [format %.5f $control] V"
    if {[catch {exec ngspice -b $deck > [file join $folder $name.log] 2>@1} message]} {
        error "dnl_search: ngspice failed on $name: $message"
    }
    return [measure::read_table [file join $folder $name.dat]]
}

proc edges_of {table positive negative} {
    set times [measure::column $table time]
    set diff [measure::difference [measure::column $table $positive] [measure::column $table $negative]]
    return [measure::crossings $times $diff 0.0 rise]
}

# Delay from S to E of the last edge through the line, followed through tap 16
proc line_delay {table} {
    global period
    set times [measure::column $table time]
    set chain [list [edges_of $table v(s_p) v(s_n)] [edges_of $table v(g16_p) v(g16_n)] \
        [edges_of $table v(e_p) v(e_n)]]
    set figures [measure::lock_figures $chain $period 0 [lindex $times end] 1e-12 2]
    return [expr {[dict get $figures delay_periods] * $period}]
}

# The 33 tap edges of the last whole period, from tap 31 of the edge before
#
# S and E pass one more buffer than the taps, so the chain starts at tap 31 one period back.
# Each tap's edge is the first after the previous tap's, since the edge launched one period
# earlier reaches tap k before this one reaches tap k - 1.
proc tap_edges {table} {
    global period
    set times [measure::column $table time]
    set start {}
    foreach edge [edges_of $table v(ph_p31) v(ph_n31)] {
        if {$edge < [lindex $times end] - 1.2 * $period} {set start $edge}
    }
    if {$start eq ""} {
        error "dnl_search: no edge at tap 31 a period before the end of the run"
    }
    set edges [list $start]
    set previous $start
    for {set k 0} {$k < 32} {incr k} {
        set found {}
        foreach edge [edges_of $table v(ph_p$k) v(ph_n$k)] {
            if {$edge > $previous} {set found $edge; break}
        }
        if {$found eq ""} {
            error "dnl_search: tap $k has no edge after [format %.4g $previous]"
        }
        lappend edges $found
        set previous $found
    }
    return $edges
}

set step [expr {$period / 125}]
set limit [expr {$supply - 0.6}]

# Search the control for D = T at one maximum step
proc search_control {tag step x0 x1} {
    global limit
    set f0 [expr {[line_delay [simulate ${tag}0 $x0 $step 0]] - $::period}]
    set f1 [expr {[line_delay [simulate ${tag}1 $x1 $step 0]] - $::period}]
    set iteration 1
    while {abs($f1) > 0.5e-12} {
        incr iteration
        if {$iteration > 8} {
            error "dnl_search: no control found for D = T after 8 runs (last error [expr {$f1 * 1e12}] ps)"
        }
        set x2 [measure::secant_next $x0 $f0 $x1 $f1]
        set x2 [expr {max(-$limit, min($limit, $x2))}]
        set x0 $x1
        set f0 $f1
        set x1 $x2
        set f1 [expr {[line_delay [simulate $tag$iteration $x1 $step 0]] - $::period}]
        puts [format "dnl_search: control %.5f V gives D - T = %.3f ps" $x1 [expr {$f1 * 1e12}]]
    }
    return $x1
}

# Find the control and the step delays there
# The search starts from two controls on either side of the typical corner's lock point
# (-0.34 V in the held-control tuning run TUNE-1), so that the secant brackets it on the
# curved slow side of the tuning curve rather than approaching from the flat fast side.
set control [search_control search $step -0.3 -0.4]
set result [measure::dnl [tap_edges [simulate final $control $step 1]]]

# Repeat the search and the steps with a 2 ps step
# The search locks on the simulated waveforms, as the loop does, so the error that the coarse
# step builds up along the line shows as a control offset; only what is left in the steps counts.
if {$accuracy} {
    set fine_step 2e-12
    set fine_control [search_control fine $fine_step $control [expr {$control + 0.005}]]
    set fine [measure::dnl [tap_edges [simulate fine_final $fine_control $fine_step 1]]]
    set worst 0.0
    foreach coarse_tap_step [dict get $result steps] fine_tap_step [dict get $fine steps] {
        set worst [expr {max($worst, abs($coarse_tap_step - $fine_tap_step))}]
    }
    puts [format "accuracy_step_ps = %.3f" [expr {$step * 1e12}]]
    puts [format "accuracy_reference_step_ps = %.3f" [expr {$fine_step * 1e12}]]
    puts [format "accuracy_control_offset_mv = %.3f" [expr {($control - $fine_control) * 1e3}]]
    puts [format "accuracy_worst_step_ps = %.4f" [expr {$worst * 1e12}]]
    puts [format "accuracy_worst_step_lsb = %.5f" [expr {$worst / [dict get $fine mean]}]]
    puts [format "accuracy_dnl_difference_lsb = %.5f" [expr {[dict get $result dnl] - [dict get $fine dnl]}]]
}

# Report the steps
set index 0
foreach tap_step [dict get $result steps] {
    puts [format "dnl_search: step %2d %.3f ps" $index [expr {$tap_step * 1e12}]]
    incr index
}
puts [format "control_v = %.5f" $control]
puts [format "mean_step_ps = %.4f" [expr {[dict get $result mean] * 1e12}]]
puts [format "dnl_lsb = %.5f" [dict get $result dnl]]
