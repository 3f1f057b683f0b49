source [file join [file dirname [file normalize [info script]]] lib.tcl]

set script $test_root/char/run_time.tcl

# A run tree: each entry is {cell folder times_text}, where an empty
# times_text leaves the folder without cpu.txt.
proc tree {name entries} {
    set top [scratch run_time_$name]
    foreach entry $entries {
        lassign $entry cell folder times
        file mkdir $top/$cell/$folder
        write_file $top/$cell/$folder/deck.sp "* deck\n"
        if {$times ne ""} {
            write_file $top/$cell/$folder/cpu.txt $times
        }
    }
    return $top
}

proc line {output key} {
    foreach line [split $output \n] {
        if {[string match "$key *" $line]} {
            return [lindex $line end]
        }
    }
    error "no line $key"
}

# SUMS
case run_time_sums_by_cell_and_kind {
    # 62.5 + 0.5 and 30 + 0.2 s for the driver's arc rows, 1 s for its
    # leakage, 12 s for a constraint row of the flip-flop.
    set top [tree sums {
        {outdrv arc0/slew0.02 "0m0.00s 0m0.00s\n1m2.50s 0m0.50s\n"}
        {outdrv arc1/slew0.2 "0m0.00s 0m0.00s\n0m30.00s 0m0.20s\n"}
        {outdrv leakage "0m0.01s 0m0.00s\n0m1.00s 0m0.00s\n"}
        {dfrtp constraint0/row1 "0m0.00s 0m0.00s\n0m12.00s 0m0.00s\n"}
    }]
    lassign [run tclsh $script $top] code output
    set arc [line $output "outdrv         arc"]
    set leakage [line $output "outdrv         leakage"]
    set constraint [line $output "dfrtp          constraint"]
    expr {$code == 0 && $arc == 93.2 && $leakage == 1.0 && $constraint == 12.0
        && [string match "*total *106.2  (4 decks)*" $output]}
}

case run_time_kinds_of_folders {
    set top [tree kinds {
        {cell axis1.0 "0m0s 0m0s\n0m1.00s 0m0.00s\n"}
        {cell charge_D "0m0s 0m0s\n0m2.00s 0m0.00s\n"}
        {cell charge2 "0m0s 0m0s\n0m3.00s 0m0.00s\n"}
    }]
    lassign [run tclsh $script $top] code output
    expr {$code == 0 && [line $output "cell           axis"] == 1.0 && [line $output "cell           charge"] == 5.0}
}

# MISSING OR GARBLED
case run_time_missing_times_fails {
    set top [tree missing {{cell arc0/slew0.02 ""}}]
    lassign [run tclsh $script $top] code output
    expr {$code == 1 && [string match "*no processor time in *arc0/slew0.02/cpu.txt*" $output]}
}

case run_time_garbled_times_fails {
    set top [tree garbled {{cell leakage "0m0.00s 0m0.00s\n62.5 0.5\n"}}]
    lassign [run tclsh $script $top] code output
    expr {$code == 1 && [string match "*cannot read the processor time*" $output]}
}

case run_time_one_line_fails {
    set top [tree one_line {{cell leakage "0m0.00s 0m0.00s\n"}}]
    lassign [run tclsh $script $top] code output
    expr {$code == 1 && [string match "*cannot read the processor time*" $output]}
}

case run_time_no_deck_fails {
    set top [scratch run_time_empty]
    file mkdir $top/cell
    lassign [run tclsh $script $top] code output
    expr {$code == 1 && [string match "*no deck under*" $output]}
}

case run_time_no_folder_fails {
    lassign [run tclsh $script $test_root/build/tests/run_time_no_such] code output
    expr {$code == 1 && [string match "*no run folder*" $output]}
}
