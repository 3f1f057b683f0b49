source [file join [file dirname [info script]] lib.tcl]
source $test_root/block/taps.tcl

set script $test_root/block/tap_pitch.tcl
set ties $test_root/tests/cases/tap_pitch/ties.txt
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2
set lefs [concat [list $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $test_root/tech/hv33_site.lef] \
    [lsort [glob $test_root/lef/*.lef]]]

# The geometry of tests/cases/tap_pitch/ties.txt, in nm
set site 480
set row_height 4620
set reach 10000
set tap {960 265 695}
set endcap_width 960
set driver_width 61440
set driver_inset 265

# ROWS
# A row is {sites cells}, each cell {master x orient}, with an endcap at
# either end and the driver, if any, at driver_x.
proc endcap_row {sites} {
    global site endcap_width
    set right [expr {$sites * $site}]
    return [list $sites [list [list hv33_endcap 0 N] [list hv33_endcap [expr {$right - $endcap_width}] FN]]]
}

proc endcap_stretch {sites} {
    global site endcap_width
    return [list $endcap_width [expr {$sites * $site - $endcap_width}] [list end $endcap_width] [list end $endcap_width]]
}

proc driver_stretches {sites driver_x} {
    global site endcap_width driver_width driver_inset
    set stretches {}
    if {$driver_x > $endcap_width} {
        lappend stretches [list $endcap_width $driver_x [list end $endcap_width] [list tie $driver_inset]]
    }
    set driver_right [expr {$driver_x + $driver_width}]
    if {$driver_right < $sites * $site - $endcap_width} {
        lappend stretches [list $driver_right [expr {$sites * $site - $endcap_width}] [list tie $driver_inset] [list end $endcap_width]]
    }
    return $stretches
}

proc with_taps {row places} {
    lassign $row sites cells
    foreach x $places {
        lappend cells [list hv33_tap $x N]
    }
    return [list $sites $cells]
}

proc tapped_endcap_row {sites} {
    global tap site reach
    return [with_taps [endcap_row $sites] [tap_places [list [endcap_stretch $sites]] $tap $site $reach]]
}

# The stretches come from row_stretches, as in block/pnr.tcl.
proc tapped_driver_row {sites driver_x orient} {
    global tap site reach endcap_width driver_width driver_inset
    lassign [endcap_row $sites] sites cells
    lappend cells [list hv33_outdrv $driver_x $orient]
    set widths [dict create hv33_endcap $endcap_width hv33_outdrv $driver_width]
    set spans {}
    foreach cell $cells {
        lassign $cell master x
        lappend spans [list $x [expr {$x + [dict get $widths $master]}] $master]
    }
    set stretches [row_stretches 0 [expr {$sites * $site}] $spans hv33_outdrv $driver_inset]
    return [with_taps [list $sites $cells] [tap_places $stretches $tap $site $reach]]
}

proc tap_count {row} {
    return [llength [lsearch -all -index 0 [lindex $row 1] hv33_tap]]
}

# Writes the rows one above another as a DEF, ROW_0 at the bottom.
proc write_rows {path rows} {
    global site row_height
    set widest 0
    set lines {}
    set components {}
    set n 0
    foreach row $rows {
        lassign $row sites cells
        set y [expr {$n * $row_height}]
        set widest [expr {max($widest, $sites)}]
        lappend lines "ROW ROW_$n hv33Site 0 $y N DO $sites BY 1 STEP $site 0 ;"
        foreach cell $cells {
            lassign $cell master x orient
            lappend components "- c[llength $components] $master + PLACED ( $x $y ) $orient ;"
        }
        incr n
    }
    set text "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN taps ;\n"
    append text "UNITS DISTANCE MICRONS 1000 ;\n"
    append text "DIEAREA ( 0 0 ) ( [expr {$widest * $site}] [expr {$n * $row_height}] ) ;\n"
    append text [join $lines \n]\n
    append text "COMPONENTS [llength $components] ;\n[join $components \n]\nEND COMPONENTS\nEND DESIGN\n"
    write_file $path $text
}

# Runs block/tap_pitch.tcl on the rows; returns {exit_code output}.
proc judge {name rows} {
    global script ties lefs
    set folder [scratch taps_$name]
    write_rows $folder/rows.def $rows
    return [run env TIE_TABLE=$ties LEF=$lefs DEF=$folder/rows.def \
        openroad -no_init -no_splash -exit $script]
}

# True when every row of the output passes and none fails.
proc all_pass {output rows} {
    set passed [llength [regexp -all -inline -line {^row ROW_\d+: .*: pass$} $output]]
    set failed [llength [regexp -all -inline -line {^row ROW_\d+: .*: fail$} $output]]
    return [expr {$passed == [llength $rows] && $failed == 0}]
}

proc row_line {output row} {
    if {![regexp -line "^row $row: .*$" $output line]} {
        return ""
    }
    return $line
}

# FEWEST TAPS
# Places each tap as far right as the site grid allows while the gap behind
# it stays within twice the reach. Returns the count, or -1 when the stretch
# cannot hold the taps.
proc greedy_count {stretch} {
    global tap site reach
    lassign $stretch left right left_side right_side
    lassign $tap width column_left column_right
    lassign $left_side kind distance
    set covered [expr {$kind eq "end" ? $left - $distance - $reach : $left - $distance}]
    lassign $right_side kind distance
    set target [expr {$kind eq "end" ? $right + $distance + $reach : $right + $distance}]
    set last [expr {($right - $left - $width) / $site}]
    set count 0
    set previous -1000000
    while {$target - $covered > 2 * $reach} {
        set u [expr {min($last, int(floor(double($covered + 2 * $reach - $column_left - $left) / $site)))}]
        if {$u < 0 || ($u - $previous) * $site < $width} {
            return -1
        }
        incr count
        set previous $u
        set covered [expr {$left + $u * $site + $column_right}]
    }
    return $count
}

# THE RULE BEFORE
# Taps counted as ceil(stretch / 20 um), centred in their shares and rounded
# down to the site.
proc old_places {left right} {
    global tap site
    set width [lindex $tap 0]
    set count [expr {int(ceil(double($right - $left) / 20000))}]
    set places {}
    for {set k 0} {$k < $count} {incr k} {
        set centre [expr {$left + ($right - $left) * (2 * $k + 1) / (2 * $count)}]
        lappend places [expr {$left + (($centre - $width / 2 - $left) / $site) * $site}]
    }
    return $places
}

# ROWS WITH ENDCAPS
case taps_277_sites {
    set rows [list [tapped_endcap_row 277]]
    lassign [judge 277_sites $rows] code output
    expr {$code == 0 && [all_pass $output $rows] && [tap_count [lindex $rows 0]] == 7}
}

case taps_305_sites {
    set rows [list [tapped_endcap_row 305]]
    lassign [judge 305_sites $rows] code output
    expr {$code == 0 && [all_pass $output $rows] && [tap_count [lindex $rows 0]] == 8}
}

case taps_old_rule_fails_277_sites {
    set rows [list [with_taps [endcap_row 277] [old_places $endcap_width [expr {277 * $site - $endcap_width}]]]]
    lassign [judge old_rule_277 $rows] code output
    expr {$code == 1 && [string match "*farthest point 10.345 um: fail" [row_line $output ROW_0]]}
}

# txfront's rows: three of endcaps and taps, and the driver's between its
# endcaps, which leaves no room for a tap.
case taps_txfront_rows {
    set rows [list [tapped_driver_row 132 $endcap_width N] [tapped_endcap_row 132]]
    lassign [judge txfront_rows $rows] code output
    expr {$code == 0 && [all_pass $output $rows]
          && [tap_count [lindex $rows 0]] == 0 && [tap_count [lindex $rows 1]] == 4}
}

# ROWS WITH THE DRIVER
# The driver at the left end, flipped at the right end, and in the middle.
case taps_driver_rows {
    set rows [list [tapped_driver_row 277 $endcap_width N] \
        [tapped_driver_row 277 [expr {277 * $site - $endcap_width - $driver_width}] FN] \
        [tapped_driver_row 277 [expr {70 * $site}] N]]
    lassign [judge driver_rows $rows] code output
    expr {$code == 0 && [all_pass $output $rows]}
}

# In a row of 270 sites, counting the driver's outer column saves a tap.
case taps_driver_column_counted {
    set beside_tie [tap_places {{62400 128640 {tie 265} {end 960}}} $tap $site $reach]
    set beside_end [tap_places {{62400 128640 {end 0} {end 960}}} $tap $site $reach]
    set mirrored [tap_places {{960 67200 {end 960} {tie 265}}} $tap $site $reach]
    expr {[llength $beside_tie] == 3 && [llength $beside_end] == 4 && [llength $mirrored] == 3}
}

# FREE STRETCHES
case taps_stretches_beside_driver {
    set right [expr {277 * $site}]
    set cells [list [list 0 960 hv33_endcap] [list [expr {$right - 960}] $right hv33_endcap]]
    set ok 1
    foreach driver_x [list 960 33600 [expr {$right - 960 - $driver_width}]] {
        set row_cells [linsert $cells 1 [list $driver_x [expr {$driver_x + $driver_width}] hv33_outdrv]]
        set stretches [row_stretches 0 $right $row_cells hv33_outdrv $driver_inset]
        if {$stretches ne [driver_stretches 277 $driver_x]} {
            set ok 0
        }
    }
    set ok
}

# Two drivers abut; each side counts the nearer one, and an untied cell
# between two stretches is covered from both.
case taps_stretches_nearest_driver {
    set cells {{0 960 hv33_endcap} {10000 71440 hv33_outdrv} {71440 132880 hv33_outdrv}
        {150000 151440 hv33_inv_1} {160000 160960 hv33_endcap}}
    set stretches [row_stretches 0 160960 $cells hv33_outdrv 265]
    expr {$stretches eq [list {960 10000 {end 960} {tie 265}} {132880 150000 {tie 265} {end 1440}} \
        {151440 160000 {end 1440} {end 960}}]}
}

case taps_stretches_no_cell {
    expr {[row_stretches 0 4800 {} hv33_outdrv 265] eq {{0 4800 {end 0} {end 0}}}}
}

case taps_stretches_garbled_cell {
    expr {[catch {row_stretches 0 4800 {{0 960}} hv33_outdrv 265} message] == 1
          && [string match "taps: a cell must be*" $message]}
}

case taps_stretches_garbled_row {
    expr {[catch {row_stretches 0 4.8um {} hv33_outdrv 265} message] == 1
          && [string match "taps: row ends and driver inset must be*" $message]}
}

# SWEEPS OVER THE ROW LENGTH
set sweep_rows {}
set sweep_output ""
case taps_sweep_endcaps_10_to_400_sites {
    for {set sites 10} {$sites <= 400} {incr sites} {
        lappend sweep_rows [tapped_endcap_row $sites]
    }
    lassign [judge sweep_endcaps $sweep_rows] code sweep_output
    expr {$code == 0 && [all_pass $sweep_output $sweep_rows]}
}

# Evenly spread columns leave every point within (row - count * column) /
# (2 * count) of a tie. On the site grid each column moves at most half a
# site from there, so the farthest point must lie within that much more.
case taps_sweep_endcaps_spread {
    set column [expr {[lindex $tap 2] - [lindex $tap 1]}]
    set uneven {}
    set n 0
    foreach row $sweep_rows {
        set count [tap_count $row]
        set even [expr {([lindex $row 0] * $site - $count * $column) / (2.0 * $count)}]
        if {![regexp {farthest point ([0-9.]+) um} [row_line $sweep_output ROW_$n] -> farthest]
                || 1000 * $farthest > $even + $site / 2} {
            lappend uneven "[lindex $row 0] sites"
        }
        incr n
    }
    expr {[llength $sweep_rows] == 391 && [llength $uneven] == 0 ? 1 : [lrange $uneven 0 2]}
}

case taps_sweep_driver_132_to_400_sites {
    set rows {}
    for {set sites 132} {$sites <= 400} {incr sites} {
        lappend rows [tapped_driver_row $sites $endcap_width N]
        lappend rows [tapped_driver_row $sites [expr {$sites * $site - $endcap_width - $driver_width}] FN]
    }
    lassign [judge sweep_driver $rows] code output
    expr {$code == 0 && [all_pass $output $rows]}
}

case taps_fewest_10_to_400_sites {
    set wrong {}
    for {set sites 10} {$sites <= 400} {incr sites} {
        set stretches [list [endcap_stretch $sites]]
        if {$sites >= 132} {
            lappend stretches {*}[driver_stretches $sites $endcap_width]
        }
        foreach stretch $stretches {
            set count [llength [tap_places [list $stretch] $tap $site $reach]]
            if {$count != [greedy_count $stretch]} {
                lappend wrong "$stretch: $count"
            }
        }
    }
    expr {[llength $wrong] == 0 ? 1 : [lrange $wrong 0 2]}
}

# LIMITS
# With ties 0.5 um beyond either end of a 19 um stretch, the gap is exactly
# 20 um and needs no tap; 1 nm more needs one.
case taps_gap_at_limit {
    set at [tap_places [list {0 19000 {tie 500} {tie 500}}] $tap $site $reach]
    set past [tap_places [list {0 19000 {tie 500} {tie 501}}] $tap $site $reach]
    expr {[llength $at] == 0 && [llength $past] == 1}
}

# A tap at 9.6 um has its column 9.865 um from the left end, and reaches a
# right end at 20.295 um; 1 nm more needs a second tap. The same in mirror.
case taps_end_at_limit {
    set at [tap_places [list {0 19680 {end 0} {end 615}}] $tap $site $reach]
    set past [tap_places [list {0 19680 {end 0} {end 616}}] $tap $site $reach]
    set at_mirrored [tap_places [list {0 19680 {end 615} {end 0}}] $tap $site $reach]
    set past_mirrored [tap_places [list {0 19680 {end 616} {end 0}}] $tap $site $reach]
    expr {$at eq {9600} && [llength $past] == 2 && [llength $at_mirrored] == 1 && [llength $past_mirrored] == 2}
}

# INPUTS
case taps_missing_argument {
    expr {[catch {tap_places [list [endcap_stretch 277]] $tap $site}] == 1}
}

case taps_garbled_stretch {
    expr {[catch {tap_places {{960 12x {end 960} {end 960}}} $tap $site $reach} message] == 1
          && [string match "taps: a stretch must be*" $message]}
}

case taps_short_stretch_record {
    expr {[catch {tap_places {{960 132000 {end 960}}} $tap $site $reach} message] == 1
          && [string match "taps: a stretch must be*" $message]}
}

case taps_unknown_side {
    expr {[catch {tap_places {{960 132000 {end 960} {wall 960}}} $tap $site $reach} message] == 1
          && [string match "taps: a side must be*" $message]}
}

case taps_negative_side {
    expr {[catch {tap_places {{960 132000 {end -960} {end 960}}} $tap $site $reach} message] == 1
          && [string match "taps: a side must be*" $message]}
}

case taps_unordered_stretches {
    expr {[catch {tap_places {{20000 40000 {end 960} {end 960}} {960 19000 {end 960} {end 960}}} $tap $site $reach} message] == 1
          && [string match "taps: stretch * starts before*" $message]}
}

case taps_column_outside_tap {
    expr {[catch {tap_places [list [endcap_stretch 277]] {960 265 1000} $site $reach} message] == 1
          && [string match "taps: the tap must be*" $message]}
}

case taps_garbled_reach {
    expr {[catch {tap_places [list [endcap_stretch 277]] $tap $site 10um} message] == 1
          && [string match "taps: site and reach must be*" $message]}
}

case taps_stretch_too_narrow {
    expr {[catch {tap_places {{0 480 {end 30000} {end 0}}} $tap $site $reach} message] == 1
          && [string match "taps: stretch 0 to 480 nm holds no set of taps*" $message]}
}

case taps_stretch_too_far {
    expr {[catch {tap_places {{0 4800 {end 30000} {end 0}}} $tap $site $reach} message] == 1
          && [string match "taps: stretch 0 to 4800 nm holds no set of taps*" $message]}
}
