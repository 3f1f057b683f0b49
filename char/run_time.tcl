#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "run_time: $message"
    exit 1
}

# The second line of the shell's times holds the children's user and system time.
proc seconds {path} {
    if {![file isfile $path]} {
        error "no processor time in $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] != 2
        || ![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [string trim [lindex $lines 1]] -> user_m user_s system_m system_s]} {
        error "cannot read the processor time in $path"
    }
    return [expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}]
}

# KIND OF A RUN FOLDER
# arc3/slew0.02 is an arc table row, constraint1/row2 a constraint row,
# axis1.0 a probe of the load axis, charge_D or charge2 an input charge run.
proc kind {folder} {
    if {![regexp {^([a-z]+)} [file tail [lindex [file split $folder] 0]] -> kind]} {
        error "run folder $folder has no kind"
    }
    return $kind
}

if {$argc != 1} {
    fail "usage: tclsh char/run_time.tcl FOLDER (build/char/CORNER)"
}
set top [lindex $argv 0]
if {![file isdirectory $top]} {
    fail "no run folder $top"
}

set totals [dict create]
set count 0
foreach cell_folder [lsort [glob -nocomplain -type d -directory $top *]] {
    set cell [file tail $cell_folder]
    foreach deck [lsort [glob -nocomplain -directory $cell_folder */deck.sp */*/deck.sp]] {
        set folder [file dirname $deck]
        set relative [string range $folder [string length $cell_folder]+1 end]
        if {[catch {
            set used [seconds [file join $folder cpu.txt]]
            set kind [kind $relative]
        } message]} {
            fail $message
        }
        if {![dict exists $totals "$cell $kind"]} {
            dict set totals "$cell $kind" 0.0
        }
        dict set totals "$cell $kind" [expr {[dict get $totals "$cell $kind"] + $used}]
        incr count
    }
}
if {$count == 0} {
    fail "no deck under $top"
}

set sum 0.0
foreach key [lsort [dict keys $totals]] {
    set value [dict get $totals $key]
    puts [format "%-14s %-11s %8.1f" {*}$key $value]
    set sum [expr {$sum + $value}]
}
puts [format "%-26s %8.1f  (%d decks)" total $sum $count]
