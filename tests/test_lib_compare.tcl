source [file join [file dirname [file normalize [info script]]] lib.tcl]

set script $test_root/char/lib_compare.tcl
set base [read_file $test_root/tests/cases/lib_compare/small.lib]

# Writes the small library with each {old new} text pair replaced once and
# compares it with the original; returns {exit_code output}.
proc compare {name pairs} {
    global script base test_root
    set text $base
    foreach {old new} $pairs {
        set at [string first $old $text]
        if {$at < 0} {
            error "no $old in the small library"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set folder [scratch lib_compare_$name]
    write_file $folder/rebuilt.lib $text
    return [run tclsh $script $test_root/tests/cases/lib_compare/small.lib $folder/rebuilt.lib]
}

# The line of one kind of figure: {figures change_pct committed rebuilt where}.
proc row {output kind} {
    foreach line [split $output \n] {
        if {[string match "$kind *" $line] && [regexp {^\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} \
                [string range $line [string length $kind] end] -> count change x y where]} {
            return [list $count $change $x $y $where]
        }
    }
    error "no line for $kind"
}

# FIGURES
case lib_compare_same_is_zero {
    lassign [compare same {}] code output
    lassign [row $output cell_rise] count change
    expr {$code == 0 && $count == 4 && $change == 0}
}

case lib_compare_hand_change {
    # 0.3 to 0.3045 is 1.5 %, and the capacitance 0.005 to 0.00495 is 1 %.
    lassign [compare hand {"0.3, 0.4" "0.3045, 0.4" "capacitance : 0.005" "capacitance : 0.00495"}] code output
    lassign [row $output cell_rise] - change x y
    lassign [row $output capacitance] - capacitance
    expr {$code == 0 && abs($change - 1.5) < 1e-3 && $x == 0.3 && $y == 0.3045 && abs($capacitance - 1.0) < 1e-3}
}

case lib_compare_larger_first {
    lassign [compare larger_first {"0.1, 0.2" "0.102, 0.2" "0.3, 0.4" "0.303, 0.4"}] code output
    lassign [row $output cell_rise] - change x y
    expr {$code == 0 && abs($change - 2.0) < 1e-3 && $x == 0.1}
}

case lib_compare_larger_second {
    lassign [compare larger_second {"0.1, 0.2" "0.101, 0.2" "0.3, 0.4" "0.306, 0.4"}] code output
    lassign [row $output cell_rise] - change x y
    expr {$code == 0 && abs($change - 2.0) < 1e-3 && $x == 0.3}
}

case lib_compare_index_and_leakage_kinds {
    lassign [compare kinds {"index_2 (\"0.002, 0.02\")" "index_2 (\"0.002, 0.0202\")" "value : 0.5" "value : 0.51"}] code output
    lassign [row $output "cell_rise index_2"] - index
    lassign [row $output "leakage_power value"] - leakage
    lassign [row $output cell_rise] - values
    expr {$code == 0 && abs($index - 1.0) < 1e-3 && abs($leakage - 2.0) < 1e-3 && $values == 0}
}

case lib_compare_from_zero_is_infinite {
    set zero [string map {"0.1, 0.2" "0, 0.2"} $base]
    set folder [scratch lib_compare_zero]
    write_file $folder/committed.lib $zero
    lassign [run tclsh $script $folder/committed.lib $test_root/tests/cases/lib_compare/small.lib] code output
    lassign [row $output cell_rise] - change
    expr {$code == 0 && [string equal -nocase $change inf]}
}

# DIFFERENT OR BROKEN FILES
case lib_compare_text_change_fails {
    lassign [compare text {"function : \"!A\"" "function : \"A\""}] code output
    expr {$code == 1 && [string match "*function is \"!A\" against \"A\"*" $output]}
}

case lib_compare_extra_statement_fails {
    lassign [compare extra {"area : 6.6528;" "area : 6.6528;\n    dont_use : true;"}] code output
    expr {$code == 1 && [string match "*statements in*" $output]}
}

case lib_compare_fewer_values_fails {
    lassign [compare fewer {"\"0.3, 0.4\"" "\"0.3\""}] code output
    expr {$code == 1 && [string match "*values is*against*" $output]}
}

case lib_compare_garbled_fails {
    lassign [compare garbled {"area : 6.6528;" "area 6.6528;"}] code output
    expr {$code == 1 && [string match "*cannot read the statement \"area 6.6528\"*" $output]}
}

case lib_compare_unclosed_fails {
    set folder [scratch lib_compare_unclosed]
    write_file $folder/unclosed.lib [string range [string trimright $base] 0 end-1]
    lassign [run tclsh $script $test_root/tests/cases/lib_compare/small.lib $folder/unclosed.lib] code output
    expr {$code == 1 && [string match "*unclosed group*" $output]}
}

case lib_compare_missing_file_fails {
    lassign [run tclsh $script $test_root/tests/cases/lib_compare/small.lib $test_root/tests/cases/lib_compare/no_such.lib] code output
    expr {$code == 1 && [string match "*no Liberty file at *no_such.lib*" $output]}
}

case lib_compare_empty_file_fails {
    set folder [scratch lib_compare_empty]
    write_file $folder/empty.lib ""
    lassign [run tclsh $script $test_root/tests/cases/lib_compare/small.lib $folder/empty.lib] code output
    expr {$code == 1 && [string match "*no statement*" $output]}
}
