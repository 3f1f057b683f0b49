#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] tech liberty_read.tcl]

proc fail {message} {
    puts stderr "lib_compare: $message"
    exit 1
}

# KIND OF A FIGURE
# A table's values take the table's name (cell_rise, rise_power,
# rise_constraint), its indices and a leakage group's value the group's
# name and their own; every other attribute its own name.
proc kind {groups name} {
    set table [lindex $groups end 0]
    if {$name eq "values"} {
        return $table
    }
    if {[string match index_* $name] || $name eq "value"} {
        return "$table $name"
    }
    return $name
}

proc path {groups} {
    return [join [lmap group $groups {format "%s (%s)" {*}$group}] " / "]
}

# MAIN
if {$argc != 2} {
    fail "usage: tclsh char/lib_compare.tcl COMMITTED REBUILT"
}
if {[catch {
    set old [liberty_read::statements [lindex $argv 0]]
    set new [liberty_read::statements [lindex $argv 1]]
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
    set where "[path $groups] / $name"
    if {$groups ne $groups_new || $name ne $name_new} {
        fail "$where stands against [path $groups_new] / $name_new"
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
