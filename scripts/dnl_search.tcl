# Phase-step DNL of the line with the control found by a bracketing search

source [file join [file dirname [info script]] measure.tcl]

set root [pwd]
set folder [measure::setting SIGNOFF_DIR]
set header [measure::setting SIGNOFF_HEADER]
set netlist [measure::setting SIGNOFF_NETLIST]
set supply [measure::number SIGNOFF_VDD]
set frequency 400e6
set period [expr {1.0 / $frequency}]
set accuracy [expr {[info exists env(SIGNOFF_ACCURACY)] && $env(SIGNOFF_ACCURACY) == 1}]
set taps {}
for {set k 0} {$k < 32} {incr k} {lappend taps $k}

# Search settings
# Every run saves the taps, and the run that meets the tolerance gives the steps. Seven periods
# leave the steps of its last whole period within 0.2 ps of a 16-period run's, with D held on
# the edge that starts that period (line_error); six leave 0.34 ps.
set periods 7
set tolerance 0.5e-12
set most_runs 8
# Interpolate in exp(-control / 0.21 V), in which D is near linear: exponential fits to the
# search runs of the tt mismatch samples gave 0.20 to 0.23 V.
set scale 0.21

# Write and run one deck at a held control
proc simulate {name control step} {
    global root folder header netlist period periods taps
    set vectors [list v(s_p) v(s_n) v(g16_p) v(g16_n) v(e_p) v(e_n)]
    foreach k $taps {lappend vectors v(ph_p$k) v(ph_n$k)}
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "Line delay at control $control"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle ".param control=$control period=$period"
    puts $handle ".include [file join $root cells delay_line.sp]"
    puts $handle ".include [file join $root benches selector_input_load.sp]"
    puts $handle ".include [file join $root benches dnl_line.sp]"
    puts $handle ".tran $step [expr {$periods * $period}] 0 $step"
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

# Edge at tap 31 that starts the last whole period
proc period_start {table} {
    global period
    set times [measure::column $table time]
    set start {}
    foreach edge [edges_of $table v(ph_p31) v(ph_n31)] {
        if {$edge < [lindex $times end] - 1.2 * $period} {set start $edge}
    }
    if {$start eq ""} {
        error "dnl_search: no edge at tap 31 a period before the end of the run"
    }
    return $start
}

# D - T of the edge that passes tap 31 at start, followed from S through tap 16 to E
#
# Hold D on this edge, not on the last one. The step from tap 31 to tap 0 follows this edge's
# delay, and the bias still settles at the end of a run, the line slowing by 1 ps a period.
proc line_error {table start} {
    global period
    set times [measure::column $table time]
    set chain [list [edges_of $table v(s_p) v(s_n)] [edges_of $table v(g16_p) v(g16_n)] \
        [edges_of $table v(e_p) v(e_n)]]
    set figures [measure::lock_figures $chain $period 0 [lindex $times end] 1e-12 2]
    foreach delay_error [dict get $figures errors] arrival [dict get $figures cycle_times] {
        if {$arrival > $start} {
            return $delay_error
        }
    }
    error "dnl_search: no edge reaches E after tap 31 at [format %.4g $start] s"
}

# The 33 tap edges of the last whole period, from tap 31 of the edge before
#
# S and E pass one more buffer than the taps, so the chain starts at tap 31 one period back.
# Each tap's edge is the first after the previous tap's, since the edge launched one period
# earlier reaches tap k before this one reaches tap k - 1.
proc tap_edges {table} {
    set start [period_start $table]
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

# Run one control and keep its table
proc search_run {name control step} {
    set table [simulate $name $control $step]
    set delay_error [line_error $table [period_start $table]]
    puts [format "dnl_search: control %.5f V gives D - T = %.3f ps" $control [expr {$delay_error * 1e12}]]
    return [dict create control $control error $delay_error table $table]
}

# Place of a run in exp(-control / scale)
proc position {run} {
    return [expr {exp(-[dict get $run control] / $::scale)}]
}

# Stop with an error once the runs are spent
proc count_run {runs last} {
    global most_runs
    if {$runs > $most_runs} {
        error [format "dnl_search: no control found for D = T in %d runs (last %.3f ps at %.5f V)" \
            $most_runs [expr {[dict get $last error] * 1e12}] [dict get $last control]]
    }
}

# Search the control for D = T at one maximum step
#
# Each run takes the secant through the last two, which reaches toward the control limit until
# D - T changes sign. After that, a secant that leaves the bracket gives way to false position
# on the bracket with the Illinois halving, so the search converges from any start.
proc search_control {tag step first second} {
    global limit tolerance scale
    set older [search_run ${tag}0 $first $step]
    if {abs([dict get $older error]) <= $tolerance} {
        puts "dnl_search: ${tag}0 meets the tolerance after 1 run"
        return $older
    }
    set runs 2
    set newest [search_run ${tag}1 $second $step]
    set previous $older
    set older_weight [dict get $older error]
    while {abs([dict get $newest error]) > $tolerance} {
        count_run [incr runs] $newest
        set bracketed [expr {[dict get $older error] * [dict get $newest error] < 0}]

        # Take the secant through the last two runs
        set target {}
        if {[dict get $previous error] != [dict get $newest error]} {
            set target [measure::secant_next [position $previous] [dict get $previous error] \
                [position $newest] [dict get $newest error]]
        }

        # Fall back on false position outside the bracket
        set low [expr {min([position $older], [position $newest])}]
        set high [expr {max([position $older], [position $newest])}]
        if {$bracketed && ($target eq "" || $target <= $low || $target >= $high)} {
            set target [measure::secant_next [position $older] $older_weight \
                [position $newest] [dict get $newest error]]
        }
        if {$target eq ""} {
            error [format "dnl_search: D does not move between %.5f and %.5f V" \
                [dict get $previous control] [dict get $newest control]]
        }

        # Clamp to the control limit
        if {$target > 0} {
            set next [expr {max(-$limit, min($limit, -$scale * log($target)))}]
        } else {
            set next $limit
        }
        if {$next == [dict get $newest control]} {
            error [format "dnl_search: D - T stays at %.3f ps up to the control limit, %.5f V" \
                [expr {[dict get $newest error] * 1e12}] $next]
        }
        set run [search_run $tag[expr {$runs - 1}] $next $step]

        # Keep the bracket and the weight of its far end
        if {!$bracketed || [dict get $run error] * [dict get $newest error] < 0} {
            set older $newest
            set older_weight [dict get $newest error]
        } else {
            set older_weight [expr {$older_weight / 2.0}]
        }
        set previous $newest
        set newest $run
    }
    puts "dnl_search: $tag[expr {$runs - 1}] meets the tolerance after $runs runs"
    return $newest
}

# Find the control and the step delays there
# The search starts from two controls on either side of the typical corner's lock point
# (-0.34 V in the held-control tuning run TUNE-1), and reaches past them for any other.
set found [search_control search $step -0.3 -0.4]
set control [dict get $found control]
set result [measure::dnl [tap_edges [dict get $found table]]]

# Repeat the search and the steps with a 2 ps step
# The search locks on the simulated waveforms, as the loop does, so the error that the coarse
# step builds up along the line shows as a control offset; only what is left in the steps counts.
if {$accuracy} {
    set fine_step 2e-12
    set fine_found [search_control fine $fine_step $control [expr {$control + 0.005}]]
    set fine_control [dict get $fine_found control]
    set fine [measure::dnl [tap_edges [dict get $fine_found table]]]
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
