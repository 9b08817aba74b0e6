# Waveform measurements

namespace eval measure {
    namespace export *
}

# Read a number from the environment, or its default when it is absent
proc measure::setting {name {default ""}} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        if {$default ne ""} {
            return $default
        }
        error "measure: $name is not set"
    }
    return $::env($name)
}

proc measure::number {name {default ""}} {
    set value [measure::setting $name $default]
    if {![string is double -strict $value]} {
        error "measure: $name is not a number ($value)"
    }
    return $value
}

# Read a wrdata table (one time column, named vectors)
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "measure: $path holds [llength $lines] lines, too few for a waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "measure: $path does not start with a time column"
    }
    foreach name $names {
        dict set table $name {}
    }
    set count [llength $names]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "measure: $path line $row has [llength $fields] fields, expected $count"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $row field '$field' is not a number"
            }
            dict lappend table $name $field
        }
    }
    return $table
}

# Look up one column, failing when it is absent
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

proc measure::difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "measure: difference of unequal lengths"
    }
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Interpolated crossing times of a level, rising or falling
proc measure::crossings {times values level direction} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: crossings need two equal lists of two points or more"
    }
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time < $previous_time} {
            error "measure: time runs backwards at $time"
        }
        set below_before [expr {$previous_value < $level}]
        set below_now [expr {$value < $level}]
        if {($direction eq "rise" && $below_before && !$below_now)
                || ($direction eq "fall" && !$below_before && $below_now)} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Peak-to-peak of a signal over a time window
proc measure::peak_to_peak {times values from to} {
    set low {}
    set high {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {$low eq "" || $value < $low} {set low $value}
        if {$high eq "" || $value > $high} {set high $value}
    }
    if {$low eq ""} {
        error "measure: no samples between $from and $to"
    }
    return [expr {$high - $low}]
}

# Largest distance of a signal from a level over a window
proc measure::excursion {times values level from to} {
    set worst {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        set distance [expr {abs($value - $level)}]
        if {$worst eq "" || $distance > $worst} {set worst $distance}
    }
    if {$worst eq ""} {
        error "measure: no samples between $from and $to"
    }
    return $worst
}

# Time-weighted mean of a signal over a window
proc measure::average {times values from to} {
    set area 0.0
    set span 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set start [expr {max($previous_time, $from)}]
            set stop [expr {min($time, $to)}]
            set area [expr {$area + 0.5 * ($value + $previous_value) * ($stop - $start)}]
            set span [expr {$span + ($stop - $start)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$span <= 0} {
        error "measure: no samples between $from and $to"
    }
    return [expr {$area / $span}]
}

# Loop figures from the rising edges of a lock run along the line
#
# chain lists the rising edges of S, of taps part-way down the line and of E, in
# line order. Each S edge after enable is followed to the first edge after it at
# each tap in turn, which is its own edge as long as no hop takes a period; with
# taps 11, 16 and 25 between S and E that holds for any line shorter than 2.6
# periods. An edge that two launches reach marks a pulse the line swallowed, and
# only its first launch keeps it. The error e = D - T is the last tap against the
# next S edge.
proc measure::lock_figures {chain period t_enable t_end tolerance window} {
    set s_edges [lindex $chain 0]
    set e_edges [lindex $chain end]
    set launched {}
    foreach edge $s_edges {
        if {$edge >= $t_enable} {lappend launched $edge}
    }
    if {[llength $launched] == 0} {
        error "measure: no S edge after enable"
    }
    set pairs 0
    set starts {}
    set arrived {}
    foreach launch $launched {
        set edge $launch
        foreach tap_edges [lrange $chain 1 end] {
            set next {}
            foreach candidate $tap_edges {
                if {$candidate > $edge} {
                    set next $candidate
                    break
                }
            }
            if {$next eq ""} break
            set edge $next
        }
        if {$next eq ""} break
        if {[llength $arrived] > 0 && $edge == [lindex $arrived end]} continue
        lappend starts $launch
        lappend arrived $edge
        incr pairs
    }
    if {$pairs < $window + 2} {
        error "measure: only $pairs line edges after enable, need [expr {$window + 2}]"
    }
    set last_e [lindex $e_edges end]
    if {$t_end - $last_e > 2.0 * $period} {
        error "measure: the line stopped, last E edge at $last_e with the run ending at $t_end"
    }
    set launched $starts

    set errors {}
    set cycle_times {}
    for {set k 0} {$k < $pairs} {incr k} {
        set delay [expr {[lindex $arrived $k] - [lindex $launched $k]}]
        lappend errors [expr {$delay - $period}]
        lappend cycle_times [lindex $arrived $k]
    }
    set delay_periods [expr {($delay) / $period}]

    set worst 0.0
    foreach error_value [lrange $errors end-[expr {$window - 1}] end] {
        set worst [expr {max($worst, abs($error_value))}]
    }

    # Lock time: first cycle after which every error stays inside the tolerance
    set settled $pairs
    for {set k [expr {$pairs - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $errors $k]) > $tolerance} break
        set settled $k
    }
    if {$settled == $pairs} {
        set lock_time {}
    } else {
        set lock_time [expr {[lindex $cycle_times $settled] - $t_enable}]
    }

    # Overshoot against the first error
    set initial [lindex $errors 0]
    set overshoot 0.0
    set crossed 0
    foreach error_value $errors {
        if {$initial * $error_value < 0} {set crossed 1}
        if {$crossed && $initial * $error_value < 0} {
            set overshoot [expr {max($overshoot, abs($error_value) / abs($initial))}]
        }
    }

    return [dict create delay_periods $delay_periods error $worst lock_time $lock_time \
        overshoot $overshoot errors $errors cycle_times $cycle_times]
}

# Worst pulse-edge error against programmed phases
#
# Each window holds one code, {from to start end}. Tap k rises (k + 1) steps
# after the reference edge, so the pulse should rise at step start + 1 and fall
# at step end + 1, plus one latency common to every edge. A window must show
# exactly one full-swing pulse per period; one that does not is reported as
# missing and counts as the largest possible error, half a period.
proc measure::edge_error {times diff ref_edges period windows swing} {
    set step [expr {$period / 32.0}]
    set rises [crossings $times $diff 0.0 rise]
    set falls [crossings $times $diff 0.0 fall]
    set residuals {}
    set missing 0
    foreach window $windows {
        lassign $window from to start end
        set periods [expr {int(round(($to - $from) / $period))}]
        set window_rises {}
        set window_falls {}
        foreach edge $rises {
            if {$edge >= $from && $edge < $to} {lappend window_rises $edge}
        }
        foreach edge $falls {
            if {$edge >= $from && $edge < $to} {lappend window_falls $edge}
        }
        if {[llength $window_rises] != $periods || [llength $window_falls] != $periods
                || ![full_swing $times $diff $from $to $swing]} {
            incr missing
            continue
        }
        foreach edge $window_rises {
            lappend residuals [phase_residual $edge $ref_edges $period [expr {($start + 1) * $step}]]
        }
        foreach edge $window_falls {
            lappend residuals [phase_residual $edge $ref_edges $period [expr {($end + 1) * $step}]]
        }
    }
    if {[llength $residuals] == 0} {
        return [dict create error_lsb 16.0 missing $missing latency {}]
    }

    # Remove the common latency, circularly about the first residual
    set anchor [lindex $residuals 0]
    set sum 0.0
    set unwrapped {}
    foreach residual $residuals {
        set offset [expr {$residual - $anchor}]
        set offset [expr {$offset - $period * round($offset / $period)}]
        lappend unwrapped $offset
        set sum [expr {$sum + $offset}]
    }
    set mean [expr {$sum / [llength $unwrapped]}]
    set worst 0.0
    foreach offset $unwrapped {
        set worst [expr {max($worst, abs($offset - $mean))}]
    }
    set error_lsb [expr {$worst / $step}]
    if {$missing > 0} {
        set error_lsb 16.0
    }
    return [dict create error_lsb $error_lsb missing $missing latency [expr {$anchor + $mean}]]
}

# Edge time less its ideal phase, modulo one period
proc measure::phase_residual {edge ref_edges period ideal} {
    set reference {}
    foreach ref $ref_edges {
        if {$ref <= $edge} {set reference $ref}
    }
    if {$reference eq ""} {
        error "measure: no reference edge before $edge"
    }
    set residual [expr {$edge - $reference - $ideal}]
    return [expr {$residual - $period * floor($residual / $period)}]
}

# Every pulse in a window reaches both levels between its zero crossings
proc measure::full_swing {times diff from to swing} {
    set rises [crossings $times $diff 0.0 rise]
    set falls [crossings $times $diff 0.0 fall]
    set edges {}
    foreach edge $rises {lappend edges [list $edge rise]}
    foreach edge $falls {lappend edges [list $edge fall]}
    set edges [lsort -real -index 0 $edges]
    foreach current [lrange $edges 0 end-1] following [lrange $edges 1 end] {
        lassign $current begin kind
        set finish [lindex $following 0]
        if {$finish < $from || $begin >= $to} continue
        set peak 0.0
        foreach time $times value $diff {
            if {$time <= $begin || $time >= $finish} continue
            if {$kind eq "rise"} {
                set peak [expr {max($peak, $value)}]
            } else {
                set peak [expr {max($peak, -$value)}]
            }
        }
        if {$peak < $swing} {
            return 0
        }
    }
    return 1
}

# Secant update toward f(x) = 0
proc measure::secant_next {x0 f0 x1 f1} {
    if {$f1 == $f0} {
        error "measure: secant step with equal values at $x0 and $x1"
    }
    return [expr {$x1 - $f1 * ($x1 - $x0) / double($f1 - $f0)}]
}

# Worst step against the mean step, in LSB
proc measure::dnl {edges} {
    if {[llength $edges] != 33} {
        error "measure: dnl needs 33 tap edges (S and 32 taps), got [llength $edges]"
    }
    set steps {}
    set previous [lindex $edges 0]
    foreach edge [lrange $edges 1 end] {
        set step [expr {$edge - $previous}]
        if {$step <= 0} {
            error "measure: tap edges out of order at $edge"
        }
        lappend steps $step
        set previous $edge
    }
    set mean [expr {([lindex $edges end] - [lindex $edges 0]) / 32.0}]
    set worst 0.0
    foreach step $steps {
        set worst [expr {max($worst, abs($step / $mean - 1.0))}]
    }
    return [dict create dnl $worst steps $steps mean $mean]
}
