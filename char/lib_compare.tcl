#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "lib_compare: $message"
    exit 1
}

# STATEMENTS OF A LIBERTY FILE
# Returns {groups name value} for every attribute, in file order, where
# groups is the chain of group headers above it.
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
            if {![regexp {^(\w+)\s*\((.*)\)$} $body -> name argument]} {
                error "cannot read the group header \"$body\" in $path"
            }
            lappend groups "$name ([string trim $argument])"
        } elseif {$mark eq "\}"} {
            if {$body ne "" || [llength $groups] == 0} {
                error "unbalanced braces in $path"
            }
            set groups [lrange $groups 0 end-1]
        } elseif {[regexp {^(\w+)\s*:\s*(.*)$} $body -> name value]} {
            lappend result [list $groups $name [string trim $value {" }]]
        } elseif {[regexp {^(\w+)\s*\((.*)\)$} $body -> name value]} {
            lappend result [list $groups $name [string map {\" "" , " "} $value]]
        } else {
            error "cannot read the statement \"$body\" in $path"
        }
    }
    if {[llength $groups]} {
        error "unclosed group in $path"
    }
    if {[llength $result] == 0} {
        error "no statement in $path"
    }
    return $result
}

# KIND OF A FIGURE
# A table's values take the table's name (cell_rise, rise_power,
# rise_constraint), its indices and a leakage group's value the group's
# name and their own; every other attribute its own name.
proc kind {groups name} {
    set table [lindex [split [lindex $groups end] " "] 0]
    if {$name eq "values"} {
        return $table
    }
    if {[string match index_* $name] || $name eq "value"} {
        return "$table $name"
    }
    return $name
}

# MAIN
if {$argc != 2} {
    fail "usage: tclsh char/lib_compare.tcl COMMITTED REBUILT"
}
if {[catch {
    set old [statements [lindex $argv 0]]
    set new [statements [lindex $argv 1]]
} message]} {
    fail $message
}
if {[llength $old] != [llength $new]} {
    fail "[llength $old] statements in [lindex $argv 0], [llength $new] in [lindex $argv 1]"
}

set worst [dict create]
foreach a $old b $new {
    lassign $a groups name value
    lassign $b groups_new name_new value_new
    set where "[join $groups { / }] / $name"
    if {$groups ne $groups_new || $name ne $name_new} {
        fail "$where stands against [join $groups_new { / }] / $name_new"
    }
    set numbers [expr {[llength $value] > 0 && [llength $value] == [llength $value_new]}]
    foreach x $value y $value_new {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            set numbers 0
        }
    }
    if {!$numbers} {
        if {$value ne $value_new} {
            fail "$where is \"$value\" against \"$value_new\""
        }
        continue
    }
    set kind [kind $groups $name]
    foreach x $value y $value_new {
        if {$x == $y} {
            set change 0.0
        } elseif {$x == 0} {
            set change Inf
        } else {
            set change [expr {abs($y - $x) / abs($x)}]
        }
        if {![dict exists $worst $kind]} {
            dict set worst $kind [list 0 -1.0 {} {} {}]
        }
        lassign [dict get $worst $kind] count largest
        incr count
        if {$change > $largest} {
            dict set worst $kind [list $count $change $x $y $where]
        } else {
            dict set worst $kind [lreplace [dict get $worst $kind] 0 0 $count]
        }
    }
}

puts [format "%-24s %6s %10s %12s %12s  %s" kind figures change_pct committed rebuilt where]
foreach kind [lsort [dict keys $worst]] {
    lassign [dict get $worst $kind] count change x y where
    puts [format "%-24s %6d %10.4f %12s %12s  %s" $kind $count [expr {100 * $change}] $x $y $where]
}
