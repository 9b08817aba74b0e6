# Pulse-edge figures from a pulse run

source [file join [file dirname [info script]] measure.tcl]

# Ideal start and end taps of a width and centre code
proc code_taps {width centre} {
    set steps [expr {$width + 1}]
    set start [expr {($centre - $steps / 2) % 32}]
    set end [expr {($centre + ($steps + 1) / 2) % 32}]
    return [list $start $end]
}

# Value of a bus at one time, from its bit columns
proc bus_value {table bits time supply} {
    set times [measure::column $table time]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        error "pulse_figures: no sample at $time"
    }
    set value 0
    foreach bit $bits {
        set level [lindex [measure::column $table $bit] $index]
        set value [expr {2 * $value + ($level > $supply / 2)}]
    }
    return $value
}

set folder [measure::setting SIGNOFF_DIR .]
set frequency [measure::number SIGNOFF_FREF 400e6]
set supply [measure::number SIGNOFF_VDD]
set period [expr {1.0 / $frequency}]
set first_code [expr {37 * $period}]
set codes_every [expr {3 * $period}]

puts "pulse_figures: reading [file join $folder pulse.dat]"
set table [measure::read_table [file join $folder pulse.dat]]
set times [measure::column $table time]
set diff [measure::difference [measure::column $table v(pulse_p)] [measure::column $table v(pulse_n)]]
set ref_edges [measure::crossings $times [measure::column $table v(ref)] [expr {$supply / 2}] rise]
set end_time [lindex $times end]

# One window a code, skipping two periods after each change

# An edge can leave the line up to about one period plus the selector latency after its
# reference edge, so the first two periods after a change may still carry the old code.
set windows {}
for {set from $first_code} {$from + $codes_every <= $end_time + 1e-15} {set from [expr {$from + $codes_every}]} {
    set middle [expr {$from + 0.5 * $codes_every}]
    set width [bus_value $table {v(width3) v(width2) v(width1) v(width0)} $middle $supply]
    set centre [bus_value $table {v(centre4) v(centre3) v(centre2) v(centre1) v(centre0)} $middle $supply]
    lassign [code_taps $width $centre] start end
    puts "pulse_figures: width $width centre $centre, taps $start to $end"
    lappend windows [list [expr {$from + 2 * $period}] [expr {$from + $codes_every}] $start $end]
}
if {[llength $windows] == 0} {
    error "pulse_figures: the run ends before the first code"
}

set result [measure::edge_error $times $diff $ref_edges $period $windows [expr {0.8 * $supply}]]
if {[dict get $result missing] > 0} {
    puts "pulse_figures: [dict get $result missing] code windows lack a full pulse every period, counted as 16 LSB"
}
# Supply power over the last 20 ns
set supply_current [measure::average $times [measure::column $table i(vsupply)] [expr {$end_time - 20e-9}] $end_time]
set power [expr {-$supply_current * $supply}]
if {$power <= 0} {
    error "pulse_figures: the supply delivers no power ($power W)"
}

puts [format "edge_error_lsb = %.4f" [dict get $result error_lsb]]
puts [format "power_mw = %.4f" [expr {$power * 1e3}]]
puts [format "missing_pulses = %d" [dict get $result missing]]
