# SETTINGS
# TIE_TABLE, and either ODB or DEF with LEF (a list of files), come from the
# environment.
set reach 10.0  ;# um from any point of a row to a tie, half of LU.a and LU.b

proc fail {message} {
    puts "tap_pitch: $message"
    puts "tap_pitch: FAIL"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        return ""
    }
    return [string trim $::env($name)]
}

proc count {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

source [file join [file dirname [file normalize [info script]]] tie_table.tcl]

proc um {value dbu} {
    return [format %.3f [expr {double($value) / $dbu}]]
}

# DATABASE
proc read_database {} {
    set odb [setting ODB]
    set def [setting DEF]
    if {($odb eq "") == ($def eq "")} {
        fail "give either ODB, or DEF with LEF"
    }
    if {$odb ne ""} {
        if {![file isfile $odb] || ![file readable $odb]} {
            fail "no database $odb"
        }
        if {[catch {read_db $odb} message]} {
            fail "unreadable database $odb: $message"
        }
        set source $odb
    } else {
        set lefs [setting LEF]
        if {$lefs eq ""} {
            fail "DEF is given without LEF"
        }
        foreach path [concat $lefs [list $def]] {
            if {![file isfile $path] || ![file readable $path]} {
                fail "no file $path"
            }
        }
        foreach lef $lefs {
            if {[catch {read_lef $lef} message]} {
                fail "unreadable LEF $lef: $message"
            }
        }
        if {[catch {read_def $def} message]} {
            fail "unreadable DEF $def: $message"
        }
        set source $def
    }
    set block [ord::get_db_block]
    if {$block eq "NULL" || $block eq ""} {
        fail "$source holds no block"
    }
    return [list $block $source]
}

# TIE COLUMNS OF THE INSTANCES
# Returns a dict of row name -> list of {left right} in database units.
proc row_columns {block rows table dbu} {
    set found [dict create]
    foreach row $rows {
        dict set found [$row getName] {}
    }
    set checked [dict create]
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set name [$master getName]
        if {![dict exists $table $name]} {
            fail "master $name of [$inst getName] is not in the tie table"
        }
        lassign [dict get $table $name] width columns
        if {![dict exists $checked $name]} {
            if {round($width * $dbu) != [$master getWidth]} {
                fail "master $name is [um [$master getWidth] $dbu] um wide in the database and $width um in the tie table"
            }
            dict set checked $name 1
        }
        if {[llength $columns] == 0} {
            continue
        }

        if {![$inst isPlaced]} {
            fail "[$inst getName] ($name) carries ties but is not placed"
        }
        set box [$inst getBBox]
        set x [$box xMin]
        set orient [$inst getOrient]
        switch -- $orient {
            R0 - MX { set mirrored 0 }
            R180 - MY { set mirrored 1 }
            default { fail "[$inst getName] ($name) carries ties and is placed in $orient" }
        }
        set cell_width [$master getWidth]

        set home ""
        foreach row $rows {
            set row_box [$row getBBox]
            if {[$row_box yMin] == [$box yMin] && [$row_box yMax] == [$box yMax]
                    && [$box xMax] > [$row_box xMin] && [$box xMin] < [$row_box xMax]} {
                set home $row
                break
            }
        }
        if {$home eq ""} {
            fail "[$inst getName] ($name) carries ties but stands in no row"
        }

        foreach {left right} $columns {
            set left [expr {round($left * $dbu)}]
            set right [expr {round($right * $dbu)}]
            if {$mirrored} {
                lassign [list [expr {$cell_width - $right}] [expr {$cell_width - $left}]] left right
            }
            dict lappend found [$home getName] [list [expr {$x + $left}] [expr {$x + $right}]]
        }
    }
    return $found
}

# ROW RULE
# Returns {columns worst_gap gap_left gap_right end_left end_right doubled},
# where doubled is twice the distance from the row's farthest point to a
# tie, so that it stays a whole number of database units.
proc row_reach {row_left row_right columns} {
    set merged {}
    foreach column [lsort -integer -index 0 $columns] {
        lassign $column left right
        set left [expr {max($left, $row_left)}]
        set right [expr {min($right, $row_right)}]
        if {$right <= $left} {
            continue
        }
        if {[llength $merged] && $left <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($right, [lindex $merged end 1])}]
        } else {
            lappend merged [list $left $right]
        }
    }
    if {[llength $merged] == 0} {
        return [list 0 {} {} {} {} {} {}]
    }

    set worst -1
    set gap_left {}
    set gap_right {}
    for {set i 1} {$i < [llength $merged]} {incr i} {
        set from [lindex $merged [expr {$i - 1}] 1]
        set to [lindex $merged $i 0]
        if {$to - $from > $worst} {
            set worst [expr {$to - $from}]
            set gap_left $from
            set gap_right $to
        }
    }
    set end_left [expr {[lindex $merged 0 0] - $row_left}]
    set end_right [expr {$row_right - [lindex $merged end 1]}]
    set doubled [expr {max($worst, 2 * $end_left, 2 * $end_right)}]
    if {$worst < 0} {
        set worst {}
    }
    return [list [llength $merged] $worst $gap_left $gap_right $end_left $end_right $doubled]
}

# MAIN
if {[setting TIE_TABLE] eq ""} {
    fail "TIE_TABLE is not set"
}
if {[catch {tie_table::load [setting TIE_TABLE]} table]} {
    fail $table
}
lassign [read_database] block source
set dbu [$block getDbUnitsPerMicron]
set doubled_limit [expr {round(2 * $reach * $dbu)}]
set rows [$block getRows]
if {[llength $rows] == 0} {
    fail "$source holds no row"
}
set found [row_columns $block $rows $table $dbu]

set failed 0
set worst_row ""
set worst_doubled -1
foreach row $rows {
    set name [$row getName]
    set box [$row getBBox]
    lassign [row_reach [$box xMin] [$box xMax] [dict get $found $name]] count gap gap_left gap_right end_left end_right doubled
    if {$count == 0} {
        puts "row $name: no tie column: fail"
        incr failed
        set doubled Inf
    } else {
        if {$gap eq ""} {
            set gap_text "no gap"
        } else {
            set gap_text "worst gap [um $gap $dbu] um (x [um $gap_left $dbu] to [um $gap_right $dbu])"
        }
        set verdict pass
        if {$doubled > $doubled_limit} {
            set verdict fail
            incr failed
        }
        puts "row $name: [count $count "tie column"], $gap_text, ends [um $end_left $dbu] and [um $end_right $dbu] um,\
              farthest point [um [expr {$doubled / 2.0}] $dbu] um: $verdict"
    }
    if {$doubled > $worst_doubled} {
        set worst_row $name
        set worst_doubled $doubled
    }
}

if {$worst_doubled == Inf} {
    puts "worst row $worst_row: no tie"
} else {
    puts "worst row $worst_row: farthest point [um [expr {$worst_doubled / 2.0}] $dbu] um from a tie, limit [format %.3f $reach] um"
}
if {$failed} {
    puts "tap_pitch: FAIL, $failed of [count [llength $rows] row]"
    exit 1
}
puts "tap_pitch: PASS, [count [llength $rows] row] of $source"
exit 0
