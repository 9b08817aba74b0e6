# Line delay against a held control differential

source [file join [file dirname [info script]] measure.tcl]

set root [pwd]
set folder [file normalize [measure::setting SIGNOFF_DIR]]
set header [file normalize [measure::setting SIGNOFF_HEADER]]
set netlist [file normalize [measure::setting SIGNOFF_NETLIST]]
set supply [measure::number SIGNOFF_VDD]
set band [measure::number SIGNOFF_BAND]
if {$band != round($band) || $band < 0 || $band > 3} {
    error "tuning: SIGNOFF_BAND must be 0, 1, 2 or 3, not $band"
}
set band [expr {int(round($band))}]
set frequency [lindex {150e6 200e6 280e6 400e6} $band]
set period [expr {1.0 / $frequency}]
set step [expr {$period / 125}]

# Each control value holds for three reference periods of three band periods each. The bias
# settles slowly at the slow end of a band, so only the third edge is measured.
set reference_period [expr {3 * $period}]
set periods_per_value 3
set values 9
set swing [expr {$supply - 0.6}]
set controls {}
for {set k 0} {$k < $values} {incr k} {
    lappend controls [expr {-$swing + 2.0 * $swing * $k / ($values - 1)}]
}

# Build the held-control steps, each just before its first reference edge
proc control_source {name sign} {
    global supply controls reference_period periods_per_value
    set points [list 0 [expr {$supply / 2 + $sign * [lindex $controls 0] / 2}]]
    set index 0
    foreach control [lrange $controls 1 end] {
        incr index
        set change [expr {($index * $periods_per_value + 0.4) * $reference_period}]
        set previous [lindex $controls [expr {$index - 1}]]
        lappend points [format %.6g $change] [expr {$supply / 2 + $sign * $previous / 2}]
        lappend points [format %.6g [expr {$change + 50e-12}]] [expr {$supply / 2 + $sign * $control / 2}]
    }
    return "v$name ${name}_source 0 pwl([join $points])"
}

# Write the deck
set stop [expr {($values * $periods_per_value + 0.4) * $reference_period}]
set diode @n.xstarve.xmnd.nsg13_lv_nmos\[ids\]
set vectors [list v(s_p) v(s_n) v(e_p) v(e_n) v(vbn) $diode]
set deck [file join $folder tuning.sp]
set data [file join $folder tuning.dat]
set log [file join $folder tuning.log]
set handle [open $deck w]
puts $handle "Line delay against a held control, band $band"
puts $handle ".include $header"
puts $handle ".include $netlist"
puts $handle ".param reference_period=$reference_period"
puts $handle ".param range1=[expr {$band >= 2 ? $supply : 0}] range0=[expr {$band % 2 ? $supply : 0}]"
puts $handle ".include [file join $root cells delay_line.sp]"
puts $handle ".include [file join $root benches selector_input_load.sp]"
puts $handle ".include [file join $root benches tuning_line.sp]"
puts $handle [control_source ctrl_p 1]
puts $handle [control_source ctrl_n -1]
puts $handle ".tran $step $stop 0 $step"
puts $handle ".control"
puts $handle "set wr_singlescale"
puts $handle "set wr_vecnames"
puts $handle "save [join $vectors]"
puts $handle "run"
puts $handle "rusage time"
puts $handle "wrdata $data [join $vectors]"
puts $handle ".endc"
puts $handle ".end"
close $handle

# Run it in the run folder, which may hold the simulator's settings
puts [format "tuning: band %d, %.0f MHz, %d controls from %.3f to %.3f V, %.1f ns" \
    $band [expr {$frequency / 1e6}] $values -$swing $swing [expr {$stop * 1e9}]]
file delete -force $data
cd $folder
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    puts stderr "tuning: ngspice failed: $message"
    exit 1
}
cd $root
if {[catch {measure::read_table $data} table]} {
    puts stderr "tuning: $table"
    exit 1
}
set times [measure::column $table time]
if {[lindex $times end] < 0.999 * $stop} {
    puts stderr "tuning: the run stopped at [lindex $times end] s of $stop s"
    exit 1
}
set handle [open $log r]
set text [read $handle]
close $handle
if {[regexp {analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> cpu]} {
    puts [format "tuning: analysis time %.1f s" $cpu]
}

# Pair S and E edges by count
proc edges_of {table positive negative} {
    set times [measure::column $table time]
    set diff [measure::difference [measure::column $table $positive] [measure::column $table $negative]]
    return [measure::crossings $times $diff 0.0 rise]
}
set s_edges [edges_of $table v(s_p) v(s_n)]
set e_edges [edges_of $table v(e_p) v(e_n)]
set expected [expr {$values * $periods_per_value}]
if {[llength $s_edges] != $expected || [llength $e_edges] != $expected} {
    puts stderr "tuning: [llength $s_edges] S and [llength $e_edges] E edges, expected $expected each"
    exit 1
}

# Delay, diode current and its drift at each control
# The drift compares the diode current during the measured edge's flight with the half period
# before it, and shows a bias that has not settled since the step.
set vbn [measure::column $table v(vbn)]
set current [measure::column $table $diode]
set ratios {}
set currents {}
set index 0
foreach control $controls {
    set measured [expr {$index * $periods_per_value + $periods_per_value - 1}]
    set delay [expr {[lindex $e_edges $measured] - [lindex $s_edges $measured]}]
    if {$delay <= 0} {
        puts stderr "tuning: E edge $measured arrives before its S edge"
        exit 1
    }
    set launch [lindex $s_edges $measured]
    set arrival [lindex $e_edges $measured]
    set before [expr {$launch - 0.5 * $reference_period}]
    set diode_current [measure::average $times $current $launch $arrival]
    set drift [expr {$diode_current / [measure::average $times $current $before $launch] - 1.0}]
    set bias [measure::average $times $vbn $launch $arrival]
    lappend ratios [expr {$delay / $period}]
    lappend currents $diode_current
    puts [format "tuning: control %+.3f V  D/T %.4f  D %.1f ps  vbn %.4f V  diode %.2f uA  drift %+.2f%%" \
        $control [expr {$delay / $period}] [expr {$delay * 1e12}] $bias [expr {$diode_current * 1e6}] \
        [expr {$drift * 100}]]
    incr index
}

# Range of the band
set slowest [tcl::mathfunc::max {*}$ratios]
set fastest [tcl::mathfunc::min {*}$ratios]
puts [format "tuning_slowest_dt = %.4f" $slowest]
puts [format "tuning_fastest_dt = %.4f" $fastest]

# Flattest segment of the diode current against its mean slope over the swing
# The delay itself flattens at the fast end where the cell nears its unstarved speed, so the
# transconductor's own flat zones show in the current.
set mean_slope [expr {abs([lindex $currents end] - [lindex $currents 0]) / (2.0 * $swing)}]
set flattest {}
foreach x0 [lrange $controls 0 end-1] x1 [lrange $controls 1 end] \
        y0 [lrange $currents 0 end-1] y1 [lrange $currents 1 end] {
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    if {$flattest eq "" || $slope < $flattest} {set flattest $slope}
}
puts [format "tuning_flattest_slope_ratio = %.3f" [expr {$flattest / $mean_slope}]]

# Control at D = T, and the slope there from the three nearest controls
set lock {}
for {set k 0} {$k < $values - 1} {incr k} {
    set y0 [lindex $ratios $k]
    set y1 [lindex $ratios [expr {$k + 1}]]
    if {($y0 - 1.0) * ($y1 - 1.0) <= 0 && $y0 != $y1} {
        set x0 [lindex $controls $k]
        set x1 [lindex $controls [expr {$k + 1}]]
        set lock [expr {$x0 + (1.0 - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        break
    }
}
if {$lock eq ""} {
    puts "tuning: D = T lies outside the control swing"
    exit 0
}
set centre [expr {abs($lock - [lindex $controls $k]) < abs($lock - [lindex $controls [expr {$k + 1}]]) ? $k : $k + 1}]
set centre [expr {max(1, min($values - 2, $centre))}]
lassign [lrange $controls [expr {$centre - 1}] [expr {$centre + 1}]] xa xb xc
lassign [lrange $ratios [expr {$centre - 1}] [expr {$centre + 1}]] ya yb yc
set slope [expr {$ya * (2 * $lock - $xb - $xc) / (($xa - $xb) * ($xa - $xc))
    + $yb * (2 * $lock - $xa - $xc) / (($xb - $xa) * ($xb - $xc))
    + $yc * (2 * $lock - $xa - $xb) / (($xc - $xa) * ($xc - $xb))}]
set kdl [expr {-$slope * $period}]
set x0 [lindex $controls $k]
set x1 [lindex $controls [expr {$k + 1}]]
set i0 [lindex $currents $k]
set i1 [lindex $currents [expr {$k + 1}]]
set lock_current [expr {$i0 + ($lock - $x0) * ($i1 - $i0) / ($x1 - $x0)}]
puts [format "tuning_lock_control_v = %.4f" $lock]
puts [format "tuning_lock_position = %.3f" [expr {$lock / $swing}]]
puts [format "tuning_kdl_ns_per_v = %.4f" [expr {$kdl * 1e9}]]
puts [format "tuning_lock_diode_ua = %.2f" [expr {$lock_current * 1e6}]]
puts [format "tuning_kdl_current_fc_per_v = %.2f" [expr {$kdl * $lock_current * 1e15}]]
