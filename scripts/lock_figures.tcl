# Lock figures from a lock run

source [file join [file dirname [info script]] measure.tcl]

set folder [measure::setting SIGNOFF_DIR .]
set frequency [measure::number SIGNOFF_FREF]
set start [measure::number SIGNOFF_START]
set supply [measure::number SIGNOFF_VDD]
set gap [measure::number SIGNOFF_GAP 0]
set period [expr {1.0 / $frequency}]
set enable_time [expr {$start == 0 ? 5 * $period : 0.0}]

puts "lock_figures: reading [file join $folder lock.dat]"
set table [measure::read_table [file join $folder lock.dat]]
set times [measure::column $table time]
set s_diff [measure::difference [measure::column $table v(xcore.s_p)] [measure::column $table v(xcore.s_n)]]
set e_diff [measure::difference [measure::column $table v(xcore.e_p)] [measure::column $table v(xcore.e_n)]]
set chain [list [measure::crossings $times $s_diff 0.0 rise]]
foreach tap {g11 g16 g25} {
    set tap_diff [measure::difference [measure::column $table v(xcore.${tap}_p)] [measure::column $table v(xcore.${tap}_n)]]
    lappend chain [measure::crossings $times $tap_diff 0.0 rise]
}
lappend chain [measure::crossings $times $e_diff 0.0 rise]
set control [measure::difference [measure::column $table v(xcore.ctrl_p)] [measure::column $table v(xcore.ctrl_n)]]
set sum_p [measure::column $table v(xcore.sum_p)]
set sum_n [measure::column $table v(xcore.sum_n)]
set end_time [lindex $times end]

# Line delay and last-tap error, cycle by cycle, each S edge followed down the line
set s_edges [lindex $chain 0]
set figures [measure::lock_figures $chain $period $enable_time $end_time 10e-12 10]

# Return after a reference gap, from the first S edge after the longest pause
if {$gap > 0} {
    set restart {}
    set longest 0.0
    foreach previous [lrange $s_edges 0 end-1] next [lrange $s_edges 1 end] {
        if {$next - $previous > $longest} {
            set longest [expr {$next - $previous}]
            set restart $next
        }
    }
    set after_restart {}
    foreach error_value [dict get $figures errors] cycle_time [dict get $figures cycle_times] {
        if {$cycle_time > $restart} {lappend after_restart [format %.1f [expr {$error_value * 1e12}]]}
    }
    puts [format "lock_figures: reference stopped for %.1f periods; errors after the restart in ps: %s" \
        [expr {$longest / $period - 1}] [lrange $after_restart 0 9]]
}

# Control and summing nodes over the last ten periods
set window_start [expr {$end_time - 10 * $period}]
set ripple [measure::peak_to_peak $times $control $window_start $end_time]
set common {}
set differential {}
foreach p $sum_p n $sum_n {
    lappend common [expr {0.5 * ($p + $n)}]
    lappend differential [expr {$p - $n}]
}
set excursion [measure::excursion $times $common [expr {$supply / 2}] [expr {$enable_time + $period}] $end_time]
set offset [measure::average $times $differential $window_start $end_time]

puts "lock_figures: [llength [dict get $figures errors]] line cycles after enable"
puts [format "delay_periods = %.6f" [dict get $figures delay_periods]]
puts [format "error_ps = %.4f" [expr {[dict get $figures error] * 1e12}]]
if {[dict get $figures lock_time] eq ""} {
    puts "lock_figures: the error never stays within 10 ps, so lock_time_ns is not printed"
} else {
    puts [format "lock_time_ns = %.3f" [expr {[dict get $figures lock_time] * 1e9}]]
}
puts [format "ripple_mv = %.4f" [expr {$ripple * 1e3}]]
puts [format "overshoot_pct = %.3f" [expr {[dict get $figures overshoot] * 100}]]
puts [format "sum_cm_excursion_mv = %.3f" [expr {$excursion * 1e3}]]
puts [format "sum_diff_mv = %.4f" [expr {$offset * 1e3}]]
