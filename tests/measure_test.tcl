# Measurement tests

source [file join [file dirname [info script]] .. scripts measure.tcl]

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# Compare a number within a tolerance
proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "error: $value"
        return
    }
    report $name [expr {abs($value - $expected) <= $tolerance}] "got $value, expected $expected"
}

# Expect an error whose message matches a pattern
proc fails {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        report $name [string match $pattern $message] "wrong error: $message"
    } else {
        report $name 0 "no error, returned $message"
    }
}

# Build a piecewise-linear differential pulse train from edge times
proc pulse_wave {rises falls edge_time level t_end sample} {
    set events {}
    foreach edge $rises {lappend events [list $edge 1]}
    foreach edge $falls {lappend events [list $edge -1]}
    set events [lsort -real -index 0 $events]
    set times {}
    set values {}
    set state -1
    set time 0.0
    set index 0
    while {$time <= $t_end} {
        while {$index < [llength $events] && [lindex $events $index 0] + $edge_time / 2 <= $time} {
            set state [lindex $events $index 1]
            incr index
        }
        set value [expr {$state * $level}]
        if {$index < [llength $events]} {
            lassign [lindex $events $index] next direction
            set distance [expr {$time - $next}]
            if {abs($distance) < $edge_time / 2} {
                set value [expr {$direction * $level * $distance / ($edge_time / 2)}]
            }
        }
        lappend times $time
        lappend values $value
        set time [expr {$time + $sample}]
    }
    return [list $times $values]
}

puts "measure: crossings"
set times {0 1 2 3 4}
set values {0 1 0 1 0}
near "rising crossings at 0.5" {lindex [measure::crossings $times $values 0.5 rise] 0} 0.5 1e-12
near "second rising crossing" {lindex [measure::crossings $times $values 0.5 rise] 1} 2.5 1e-12
near "falling crossing at 1.25 for level 0.75" {lindex [measure::crossings $times $values 0.75 fall] 0} 1.25 1e-12
near "two falling crossings" {llength [measure::crossings $times $values 0.5 fall]} 2 0
fails "unequal lists" {measure::crossings {0 1} {0} 0.5 rise} "*equal lists*"
fails "unknown direction" {measure::crossings $times $values 0.5 up} "*rise or fall*"

puts "measure: tables"
fails "missing table" {measure::read_table tests/cases/no_such_table.dat} "*no table*"
fails "garbled table" {measure::read_table tests/cases/garbled_table.dat} "*not a number*"
fails "ragged table" {measure::read_table tests/cases/ragged_table.dat} "*fields*"
set table [measure::read_table tests/cases/small_table.dat]
near "table column read" {lindex [measure::column $table v(a)] 2} 0.6 1e-12
fails "missing column" {measure::column $table v(b)} "*no column*"

puts "measure: window statistics"
near "peak to peak" {measure::peak_to_peak {0 1 2 3} {0.1 0.4 -0.2 0.3} 0.5 3} 0.6 1e-12
near "excursion" {measure::excursion {0 1 2 3} {0.6 0.65 0.52 0.6} 0.6 0 3} 0.08 1e-12
near "average of a ramp" {measure::average {0 1 2} {0 1 2} 0 2} 1.0 1e-12

puts "measure: lock figures"
# Edges of a tap part-way down the line, from each S edge and its own E edge
proc partway {s_edges e_edges fraction} {
    set edges {}
    foreach s $s_edges e $e_edges {lappend edges [expr {$s + $fraction * ($e - $s)}]}
    return [lsort -real $edges]
}
proc halfway {s_edges e_edges} {return [partway $s_edges $e_edges 0.5]}
proc thirds {s_edges e_edges k} {return [partway $s_edges $e_edges [expr {$k / 3.0}]]}
set period 2.5e-9
# Errors decay by 0.6 a cycle from +200 ps, with one overshoot of -12 ps
set error_list {200e-12 120e-12 72e-12 30e-12 -12e-12 -6e-12 3e-12 1e-12 0 0 0 0 0 0 0 0 0 0 0 0}
set s_edges {}
set e_edges {}
for {set k 0} {$k < [llength $error_list]} {incr k} {
    set launch [expr {1e-9 + $k * $period}]
    lappend s_edges $launch
    lappend e_edges [expr {$launch + $period + [lindex $error_list $k]}]
}
set t_end [expr {[lindex $e_edges end] + 0.5e-9}]
set figures [measure::lock_figures [list $s_edges [halfway $s_edges $e_edges] $e_edges] $period 0.5e-9 $t_end 10e-12 10]
near "delay in periods at lock" {dict get $figures delay_periods} 1.0 1e-9
near "lock time at the fifth cycle" {dict get $figures lock_time} [expr {[lindex $e_edges 5] - 0.5e-9}] 1e-15
near "overshoot is 12 of 200" {dict get $figures overshoot} 0.06 1e-9
near "no error in the last window" {dict get $figures error} 0.0 1e-15
set late_list {0 0 0 0 0 0 8e-12 -9e-12 0 0 0 0 0 0 0 0}
foreach order [list $late_list [lreverse $late_list]] label {forward reversed} {
    set s_edges {}
    set e_edges {}
    for {set k 0} {$k < [llength $order]} {incr k} {
        set launch [expr {1e-9 + $k * $period}]
        lappend s_edges $launch
        lappend e_edges [expr {$launch + $period + [lindex $order $k]}]
    }
    set figures [measure::lock_figures [list $s_edges [halfway $s_edges $e_edges] $e_edges] $period 0 [expr {[lindex $e_edges end] + 1e-9}] 10e-12 12]
    near "worst error picked, $label" {dict get $figures error} 9e-12 1e-16
}
# A line twice too long reads 2 periods, with E and S swapped it reads none
set s_edges {}
set e_edges {}
for {set k 0} {$k < 20} {incr k} {
    lappend s_edges [expr {1e-9 + $k * $period}]
    lappend e_edges [expr {1e-9 + $k * $period + 2.02 * $period}]
}
set figures [measure::lock_figures [list $s_edges [thirds $s_edges $e_edges 1] [thirds $s_edges $e_edges 2] $e_edges] $period 0 [expr {[lindex $e_edges end] + 1e-9}] 10e-12 10]
near "long line in periods" {dict get $figures delay_periods} 2.02 1e-9
report "long line never locks" [expr {[dict get $figures lock_time] eq ""}] "lock time [dict get $figures lock_time]"
fails "stopped line" {measure::lock_figures [list $s_edges [thirds $s_edges $e_edges 1] [thirds $s_edges $e_edges 2] [lrange $e_edges 0 12]] $period 0 [expr {[lindex $e_edges end] + 10e-9}] 10e-12 10} "*stopped*"
fails "no edges" {measure::lock_figures {{} {}} $period 0 1e-6 10e-12 10} "*no S edge*"
# A line just over one period, with a stray start-up E edge before the first launch, reads
# 1.022 periods, where pairing by count read 0.022
set s_edges {}
set e_edges {0.8e-9}
for {set k 0} {$k < 20} {incr k} {
    lappend s_edges [expr {1e-9 + $k * $period}]
    lappend e_edges [expr {1e-9 + $k * $period + 1.022 * $period}]
}
set chain [list $s_edges [thirds $s_edges [lrange $e_edges 1 end] 1] [thirds $s_edges [lrange $e_edges 1 end] 2] $e_edges]
set figures [measure::lock_figures $chain $period 0 [expr {[lindex $e_edges end] + 1e-9}] 10e-12 10]
near "line just over a period" {dict get $figures delay_periods} 1.022 1e-9

puts "measure: pulse edges"
set period 2.5e-9
set step [expr {$period / 32}]
set latency 1.3e-9
set ref_edges {}
for {set k 0} {$k < 12} {incr k} {lappend ref_edges [expr {$k * $period}]}
# Code start 4, end 9; rises 0.2 LSB late, falls 0.1 LSB early
set rises {}
set falls {}
for {set k 0} {$k < 10} {incr k} {
    lappend rises [expr {$k * $period + $latency + 5 * $step + 0.2 * $step}]
    lappend falls [expr {$k * $period + $latency + 10 * $step - 0.1 * $step}]
}
lassign [pulse_wave $rises $falls 40e-12 1.2 [expr {11 * $period}] 5e-12] times diff
set windows [list [list [expr {2 * $period}] [expr {8 * $period}] 4 9]]
set result [measure::edge_error $times $diff $ref_edges $period $windows 0.96]
near "edge error of 0.15 LSB" {dict get $result error_lsb} 0.15 0.01
near "no missing pulse" {dict get $result missing} 0 0
near "latency found" {dict get $result latency} [expr {$latency + 0.05 * $step}] 1e-12
# The same code read as start 9 and end 4 is a whole width off
set swapped [list [list [expr {2 * $period}] [expr {8 * $period}] 9 4]]
report "swapped edges are caught" [expr {[dict get [measure::edge_error $times $diff $ref_edges $period $swapped 0.96] error_lsb] > 2}] "not caught"
# A runt pulse that never reaches the levels counts as missing
set runt {}
foreach value $diff {lappend runt [expr {$value * 0.5}]}
set result [measure::edge_error $times $runt $ref_edges $period $windows 0.96]
near "runt pulse fails" {dict get $result error_lsb} 16.0 0
near "runt pulse is missing" {dict get $result missing} 1 0
# A swallowed pulse has no edges at all
set flat {}
foreach value $diff {lappend flat -1.2}
near "swallowed pulse fails" {dict get [measure::edge_error $times $flat $ref_edges $period $windows 0.96] error_lsb} 16.0 0
# Two codes, worst one in either order
set rises {}
set falls {}
for {set k 0} {$k < 5} {incr k} {
    lappend rises [expr {$k * $period + $latency + 5 * $step}]
    lappend falls [expr {$k * $period + $latency + 10 * $step}]
}
for {set k 5} {$k < 10} {incr k} {
    lappend rises [expr {$k * $period + $latency + 1 * $step + 0.4 * $step}]
    lappend falls [expr {$k * $period + $latency + 17 * $step}]
}
lassign [pulse_wave $rises $falls 40e-12 1.2 [expr {11 * $period}] 5e-12] times diff
set first [list [expr {0.8 * $period}] [expr {4.8 * $period}] 4 9]
set second [list [expr {5.8 * $period}] [expr {9.8 * $period}] 0 16]
foreach order [list [list $first $second] [list $second $first]] label {forward reversed} {
    near "worst code picked, $label" {dict get [measure::edge_error $times $diff $ref_edges $period $order 0.96] error_lsb} 0.3 0.01
}

puts "measure: search and linearity"
near "secant on a line" {measure::secant_next 0.0 -1.0 1.0 1.0} 0.5 1e-12
near "secant with a negative slope" {measure::secant_next 0.1 0.3 0.3 -0.1} 0.25 1e-12
fails "secant on a flat pair" {measure::secant_next 0 1 1 1} "*equal values*"
set edges {0}
for {set k 1} {$k <= 32} {incr k} {lappend edges [expr {$k * 80e-12}]}
near "uniform line has no DNL" {dict get [measure::dnl $edges] dnl} 0.0 1e-9
set long_first {0}
set long_last {0}
set time 0.0
for {set k 1} {$k <= 32} {incr k} {
    set time [expr {$time + ($k == 1 ? 104e-12 : 80e-12)}]
    lappend long_first $time
}
set time 0.0
for {set k 1} {$k <= 32} {incr k} {
    set time [expr {$time + ($k == 32 ? 104e-12 : 80e-12)}]
    lappend long_last $time
}
set expected [expr {104.0 / ((31 * 80 + 104) / 32.0) - 1}]
near "long first step" {dict get [measure::dnl $long_first] dnl} $expected 1e-9
near "long last step" {dict get [measure::dnl $long_last] dnl} $expected 1e-9
fails "short edge list" {measure::dnl {0 1 2}} "*33 tap edges*"
fails "edges out of order" {measure::dnl [lreplace $edges 5 5 0]} "*out of order*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
