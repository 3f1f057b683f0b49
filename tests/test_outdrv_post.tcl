source [file join [file dirname [info script]] lib.tcl]

set post $test_root/benches/outdrv_post.tcl
set cases $test_root/tests/cases/outdrv

# SYNTHETIC WAVEFORMS
# The input of benches/outdrv.sp with ideal edges, and outputs that settle
# exponentially with time constant tau from their resting levels, a rising
# output starting late by late_rise (and by late_y or late_yn on one output
# only), a falling one by late_fall. settings: vdd, tau, late_rise, late_fall,
# y_low y_high yn_low yn_high (as shares of vdd), tau_y and tau_yn where
# they differ, current_low and current_high.
proc waveforms {name settings} {
    set s [dict merge [dict create vdd 3.0 tau 50e-12 late_rise 0 late_fall 0 late_y 0 late_yn 0 \
        y_low 0.0 y_high 0.92 yn_low 0.0 yn_high 0.92 current_low 1.4e-3 current_high 1.4e-3] $settings]
    foreach key {tau_y tau_yn} {
        if {![dict exists $s $key]} {
            dict set s $key [dict get $s tau]
        }
    }
    set vdd [dict get $s vdd]
    set bit 1.608e-9
    set edges [list [list 8e-9 1] [list 16e-9 0]]
    set bits {0 1 0 0 1 1 0 1 1 1 0 0 0 1 0 1}
    set level 0
    for {set k 0} {$k < 16} {incr k} {
        set value [lindex $bits $k]
        if {$k > 0 && $value != $level} {
            lappend edges [list [expr {16e-9 + $k * $bit}] $value]
        }
        set level $value
    }

    set rows {}
    set a 0
    set state 0
    set y [expr {[dict get $s y_low] * $vdd}]
    set yn [expr {[dict get $s yn_high] * $vdd}]
    set y_from $y
    set yn_from $yn
    set edge_time -1
    set index 0
    for {set step 0} {$step <= 22000} {incr step} {
        set t [expr {$step * 2e-12}]
        while {$index < [llength $edges] && $t >= [lindex $edges $index 0]} {
            set edge_time [lindex $edges $index 0]
            set state [lindex $edges $index 1]
            set y_from $y
            set yn_from $yn
            incr index
        }
        set a [expr {$state ? $vdd : 0.0}]
        if {$edge_time >= 0} {
            foreach name {y yn} polarity {1 0} {
                set high [expr {$state == $polarity}]
                set target [expr {[dict get $s ${name}_[expr {$high ? "high" : "low"}]] * $vdd}]
                set delay [expr {$high ? [dict get $s late_rise] + [dict get $s late_$name] : [dict get $s late_fall]}]
                set elapsed [expr {$t - $edge_time - $delay}]
                set from [set ${name}_from]
                set tau [dict get $s tau_$name]
                set $name [expr {$elapsed <= 0 ? $from : $target + ($from - $target) * exp(-$elapsed / $tau)}]
            }
        }
        set current [expr {-($state ? [dict get $s current_high] : [dict get $s current_low])}]
        lappend rows [format "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e" \
            $t $vdd $t $a $t $y $t $yn $t $current]
    }
    set path [scratch outdrv_$name]/outdrv.txt
    write_file $path "[join $rows \n]\n"
    return $path
}

proc figures {path} {
    global post
    lassign [run tclsh $post $path] code output
    set result [dict create code $code output $output]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# BY HAND
# Equal halves settling with tau = 50 ps to 92 % of 3.0 V: the swing is
# 92 %, each 20 to 80 % edge tau ln 4 = 69.3 ps, no skew, and Y and YN
# cross at half the high level, 46 %.
case outdrv_post_nominal {
    set f [figures [waveforms nominal {}]]
    expr {[dict get $f code] == 0 && [near [dict get $f swing_pct] 92.0 0.01]
        && [near [dict get $f edge_ps] 69.31 0.3] && [near [dict get $f skew_ps] 0.0 0.3]
        && [near [dict get $f cross_min_pct] 46.0 0.1] && [near [dict get $f cross_max_pct] 46.0 0.1]
        && [near [dict get $f supply_step_pct] 0.0 1e-6]}
}

# A rise 15 ps late at ss moves the crossing to 0.92 / (1 + e^0.3) of the
# supply, 39.1 %, below the 40 % of outdrv_cross_low, and the skew to 15 ps.
case outdrv_post_rise_late_crosses_low {
    set f [figures [waveforms late {late_rise 15e-12}]]
    set expected [expr {92.0 / (1.0 + exp(15.0 / 50.0))}]
    expr {[dict get $f code] == 0 && [near [dict get $f cross_min_pct] $expected 0.1]
        && [dict get $f cross_min_pct] < 40.0 && [near [dict get $f skew_ps] 15.0 0.3]}
}

# A fall 15 ps late moves the crossing up to 0.92 / (1 + e^-0.3), 52.9 %.
case outdrv_post_fall_late_crosses_high {
    set f [figures [waveforms fall_late {late_fall 15e-12}]]
    set expected [expr {92.0 / (1.0 + exp(-15.0 / 50.0))}]
    expr {[dict get $f code] == 0 && [near [dict get $f cross_max_pct] $expected 0.1]
        && [near [dict get $f cross_min_pct] $expected 0.1]}
}

# WORST OF Y AND YN, IN BOTH ORDERS
# One output's rise 12 ps late and the other's 4 ps: the skew is the larger
# and the crossings are 0.92 / (1 + e^(d / tau)) for each.
case outdrv_post_skew_y_rise_later {
    set f [figures [waveforms y_rise_later {late_y 12e-12 late_yn 4e-12}]]
    expr {[near [dict get $f skew_ps] 12.0 0.3]
        && [near [dict get $f cross_min_pct] [expr {92.0 / (1.0 + exp(12.0 / 50.0))}] 0.1]
        && [near [dict get $f cross_max_pct] [expr {92.0 / (1.0 + exp(4.0 / 50.0))}] 0.1]}
}

case outdrv_post_skew_yn_rise_later {
    set f [figures [waveforms yn_rise_later {late_y 4e-12 late_yn 12e-12}]]
    expr {[near [dict get $f skew_ps] 12.0 0.3]
        && [near [dict get $f cross_min_pct] [expr {92.0 / (1.0 + exp(12.0 / 50.0))}] 0.1]
        && [near [dict get $f cross_max_pct] [expr {92.0 / (1.0 + exp(4.0 / 50.0))}] 0.1]}
}

# A SAMPLE ON THE LEVEL
# With tau = 34 ps / ln 2 each output passes its midpoint 34 ps after it
# starts to move, on a 2 ps sample, so a sample lies exactly on the level.
# Y's rise starts 10 ps late: its midpoint is that sample, 44 ps after the
# input edge, 10 ps after YN's.
case outdrv_post_sample_on_level {
    set path [waveforms on_level [list tau [expr {34e-12 / log(2)}] late_y 10e-12]]
    set on [regexp -line {^\S+ \S+ \S+ \S+ \S+ 1\.380000e\+00 } [read_file $path]]
    set f [figures $path]
    expr {$on && [dict get $f code] == 0 && [near [dict get $f skew_ps] 10.0 0.01]}
}

case outdrv_post_swing_y_lower {
    set f [figures [waveforms y_lower {y_high 0.90}]]
    near [dict get $f swing_pct] 90.0 0.01
}

case outdrv_post_swing_yn_lower {
    set f [figures [waveforms yn_lower {yn_high 0.91 y_low 0.005}]]
    near [dict get $f swing_pct] 90.5 0.01
}

# YN rests higher when low than Y does: the swing is 92 - 1.2 = 90.8 %.
case outdrv_post_swing_yn_low_higher {
    set f [figures [waveforms yn_low_higher {y_low 0.005 yn_low 0.012}]]
    near [dict get $f swing_pct] [expr {(0.92 - 0.012) * 100.0}] 0.01
}

case outdrv_post_edge_y_slower {
    set f [figures [waveforms y_slower {tau_y 60e-12}]]
    near [dict get $f edge_ps] [expr {60.0 * log(4)}] 0.3
}

case outdrv_post_edge_yn_slower {
    set f [figures [waveforms yn_slower {tau_yn 70e-12}]]
    near [dict get $f edge_ps] [expr {70.0 * log(4)}] 0.3
}

case outdrv_post_step_high_larger {
    set f [figures [waveforms high_larger {current_low 1.40e-3 current_high 1.43e-3}]]
    near [dict get $f supply_step_pct] [expr {0.03 / 1.415 * 100.0}] 1e-3
}

case outdrv_post_step_low_larger {
    set f [figures [waveforms low_larger {current_low 1.43e-3 current_high 1.40e-3}]]
    near [dict get $f supply_step_pct] [expr {0.03 / 1.415 * 100.0}] 1e-3
}

# BAD WAVEFORMS
# The waveforms begin 50 ps before the first input edge, after the time
# the static levels are read at, 100 ps before it.
case outdrv_post_no_sample_at_rest {
    set path [waveforms late_start {}]
    set kept {}
    foreach row [split [read_file $path] \n] {
        if {$row ne "" && [lindex $row 0] >= 7.95e-9} {
            lappend kept $row
        }
    }
    write_file $path "[join $kept \n]\n"
    set f [figures $path]
    expr {[dict get $f code] != 0
        && [string match "*no sample at 7.899e-09 s, the waveforms run from 7.95e-09 to*" [dict get $f output]]}
}

case outdrv_post_missing_file {
    set f [figures $cases/no_such.txt]
    expr {[dict get $f code] != 0 && [string match "*no waveforms*" [dict get $f output]]}
}

foreach {name expected} {
    garbled "*unparsed value*"
    short_row "*holds 9 fields, 10 expected*"
    time_backwards "*time does not increase*"
    flat_input "*the input has 0 edges*"
} {
    case outdrv_post_$name {
        set f [figures $cases/$name.txt]
        expr {[dict get $f code] != 0 && [string match $expected [dict get $f output]]}
    }
}
