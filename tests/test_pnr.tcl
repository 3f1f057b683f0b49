source [file join [file dirname [info script]] lib.tcl]

set script $test_root/block/pnr.tcl
set cases $test_root/tests/cases/pnr

# Runs block/pnr.tcl on one netlist; returns {exit_code output}.
proc pnr_case {name netlist} {
    global script
    set ::env(NETLIST) $netlist
    set ::env(TIE_TABLE) $::test_root/tests/cases/tap_pitch/ties.txt
    set ::env(OUT) [scratch pnr_$name]
    return [run openroad -exit -no_init $script]
}

# NETLISTS
case pnr_unused_row_cell_fails {
    lassign [pnr_case no_latch $cases/txfront_no_latch.v] code output
    expr {$code == 1 && [string match "*pnr: hv33_dlxtn_1 of the cell list is not used in the block*" $output]}
}

case pnr_missing_netlist_fails {
    lassign [pnr_case missing $cases/no_such_netlist.v] code output
    expr {$code == 1 && [string match "*pnr: cannot read *no_such_netlist.v*" $output]}
}

case pnr_missing_tie_table_fails {
    set ::env(NETLIST) $cases/txfront_no_latch.v
    set ::env(OUT) [scratch pnr_no_ties]
    set ::env(TIE_TABLE) $cases/no_such_ties.txt
    lassign [run openroad -exit -no_init $script] code output
    expr {$code == 1 && [string match "*pnr: cannot read *no_such_ties.txt*" $output]}
}

case pnr_garbled_tie_table_fails {
    set ::env(NETLIST) $cases/txfront_no_latch.v
    set ::env(OUT) [scratch pnr_garbled_ties]
    set ::env(TIE_TABLE) $test_root/tests/cases/tap_pitch/ties_garbled.txt
    lassign [run openroad -exit -no_init $script] code output
    expr {$code == 1 && [string match "*pnr: *ties_garbled.txt line *: unparsed line*" $output]}
}
