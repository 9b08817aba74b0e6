# Lock figures from a lock run

source [file join [file dirname [info script]] measure.tcl]

set folder [measure::setting SIGNOFF_DIR .]
set frequency [measure::number SIGNOFF_FREF]
set start [measure::number SIGNOFF_START]
set supply [measure::number SIGNOFF_VDD]
set period [expr {1.0 / $frequency}]
set enable_time [expr {$start == 0 ? 5 * $period : 0.0}]

puts "lock_figures: reading [file join $folder lock.dat]"
set table [measure::read_table [file join $folder lock.dat]]
set times [measure::column $table time]
set s_diff [measure::difference [measure::column $table v(xcore.s_p)] [measure::column $table v(xcore.s_n)]]
set e_diff [measure::difference [measure::column $table v(xcore.e_p)] [measure::column $table v(xcore.e_n)]]
set control [measure::difference [measure::column $table v(xcore.ctrl_p)] [measure::column $table v(xcore.ctrl_n)]]
set sum_p [measure::column $table v(xcore.sum_p)]
set sum_n [measure::column $table v(xcore.sum_n)]
set end_time [lindex $times end]

# Line delay and last-tap error, cycle by cycle
set s_edges [measure::crossings $times $s_diff 0.0 rise]
set e_edges [measure::crossings $times $e_diff 0.0 rise]
set figures [measure::lock_figures $s_edges $e_edges $period $enable_time $end_time 10e-12 10]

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
