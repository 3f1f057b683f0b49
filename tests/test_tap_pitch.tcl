source [file join [file dirname [info script]] lib.tcl]

set cases $test_root/tests/cases/tap_pitch
set script $test_root/block/tap_pitch.tcl
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2
set lefs [concat [list $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $test_root/tech/hv33_site.lef] \
    [lsort [glob $test_root/lef/*.lef]]]

# Checks one DEF case; returns {exit_code output}.
proc check_def {name {table ties.txt}} {
    global cases script lefs
    return [run env TIE_TABLE=$cases/$table LEF=$lefs DEF=$cases/$name.def \
        openroad -no_init -no_splash -exit $script]
}

proc row_line {output row} {
    if {![regexp -line "^row $row: .*$" $output line]} {
        return ""
    }
    return $line
}

# GAPS AND ROW ENDS
case tap_pitch_gap_20 {
    lassign [check_def gap_20] code output
    expr {$code == 0 && [string match "*worst gap 20.000 um*: pass" [row_line $output ROW_0]]
          && [string match "*tap_pitch: PASS*" $output]}
}

case tap_pitch_gap_20_48 {
    lassign [check_def gap_20_48] code output
    expr {$code == 1 && [string match "*worst gap 20.480 um*: fail" [row_line $output ROW_0]]
          && [string match "*tap_pitch: FAIL*" $output]}
}

case tap_pitch_end_10 {
    lassign [check_def end_10] code output
    expr {$code == 0 && [string match "*ends 10.000 and 9.730 um*: pass" [row_line $output ROW_0]]}
}

case tap_pitch_end_10_48 {
    lassign [check_def end_10_48] code output
    expr {$code == 1 && [string match "*ends 10.480 and 9.730 um*: fail" [row_line $output ROW_0]]}
}

# The same pair at the right end: the tap's column runs from 9.730 to
# 10.160 um, in a row of 20.160 or 20.640 um.
case tap_pitch_end_right_10 {
    lassign [check_def end_right_10] code output
    expr {$code == 0 && [string match "*ends 9.730 and 10.000 um*: pass" [row_line $output ROW_0]]}
}

case tap_pitch_end_right_10_48 {
    lassign [check_def end_right_10_48] code output
    expr {$code == 1 && [string match "*ends 9.730 and 10.480 um*: fail" [row_line $output ROW_0]]}
}

# UNEQUAL GAPS, IN BOTH ORDERS
# Three taps in a row of 34.560 um, with gaps of 20.000 (or 20.480) and
# 10.000 um between their columns, the larger first or second.
foreach {name code expected} {
    gaps_larger_first_20     0 "*3 tie columns, worst gap 20.000 um (x 1.655 to 21.655)*: pass"
    gaps_larger_first_20_48  1 "*3 tie columns, worst gap 20.480 um (x 1.655 to 22.135)*: fail"
    gaps_larger_second_20    0 "*3 tie columns, worst gap 20.000 um (x 12.085 to 32.085)*: pass"
    gaps_larger_second_20_48 1 "*3 tie columns, worst gap 20.480 um (x 12.085 to 32.565)*: fail"
} {
    case tap_pitch_$name {
        lassign [check_def $name] got output
        expr {$got == $code && [string match $expected [row_line $output ROW_0]]}
    }
}

case tap_pitch_no_tie {
    lassign [check_def no_tie] code output
    expr {$code == 1 && [string match "*no tie column: fail" [row_line $output ROW_0]]}
}

# THE DRIVER'S OWN COLUMNS
case tap_pitch_driver_only {
    lassign [check_def driver_only] code output
    expr {$code == 0 && [string match "*5 tie columns, worst gap 19.095 um*: pass" [row_line $output ROW_0]]}
}

case tap_pitch_driver_flipped {
    lassign [check_def driver_flipped] code output
    expr {$code == 0 && [string match "*5 tie columns, worst gap 19.095 um*: pass" [row_line $output ROW_0]]}
}

# With the test table, the driver's columns lie at 16, 35 and 55 um of its
# 61.44, so only the flipped driver leaves the left end within reach.
case tap_pitch_one_sided_driver {
    lassign [check_def driver_tap_right ties_one_sided.txt] code output
    expr {$code == 1 && [string match "*ends 16.960 and 1.225 um*: fail" [row_line $output ROW_0]]}
}

case tap_pitch_one_sided_driver_flipped {
    lassign [check_def driver_flipped_tap_right ties_one_sided.txt] code output
    expr {$code == 0 && [string match "*ends 6.970 and 1.225 um*: pass" [row_line $output ROW_0]]}
}

# WORST OF TWO ROWS
case tap_pitch_violation_first {
    lassign [check_def violation_first] code output
    expr {$code == 1 && [string match "*: fail" [row_line $output ROW_0]]
          && [string match "*: pass" [row_line $output ROW_1]]
          && [string match "*worst row ROW_0: farthest point 10.240 um*" $output]}
}

case tap_pitch_violation_second {
    lassign [check_def violation_second] code output
    expr {$code == 1 && [string match "*: pass" [row_line $output ROW_0]]
          && [string match "*: fail" [row_line $output ROW_1]]
          && [string match "*worst row ROW_1: farthest point 10.240 um*" $output]}
}

case tap_pitch_larger_first {
    lassign [check_def larger_first] code output
    expr {$code == 0 && [string match "*worst row ROW_0: farthest point 10.000 um*" $output]}
}

case tap_pitch_larger_second {
    lassign [check_def larger_second] code output
    expr {$code == 0 && [string match "*worst row ROW_1: farthest point 10.000 um*" $output]}
}

# TABLES
case tap_pitch_unknown_master {
    lassign [check_def gap_20 ties_no_tap.txt] code output
    expr {$code == 1 && [string match "*master hv33_tap of tap_0 is not in the tie table*" $output]}
}

case tap_pitch_wrong_width {
    lassign [check_def gap_20 ties_wrong_width.txt] code output
    expr {$code == 1 && [string match "*hv33_tap is 0.960 um wide in the database and 1.440 um*" $output]}
}

case tap_pitch_garbled_table {
    lassign [check_def gap_20 ties_garbled.txt] code output
    expr {$code == 1 && [string match "*unparsed line: hv33_tap 0.960 0.265*" $output]}
}

case tap_pitch_missing_table {
    lassign [check_def gap_20 no_such_table.txt] code output
    expr {$code == 1 && [string match "*no tie table*" $output]}
}

# DATABASES
case tap_pitch_odb {
    set folder [scratch tap_pitch_odb]
    set writer $folder/write.tcl
    set lines {}
    foreach lef $lefs {
        lappend lines [list read_lef $lef]
    }
    lappend lines [list read_def $cases/gap_20_48.def] [list write_db $folder/rows.odb]
    write_file $writer [join $lines \n]\n
    lassign [run openroad -no_init -no_splash -exit $writer] code output
    if {$code != 0} {
        return 0
    }
    lassign [run env TIE_TABLE=$cases/ties.txt ODB=$folder/rows.odb openroad -no_init -no_splash -exit $script] code output
    expr {$code == 1 && [string match "*worst gap 20.480 um*: fail" [row_line $output ROW_0]]}
}

case tap_pitch_missing_database {
    lassign [run env TIE_TABLE=$cases/ties.txt ODB=$test_root/build/tests/no_such.odb \
        openroad -no_init -no_splash -exit $script] code output
    expr {$code == 1 && [string match "*no database*" $output]}
}

case tap_pitch_garbled_database {
    set folder [scratch tap_pitch_garbled_database]
    write_file $folder/garbled.odb "not a database\n"
    lassign [run env TIE_TABLE=$cases/ties.txt ODB=$folder/garbled.odb \
        openroad -no_init -no_splash -exit $script] code output
    expr {$code == 1 && [string match "*unreadable database*" $output]}
}

case tap_pitch_garbled_def {
    lassign [check_def garbled] code output
    expr {$code == 1 && [string match "*unreadable DEF*" $output]}
}

case tap_pitch_missing_def {
    lassign [check_def no_such_case] code output
    expr {$code == 1 && [string match "*no file*no_such_case.def*" $output]}
}
