#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] tech liberty_read.tcl]

proc fail {message} {
    puts stderr "pin_cap: $message"
    exit 1
}

# Returns the capacitance of one pin as a SPICE value with its unit suffix.
proc pin_capacitance {path cell pin} {
    set suffixes {{1 pf} p {1 ff} f}
    set units {}
    set values {}
    foreach statement [liberty_read::statements $path] {
        lassign $statement groups name value
        if {[llength $groups] == 1 && $name eq "capacitive_load_unit"} {
            lappend units $value
        }
        if {[llength $groups] == 3 && [lindex $groups 1] eq [list cell $cell]
                && [lindex $groups 2] eq [list pin $pin] && $name eq "capacitance"} {
            lappend values $value
        }
    }
    set unit [join [string tolower [lindex $units 0]]]
    if {[llength $units] != 1 || ![dict exists $suffixes $unit]} {
        error "no capacitive_load_unit of 1 pF or 1 fF in $path"
    }
    if {[llength $values] == 0} {
        error "no capacitance of pin $pin of cell $cell in $path"
    }
    if {[llength $values] > 1} {
        error "pin $pin of cell $cell has [llength $values] capacitances in $path"
    }
    set value [lindex $values 0]
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        error "the capacitance of pin $pin of cell $cell is not a positive number: $value"
    }
    return $value[dict get $suffixes $unit]
}

# MAIN
if {$argc != 5} {
    puts stderr "usage: tclsh benches/pin_cap.tcl LIBERTY CELL PIN PARAMETER OUTPUT"
    exit 2
}
lassign $argv path cell pin parameter output
if {[catch {pin_capacitance $path $cell $pin} value]} {
    fail $value
}
set handle [open $output w]
puts $handle "* Capacitance of pin $pin of $cell in $path"
puts $handle ".param $parameter=$value"
close $handle
puts "pin_cap: $parameter=$value, pin $pin of $cell in $path"
