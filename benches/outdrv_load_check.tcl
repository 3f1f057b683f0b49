#!/usr/bin/env tclsh

set limit_pct 15.0
source [file join [file dirname [file dirname [file normalize [info script]]]] tech figures.tcl]

# JUDGE
if {$argc != 3} {
    puts stderr "usage: tclsh benches/outdrv_load_check.tcl CORNER NGSPICE_OUTPUT REPORT"
    exit 2
}
lassign $argv corner output report

if {[catch {figures::read $output {tr_driver_ps tf_driver_ps tr_cap_ps tf_cap_ps} positive} figures]} {
    set line "$corner: FAIL, $figures"
    set failed 1
} else {
    set failed 0
    set parts {}
    set ratios {}
    foreach edge {rise fall} prefix {tr tf} {
        set driver [dict get $figures ${prefix}_driver_ps]
        set capacitor [dict get $figures ${prefix}_cap_ps]
        dict set ratios $edge [expr {$driver / $capacitor}]

        # Compared as a product so that exactly the limit passes without
        # depending on rounding in the division.
        if {$driver * 100.0 > (100.0 + $limit_pct) * $capacitor} {
            set failed 1
        }
        lappend parts [format "%s %.1f ps into the driver and %.1f ps into the capacitor (ratio %.3f)" \
            $edge $driver $capacitor [dict get $ratios $edge]]
    }
    set slower [expr {[dict get $ratios rise] >= [dict get $ratios fall] ? "rise" : "fall"}]
    set verdict [expr {$failed ? "FAIL" : "PASS"}]
    set line [format "%s: %s, slower edge %s, limit %.2f, %s" \
        $corner [join $parts ", "] $slower [expr {1.0 + $limit_pct / 100.0}] $verdict]
}

figures::finish $line $report $failed
