source [file join [file dirname [info script]] lib.tcl]

set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set checker $test_root/tech/row_check.py
set cases $test_root/tests/cases/row_check

proc read_only {args} {
    global python checker cases
    set command [list $python $checker --top cell_row]
    foreach {deck report output} $args {
        lappend command --report $deck $cases/$report $cases/$output
    }
    return [run {*}$command]
}

# CLEAN AND ONE VIOLATION
case row_check_clean {
    lassign [read_only main clean.lyrdb main_finished.txt] code output
    expr {$code == 0 && [string match "*main: 2 rules, 0 violations*" $output]}
}

case row_check_one_violation {
    lassign [read_only main one_violation.lyrdb main_finished.txt] code output
    expr {$code == 1 && [regexp {\n  M1\.b +1\n} $output]}
}

case row_check_maximal_one_violation {
    lassign [read_only maximal one_violation.lyrdb maximal_one.txt] code output
    expr {$code == 1 && [regexp {maximal: 2 rules, 1 violations} $output]}
}

case row_check_violation_after_clean {
    lassign [read_only main clean.lyrdb main_finished.txt maximal one_violation.lyrdb maximal_one.txt] code output
    expr {$code == 1}
}

case row_check_violation_before_clean {
    lassign [read_only main one_violation.lyrdb main_finished.txt maximal clean.lyrdb maximal_clean.txt] code output
    expr {$code == 1}
}

# REPORTS THAT CANNOT BE USED
case row_check_missing_report {
    lassign [read_only main no_such.lyrdb main_finished.txt] code output
    expr {$code == 2 && [string match "*no report*" $output]}
}

case row_check_garbled_report {
    lassign [read_only main garbled.lyrdb main_finished.txt] code output
    expr {$code == 2 && [string match "*unreadable report*" $output]}
}

case row_check_other_top_cell {
    lassign [read_only main other_top.lyrdb main_finished.txt] code output
    expr {$code == 2 && [string match "*top cell 'other_row'*" $output]}
}

case row_check_undeclared_rule {
    lassign [read_only main undeclared_rule.lyrdb main_finished.txt] code output
    expr {$code == 2 && [string match "*undeclared rule 'M1.bb'*" $output]}
}

case row_check_no_rules {
    lassign [read_only main no_rules.lyrdb main_finished.txt] code output
    expr {$code == 2 && [string match "*declared no rule*" $output]}
}

# DECKS THAT DID NOT FINISH
case row_check_unfinished_deck {
    lassign [read_only main clean.lyrdb main_unfinished.txt] code output
    expr {$code == 2 && [string match "*did not finish*" $output]}
}

case row_check_missing_output {
    lassign [read_only main clean.lyrdb no_such.txt] code output
    expr {$code == 2 && [string match "*no output*" $output]}
}

case row_check_maximal_total_differs {
    lassign [read_only maximal clean.lyrdb maximal_one.txt] code output
    expr {$code == 2 && [string match "*0 violations, but the deck counted 1*" $output]}
}

case row_check_unusable_after_clean {
    lassign [read_only main clean.lyrdb main_finished.txt maximal garbled.lyrdb maximal_clean.txt] code output
    expr {$code == 2}
}

# ROW INPUTS
case row_check_missing_cell_gds {
    set folder [scratch row_check_missing_cell_gds]
    lassign [run $python $checker hv33_none --gds $folder --out $folder] code output
    expr {$code == 2 && [string match "*missing*" $output]}
}

# DECKS THAT STOP
# A stand-in klayout on PATH stops the deck; the row is built from cells that
# hold only their boundary.
proc stopped_deck {name script} {
    global python checker cases
    set folder [scratch $name]
    file mkdir $folder/bin
    write_file $folder/bin/klayout "#!/bin/sh\n$script\n"
    file attributes $folder/bin/klayout -permissions 0755
    set cells {hv33_tap 960 hv33_endcap 960 cell 1440}
    lassign [run $python $cases/boundary_cells.py $folder {*}$cells] code output
    if {$code} {
        error "could not write the cells: $output"
    }
    return [run env PATH=$folder/bin:$::env(PATH) $python $checker cell --gds $folder --out $folder]
}

case row_check_deck_crash {
    lassign [stopped_deck row_check_deck_crash "exit 3"] code output
    expr {$code == 2 && [string match "*main deck exited with 3*" $output]}
}

case row_check_deck_without_report {
    lassign [stopped_deck row_check_deck_without_report "echo started"] code output
    expr {$code == 2 && [string match "*main deck did not finish*" $output]}
}

case row_check_deck_error_line {
    lassign [stopped_deck row_check_deck_error_line \
        "echo \"ERROR: RuntimeError: Unable to open file\"; echo \"KLayout DRC run for tables 'main' completed in 1 seconds\""] code output
    expr {$code == 2 && [string match "*main deck reported an error*" $output]}
}
