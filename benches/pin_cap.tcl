#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "pin_cap: $message"
    exit 1
}

# STATEMENTS OF A LIBERTY FILE
# Returns {groups name value} for every simple attribute, where groups is the
# chain of group headers above it, each as {kind argument}.
proc statements {path} {
    if {![file isfile $path]} {
        error "no Liberty file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\\\n} $text " " text
    set pieces [regexp -all -inline -- {[^{};]*[{};]} $text]
    if {[string trim [string range $text [string length [join $pieces ""]] end]] ne ""} {
        error "text after the last statement in $path"
    }
    set result {}
    set groups {}
    foreach piece $pieces {
        set mark [string index $piece end]
        set body [string trim [string range $piece 0 end-1]]
        if {$mark eq "\{"} {
            if {![regexp {^(\w+)\s*\((.*)\)$} $body -> kind argument]} {
                error "cannot read the group header \"$body\" in $path"
            }
            lappend groups [list $kind [string trim $argument {" }]]
        } elseif {$mark eq "\}"} {
            if {$body ne "" || [llength $groups] == 0} {
                error "unbalanced braces in $path"
            }
            set groups [lrange $groups 0 end-1]
        } elseif {[regexp {^(\w+)\s*:\s*(.*)$} $body -> name value]} {
            lappend result [list $groups $name [string trim $value {" }]]
        } elseif {[regexp {^(\w+)\s*\((.*)\)$} $body -> name value]} {
            lappend result [list $groups $name [string map {\" "" , " "} $value]]
        } elseif {$body ne ""} {
            error "cannot read the statement \"$body\" in $path"
        }
    }
    if {[llength $groups]} {
        error "unclosed group in $path"
    }
    return $result
}

# Returns the capacitance of one pin as a SPICE value with its unit suffix.
proc pin_capacitance {path cell pin} {
    set suffixes {{1 pf} p {1 ff} f}
    set units {}
    set values {}
    foreach statement [statements $path] {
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
