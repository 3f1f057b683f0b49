#!/usr/bin/env tclsh

# The figures of benches/outdrv.sp from the waveforms it writes: columns of
# time and value for v(vdd), v(a), v(y), v(yn) and i(vvdd). The static
# levels and supply currents are read just before the first two input edges,
# which end 8 ns of rest each; the edges after them are the 622 Mbps part.

proc fail {message} {
    puts stderr "outdrv_post: $message"
    exit 1
}

if {$argc > 1} {
    puts stderr "usage: tclsh benches/outdrv_post.tcl \[WAVEFORMS\]"
    exit 2
}
if {$argc == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path $env(SIGNOFF_DIR)/outdrv.txt
} else {
    fail "no waveform file given and no SIGNOFF_DIR"
}
if {![file isfile $path]} {
    fail "no waveforms at $path"
}

# READ
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set times {}
foreach name {vdd a y yn supply} {
    set $name {}
}
set handle [open $path]
set row 0
while {[gets $handle line] >= 0} {
    incr row
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }
    if {[llength $fields] != 10} {
        fail "row $row holds [llength $fields] fields, 10 expected"
    }
    foreach field $fields {
        if {![regexp $number $field]} {
            fail "row $row: unparsed value $field"
        }
    }
    set time [lindex $fields 0]
    foreach k {2 4 6 8} {
        if {[lindex $fields $k] != $time} {
            fail "row $row: the columns are not on one time scale"
        }
    }
    if {[llength $times] && $time <= [lindex $times end]} {
        fail "row $row: time does not increase"
    }
    lappend times $time
    foreach name {vdd a y yn supply} k {1 3 5 7 9} {
        lappend $name [lindex $fields $k]
    }
}
close $handle
if {[llength $times] < 100} {
    fail "only [llength $times] rows in $path"
}
set count [llength $times]
set supply_voltage [lindex $vdd 0]
if {$supply_voltage <= 0} {
    fail "no supply voltage"
}

# CROSSINGS
# Times at which a waveform passes a level, in either direction, by linear
# interpolation; each is {time direction}.
proc crossings {values level} {
    global times count
    set found {}
    for {set i 1} {$i < $count} {incr i} {
        set v0 [expr {[lindex $values [expr {$i - 1}]] - $level}]
        set v1 [expr {[lindex $values $i] - $level}]
        if {($v0 < 0 && $v1 >= 0) || ($v0 > 0 && $v1 <= 0)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend found [list [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}] [expr {$v1 > $v0 ? 1 : -1}]]
        }
    }
    return $found
}

# The value of a waveform at a time, interpolated; a time outside the
# samples is an error, not an extrapolation.
proc value_at {values time} {
    global times count
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$time < $start || $time > $end} {
        fail [format "no sample at %.4g s, the waveforms run from %.4g to %.4g s" $time $start $end]
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    fail [format "no sample at %.4g s" $time]
}

# First crossing of a level in a direction after a time
proc next_crossing {values level direction after} {
    foreach crossing [crossings $values $level] {
        lassign $crossing time sense
        if {$time > $after && $sense == $direction} {
            return $time
        }
    }
    error "no crossing of $level after $after"
}

set input_edges [crossings $a [expr {$supply_voltage / 2.0}]]
if {[llength $input_edges] < 4} {
    fail "the input has [llength $input_edges] edges, at least 4 expected"
}
lassign [lindex $input_edges 0] first first_sense
lassign [lindex $input_edges 1] second second_sense
if {$first_sense != 1 || $second_sense != -1} {
    fail "the input must rise and then fall after its two rests"
}

# STATIC LEVELS AND CURRENTS
# Just before the first edge A has rested low, just before the second high.
set before [expr {100e-12}]
set low_time [expr {$first - $before}]
set high_time [expr {$second - $before}]
set y_low [value_at $y $low_time]
set y_high [value_at $y $high_time]
set yn_high [value_at $yn $low_time]
set yn_low [value_at $yn $high_time]
set current_low [expr {-[value_at $supply $low_time]}]
set current_high [expr {-[value_at $supply $high_time]}]
if {$current_low <= 0 || $current_high <= 0} {
    fail "the supply does not deliver current at rest"
}
set swing [expr {(min($y_high, $yn_high) - max($y_low, $yn_low)) / $supply_voltage * 100.0}]
set step [expr {abs($current_high - $current_low) / (($current_high + $current_low) / 2.0) * 100.0}]

# EDGES AT 622 MBPS
# Each output's 20 and 80 % levels lie between its own resting levels.
set difference [lmap vy $y vyn $yn {expr {$vy - $vyn}}]
set edge 0.0
set skew 0.0
set cross_min ""
set cross_max ""
foreach input [lrange $input_edges 2 end] {
    lassign $input time sense
    set next [lindex $input_edges [expr {[lsearch -exact $input_edges $input] + 1}] 0]
    if {$next eq ""} {
        set next [lindex $times end]
    }
    set middles {}
    foreach name {y yn} low [list $y_low $yn_low] high [list $y_high $yn_high] polarity {1 -1} {
        set values [set $name]
        set direction [expr {$sense * $polarity}]
        set at20 [expr {$low + 0.2 * ($high - $low)}]
        set at80 [expr {$low + 0.8 * ($high - $low)}]
        set middle [expr {($low + $high) / 2.0}]
        if {[catch {
            set t20 [next_crossing $values $at20 $direction $time]
            set t80 [next_crossing $values $at80 $direction $time]
            set t50 [next_crossing $values $middle $direction $time]
        } message]} {
            fail "$name after the input edge at $time: $message"
        }
        if {$t50 > $next} {
            fail "$name does not reach its midpoint within the bit after $time"
        }
        set edge [expr {max($edge, abs($t80 - $t20))}]
        lappend middles $t50
    }
    set skew [expr {max($skew, abs([lindex $middles 0] - [lindex $middles 1]))}]

    # Where Y and YN cross after this edge
    if {[catch {next_crossing $difference 0.0 $sense $time} crossing]} {
        fail "Y and YN do not cross after the input edge at $time"
    }
    set level [expr {[value_at $y $crossing] / $supply_voltage * 100.0}]
    set cross_min [expr {$cross_min eq "" ? $level : min($cross_min, $level)}]
    set cross_max [expr {$cross_max eq "" ? $level : max($cross_max, $level)}]
}

puts [format "swing_pct = %.4f" $swing]
puts [format "edge_ps = %.3f" [expr {$edge * 1e12}]]
puts [format "skew_ps = %.3f" [expr {$skew * 1e12}]]
puts [format "cross_min_pct = %.4f" $cross_min]
puts [format "cross_max_pct = %.4f" $cross_max]
puts [format "supply_step_pct = %.4f" $step]
