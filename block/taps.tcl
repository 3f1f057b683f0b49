# TAP WINDOW
# Returns {earliest latest}, the leftmost and the rightmost site offsets from
# the stretch's left end at which count taps keep every point of the stretch
# and of its sides within farthest nm of a tie column, or an empty list when
# count taps cannot. Their midpoint, rounded down to the site, is such a
# placement too.
proc tap_window {stretch tap site count farthest} {
    lassign $stretch left right left_side right_side
    lassign $tap width column_left column_right
    set column [expr {$column_right - $column_left}]

    # A row end with no tie acts as a tie column that stands farthest beyond
    # it, so that the end and the gaps between columns obey one rule.
    lassign $left_side kind distance
    set tie_left [expr {$kind eq "end" ? $left - $distance - $farthest : $left - $distance}]
    lassign $right_side kind distance
    set tie_right [expr {$kind eq "end" ? $right + $distance + $farthest : $right + $distance}]
    if {$count == 0} {
        return [expr {$tie_right - $tie_left <= 2 * $farthest ? [list {} {}] : {}}]
    }

    # Offset limits
    set last [expr {($right - $left - $width) / $site}]
    set least_step [expr {($width + $site - 1) / $site}]
    set step [expr {(2 * $farthest + $column) / $site}]
    set first_latest [expr {($tie_left + 2 * $farthest - $left - $column_left) / $site}]
    set last_earliest [expr {-(($left + $column_right + 2 * $farthest - $tie_right) / $site)}]
    if {$last < 0 || ($count > 1 && $step < $least_step)} {
        return {}
    }

    # Rightmost taps from the left
    set latest {}
    for {set k 0} {$k < $count} {incr k} {
        set bound [expr {$last - ($count - 1 - $k) * $least_step}]
        set u [expr {$k == 0 ? min($first_latest, $bound) : min($u + $step, $bound)}]
        lappend latest $u
    }
    if {[lindex $latest 0] < 0 || [lindex $latest end] < $last_earliest} {
        return {}
    }

    # Leftmost taps from the right
    set earliest {}
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set bound [expr {$k * $least_step}]
        set u [expr {$k == $count - 1 ? max($last_earliest, $bound) : max($u - $step, $bound)}]
        set earliest [linsert $earliest 0 $u]
    }
    return [list $earliest $latest]
}

# TAP PLACES
# Each stretch is {left right left_side right_side} in nm, its ends on the
# site grid. A side is {end D} when the row ends D nm beyond the stretch with
# no tie on the way, or {tie D} when a tie column begins D nm beyond it. The
# tap is {width column_left column_right} in nm, its column measured from its
# left side. Returns the left x of every tap, in nm.
proc tap_places {stretches tap site reach} {
    foreach value [list $site $reach] {
        if {![string is entier -strict $value] || $value <= 0} {
            error "taps: site and reach must be positive whole nm, not {$site} and {$reach}"
        }
    }
    set usable [expr {[llength $tap] == 3}]
    foreach value $tap {
        if {![string is entier -strict $value]} {
            set usable 0
        }
    }
    if {$usable} {
        lassign $tap width column_left column_right
        set usable [expr {$width > 0 && $column_left >= 0 && $column_right > $column_left && $column_right <= $width}]
    }
    if {!$usable} {
        error "taps: the tap must be {width column_left column_right} in nm with its column inside it, not {$tap}"
    }

    set places {}
    set previous ""
    foreach stretch $stretches {
        # Stretch
        lassign $stretch left right left_side right_side
        if {[llength $stretch] != 4 || ![string is entier -strict $left] || ![string is entier -strict $right]
                || $right <= $left} {
            error "taps: a stretch must be {left right left_side right_side} with left < right in nm, not {$stretch}"
        }
        if {$previous ne "" && $left < $previous} {
            error "taps: stretch {$stretch} starts before the previous one ends at $previous"
        }
        set previous $right
        foreach side [list $left_side $right_side] {
            if {[llength $side] != 2 || [lindex $side 0] ni {end tie}
                    || ![string is entier -strict [lindex $side 1]] || [lindex $side 1] < 0} {
                error "taps: a side must be {end D} or {tie D} with D in whole nm, not {$side} in {$stretch}"
            }
        }

        # Fewest taps
        set last [expr {($right - $left - $width) / $site}]
        set most [expr {$last < 0 ? 0 : $last / (($width + $site - 1) / $site) + 1}]
        set count 0
        while {[llength [tap_window $stretch $tap $site $count $reach]] == 0} {
            incr count
            if {$count > $most} {
                error "taps: stretch $left to $right nm holds no set of taps that keeps every point within $reach nm of a tie"
            }
        }

        # Least reach with that count
        set low -1
        set high $reach
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[llength [tap_window $stretch $tap $site $count $middle]]} {
                set high $middle
            } else {
                set low $middle
            }
        }
        lassign [tap_window $stretch $tap $site $count $high] earliest latest
        foreach early $earliest late $latest {
            lappend places [expr {$left + ($early + $late) / 2 * $site}]
        }
    }
    return $places
}

# FREE STRETCHES
# Cells is a list of {left right master} in nm, for the cells placed in the
# row so far. Returns the free stretches between them, with their sides as
# tap_places takes them. A side counts the nearest driver's outer tie column,
# driver_inset nm in from its side, and is otherwise the end of the row or of
# the cells up to the next stretch.
proc row_stretches {row_left row_right cells driver driver_inset} {
    foreach value [list $row_left $row_right $driver_inset] {
        if {![string is entier -strict $value]} {
            error "taps: row ends and driver inset must be whole nm, not {$row_left} {$row_right} {$driver_inset}"
        }
    }
    foreach cell $cells {
        lassign $cell left right
        if {[llength $cell] != 3 || ![string is entier -strict $left] || ![string is entier -strict $right]
                || $right <= $left} {
            error "taps: a cell must be {left right master} with left < right in nm, not {$cell}"
        }
    }

    # Runs of abutting cells
    set runs [list [list $row_left $row_left {}]]
    foreach cell [lsort -integer -index 0 $cells] {
        lassign $cell left right
        if {$left > [lindex $runs end 1]} {
            lappend runs [list $left $right [list $cell]]
        } else {
            lset runs end 1 [expr {max($right, [lindex $runs end 1])}]
            lset runs end 2 [concat [lindex $runs end 2] [list $cell]]
        }
    }
    if {[lindex $runs end 1] < $row_right} {
        lappend runs [list $row_right $row_right {}]
    }

    set stretches {}
    for {set i 1} {$i < [llength $runs]} {incr i} {
        lassign [lindex $runs [expr {$i - 1}]] before_left left before
        lassign [lindex $runs $i] right after_right after
        set left_side [list end [expr {$left - $before_left}]]
        foreach cell $before {
            lassign $cell cell_left cell_right master
            if {$master eq $driver} {
                set left_side [list tie [expr {$left - $cell_right + $driver_inset}]]
            }
        }
        set right_side [list end [expr {$after_right - $right}]]
        foreach cell [lreverse $after] {
            lassign $cell cell_left cell_right master
            if {$master eq $driver} {
                set right_side [list tie [expr {$cell_left - $right + $driver_inset}]]
            }
        }
        lappend stretches [list $left $right $left_side $right_side]
    }
    return $stretches
}
