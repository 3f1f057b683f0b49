#!/usr/bin/env tclsh

# The delays of a MUX2's Verilog model come from its Liberty at an input
# slew of 100 ps into four times the switching pin's own capacitance. A
# difference between the delays from the two edges of S to one edge of Y
# lengthens one serial bit of each pair and shortens the other by as much.
set limit_ps 50.0

proc fail {message} {
    puts "FAIL, $message"
    exit 1
}

if {$argc != 2} {
    puts stderr "usage: tclsh benches/mux_select_check.tcl CORNER VERILOG_MODEL"
    exit 2
}
lassign $argv corner path
if {![file isfile $path]} {
    fail "no Verilog model at $path"
}
set handle [open $path]
set text [read $handle]
close $handle

# Which edge of S moves Y under a condition: Y follows S with A0 low and A1
# high, and its complement with A0 high and A1 low. Any other condition
# leaves the edge of S unknown.
proc select_sense {condition} {
    set levels [dict create]
    foreach literal [split $condition &] {
        set literal [string trim $literal]
        if {![regexp {^(~?)(A0|A1)$} $literal -> inverted pin] || [dict exists $levels $pin]} {
            return ""
        }
        dict set levels $pin [expr {$inverted eq "" ? 1 : 0}]
    }
    if {[dict size $levels] != 2 || [dict get $levels A0] == [dict get $levels A1]} {
        return ""
    }
    return [expr {[dict get $levels A1] ? "follows" : "inverts"}]
}

# LARGEST DELAY FROM EACH EDGE OF S TO EACH EDGE OF Y
# Delays are kept in whole femtoseconds, so that a difference compares
# exactly with the limit.
set number {[0-9]+\.?[0-9]*}
set delays [dict create]
set in_specify 0
foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "specify"} {
        set in_specify 1
        continue
    }
    if {$line eq "endspecify"} {
        set in_specify 0
        continue
    }
    if {!$in_specify || ![string match "*=>*" $line]} {
        continue
    }
    if {![regexp "^(?:if \\((\[^)\]*)\\) )?\\((A0|A1|S) => Y\\) = \\(($number), ($number)\\);$" $line -> condition pin rise fall]} {
        fail "$corner: unparsed specify line: $line"
    }
    if {$pin ne "S"} {
        continue
    }
    set sense [select_sense $condition]
    if {$sense eq ""} {
        fail "$corner: the condition of this path does not tell which edge of S moves Y: $line"
    }
    foreach y_edge {rise fall} {
        set value [set $y_edge]
        if {$value <= 0} {
            fail "$corner: a delay from S to Y $y_edge is not positive: $line"
        }
        set s_edge [expr {$sense eq "follows" ? $y_edge : [dict get {rise fall fall rise} $y_edge]}]
        set femtoseconds [expr {round($value * 1e6)}]
        if {![dict exists $delays $s_edge $y_edge] || $femtoseconds > [dict get $delays $s_edge $y_edge]} {
            dict set delays $s_edge $y_edge $femtoseconds
        }
    }
}
foreach s_edge {rise fall} {
    foreach y_edge {rise fall} {
        if {![dict exists $delays $s_edge $y_edge]} {
            fail "$corner: no delay from S $s_edge to Y $y_edge"
        }
    }
}

# COMPARE
set limit_fs [expr {round($limit_ps * 1e3)}]
set worst ""
set lines {}
foreach y_edge {rise fall} {
    set rising [dict get $delays rise $y_edge]
    set falling [dict get $delays fall $y_edge]
    set difference [expr {abs($rising - $falling)}]
    set slower [expr {$rising > $falling ? "rising S slower" : ($rising < $falling ? "falling S slower" : "equal")}]
    set verdict [expr {$difference >= $limit_fs ? "FAIL" : "PASS"}]
    lappend lines [format "%s: Y %s, %.1f ps from S rising, %.1f ps from S falling, difference %.1f ps (%s), limit %.0f ps, %s" \
        $corner $y_edge [expr {$rising / 1e3}] [expr {$falling / 1e3}] [expr {$difference / 1e3}] $slower $limit_ps $verdict]
    if {$worst eq "" || $difference > [lindex $worst 1]} {
        set worst [list $y_edge $difference $slower]
    }
}
lassign $worst y_edge difference slower
set failed [expr {$difference >= $limit_fs}]
lappend lines [format "%s: largest difference %.1f ps at Y %s (%s), limit %.0f ps, %s" \
    $corner [expr {$difference / 1e3}] $y_edge $slower $limit_ps [expr {$failed ? "FAIL" : "PASS"}]]
puts [join $lines \n]
exit $failed
