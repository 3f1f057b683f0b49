source [file join [file dirname [info script]] lib.tcl]
source $test_root/tech/spice.tcl
source $test_root/tech/figures.tcl

set check $test_root/benches/outdrv_load_check.tcl
set reader $test_root/benches/pin_cap.tcl
set cases $test_root/tests/cases/outdrv_load
set folder [scratch outdrv_load_check]

# Runs the check on one hand-written output; returns {exit_code printed_line report_text}.
proc check_case {name} {
    global check cases folder
    set report $folder/$name.txt
    lassign [run tclsh $check $name $cases/$name.out $report] code output
    set text [expr {[file exists $report] ? [read_file $report] : ""}]
    return [list $code [string trim $output] [string trim $text]]
}

# Runs the reader on one hand-written Liberty; returns {exit_code output parameter_file}.
proc reader_case {name} {
    global reader cases folder
    set output $folder/$name.sp
    lassign [run tclsh $reader $cases/$name.lib hv33_outdrv A cin $output] code text
    set written [expr {[file exists $output] ? [read_file $output] : ""}]
    return [list $code [string trim $text] $written]
}

# LIMIT, RISE THE SLOWER
# The capacitor's rise and fall differ, so a check that set a rise against
# a fall would misjudge the passing cases.
case outdrv_load_rise_under_limit {
    lassign [check_case rise_under_limit] code output text
    expr {$code == 0 && [string match "*rise 515.2 ps into the driver and 450.0 ps into the capacitor (ratio 1.145),*(ratio 1.100), slower edge rise, limit 1.15, PASS" $output]
        && $text eq $output}
}

case outdrv_load_rise_past_limit {
    lassign [check_case rise_past_limit] code output text
    expr {$code != 0 && [string match "*(ratio 1.155),*(ratio 1.100), slower edge rise, limit 1.15, FAIL" $output]
        && $text eq $output}
}

# LIMIT, FALL THE SLOWER
case outdrv_load_fall_under_limit {
    lassign [check_case fall_under_limit] code output
    expr {$code == 0 && [string match "*(ratio 1.100), fall 458.0 ps into the driver and 400.0 ps into the capacitor (ratio 1.145), slower edge fall, limit 1.15, PASS" $output]}
}

case outdrv_load_fall_past_limit {
    lassign [check_case fall_past_limit] code output
    expr {$code != 0 && [string match "*(ratio 1.100), fall*(ratio 1.155), slower edge fall, limit 1.15, FAIL" $output]}
}

case outdrv_load_at_limit {
    lassign [check_case at_limit] code output
    expr {$code == 0 && [string match "*(ratio 1.150),*slower edge rise*PASS" $output]}
}

case outdrv_load_faster_into_driver {
    lassign [check_case faster_into_driver] code output
    expr {$code == 0 && [string match "*rise 427.5 ps into the driver and 450.0 ps into the capacitor (ratio 0.950),*(ratio 1.100), slower edge fall*PASS" $output]}
}

# BAD INPUT
case outdrv_load_missing_file {
    set report $folder/missing_file.txt
    lassign [run tclsh $check ss $cases/no_such_file.out $report] code output
    expr {$code != 0 && [string match "*FAIL, no ngspice output*" $output]
        && [string match "*FAIL*" [read_file $report]]}
}

case outdrv_load_garbled {
    lassign [check_case garbled] code output
    expr {$code != 0 && [string match "*FAIL, unparsed figure line: tf_cap_ps*4.0.000e+02" $output]}
}

case outdrv_load_missing_figure {
    lassign [check_case missing_figure] code output
    expr {$code != 0 && [string match "*FAIL, tf_driver_ps is missing" $output]}
}

case outdrv_load_measure_failed {
    lassign [check_case measure_failed] code output
    expr {$code != 0 && [string match "*FAIL, ngspice reported an error: Error: measure*tf_driver_s*out of interval" $output]}
}

case outdrv_load_ngspice_error {
    lassign [check_case ngspice_error] code output
    expr {$code != 0 && [string match "*FAIL, ngspice reported an error: Error: ngspice exited with status 124" $output]}
}

case outdrv_load_duplicate {
    lassign [check_case duplicate] code output
    expr {$code != 0 && [string match "*FAIL, tr_cap_ps is printed twice" $output]}
}

case outdrv_load_zero {
    lassign [check_case zero] code output
    expr {$code != 0 && [string match "*FAIL, tr_cap_ps is not positive*" $output]}
}

case outdrv_load_usage {
    lassign [run tclsh $check ss $cases/rise_under_limit.out] code output
    expr {$code != 0 && [string match "usage:*" $output]}
}

# CAPACITANCE FROM THE LIBERTY
case outdrv_load_reader_picks_the_pin {
    lassign [reader_case hand] code output written
    expr {$code == 0 && [string match "*\n.param cin=0.0506685p\n" $written]}
}

case outdrv_load_reader_femtofarad_unit {
    lassign [reader_case femto] code output written
    expr {$code == 0 && [string match "*\n.param cin=50.6685f\n" $written]}
}

case outdrv_load_reader_missing_file {
    lassign [run tclsh $reader $cases/no_such_file.lib hv33_outdrv A cin $folder/missing.sp] code output
    expr {$code != 0 && [string match "*no Liberty file*" $output] && ![file exists $folder/missing.sp]}
}

case outdrv_load_reader_garbled {
    lassign [reader_case garbled] code output written
    expr {$code != 0 && [string match "*not a positive number: 0.05o6685" $output] && $written eq ""}
}

case outdrv_load_reader_no_pin {
    lassign [reader_case no_pin] code output written
    expr {$code != 0 && [string match "*no capacitance of pin A of cell hv33_outdrv*" $output] && $written eq ""}
}

case outdrv_load_reader_no_pin_capacitance {
    lassign [reader_case no_pin_capacitance] code output written
    expr {$code != 0 && [string match "*no capacitance of pin A of cell hv33_outdrv*" $output] && $written eq ""}
}

case outdrv_load_reader_other_unit {
    lassign [reader_case other_unit] code output written
    expr {$code != 0 && [string match "*no capacitive_load_unit of 1 pF or 1 fF*" $output] && $written eq ""}
}

case outdrv_load_reader_truncated {
    lassign [reader_case truncated] code output written
    expr {$code != 0 && [string match "*unclosed group*" $output] && $written eq ""}
}

case outdrv_load_reader_twice {
    lassign [reader_case twice] code output written
    expr {$code != 0 && [string match "*has 2 capacitances*" $output] && $written eq ""}
}

# BENCH AGAINST ITS OWN CAPACITOR AND THE LIBERTY
# The copy of the deck has the driver replaced by a capacitor of A's
# capacitance, so both multiplexers see the same load and the check must
# give ratios of 1.00. The times into the capacitor must also agree with the
# Liberty's S to Y transitions at the deck's select slew, interpolated to
# that load, which are the characteriser's own simulation of the same arc.
set liberty $test_root/lib/hv33_ss.lib
set slew 0.1                    ;# ns, 20 to 80 % of the deck's select ramp
set tolerance_pct 3.0

# Bodies of the timing groups in a cell's text, each up to its own closing brace
proc timing_groups {text} {
    set groups {}
    foreach start [regexp -all -indices -inline {timing \(\) \{} $text] {
        set depth 0
        foreach brace [regexp -all -indices -inline {[{}]} [string range $text [lindex $start 1] end]] {
            set at [expr {[lindex $start 1] + [lindex $brace 0]}]
            incr depth [expr {[string index $text $at] eq "\{" ? 1 : -1}]
            if {$depth == 0} {
                lappend groups [string range $text [lindex $start 1] $at]
                break
            }
        }
    }
    return $groups
}

# Returns the transition table of one S to Y arc as {index_1 index_2 values}.
proc transition_table {path edge when} {
    set text [read_file $path]
    if {![regexp {cell \(hv33_mux2_1\) \{(.*?)\n  cell \(} $text -> cell]} {
        error "no hv33_mux2_1 in $path"
    }
    set found {}
    foreach timing [timing_groups $cell] {
        if {![string match "*related_pin : \"S\";*" $timing] || ![string match "*when : \"$when\";*" $timing]} {
            continue
        }
        set pattern [string map [list @EDGE@ $edge] \
            {@EDGE@_transition \(\w+\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^)]*)\);}]
        if {![regexp $pattern $timing -> index_1 index_2 values]} {
            error "no ${edge}_transition in the S arc when $when"
        }
        set words {[^\s,\\"]+}
        lappend found [list [regexp -all -inline $words $index_1] [regexp -all -inline $words $index_2] \
            [regexp -all -inline $words $values]]
    }
    if {[llength $found] != 1} {
        error "[llength $found] S arcs when $when in $path"
    }
    return [lindex $found 0]
}

# Linear in the load at an input slew that is an index point; returns ps.
proc liberty_transition {table slew load} {
    lassign $table index_1 index_2 values
    set row [lsearch -real $index_1 $slew]
    if {$row < 0} {
        error "slew $slew is no index point"
    }
    set columns [llength $index_2]
    for {set column 1} {$column < $columns} {incr column} {
        if {[lindex $index_2 $column] >= $load} {
            break
        }
    }
    if {$column == $columns || [lindex $index_2 0] > $load} {
        error "load $load is outside the table"
    }
    set load_0 [lindex $index_2 [expr {$column - 1}]]
    set load_1 [lindex $index_2 $column]
    set value_0 [lindex $values [expr {$row * $columns + $column - 1}]]
    set value_1 [lindex $values [expr {$row * $columns + $column}]]
    return [expr {($value_0 + ($value_1 - $value_0) * ($load - $load_0) / ($load_1 - $load_0)) * 1e3}]
}

case outdrv_load_netlists_built {
    lassign [run make -s -C $test_root extracted] code output
    expr {$code == 0 && [file isfile $test_root/build/extracted/hv33_mux2_1.spice]}
}

case outdrv_load_bench_against_capacitor_and_liberty {
    set bench [scratch outdrv_load_bench]
    lassign [run tclsh $reader $liberty hv33_outdrv A cin $bench/pin_cap.sp] code output
    if {$code != 0 || ![regexp -line {^\.param cin=(\S+)p$} [read_file $bench/pin_cap.sp] -> load]} {
        error "no capacitance of pin A: $output"
    }
    set deck [read_file $test_root/benches/outdrv_load.sp]
    if {[regsub -line {^Xdriver y_driver y yn vdd vss hv33_outdrv$} $deck "Cdriver y_driver 0 {cin}" deck] != 1} {
        error "no driver instance in the deck"
    }
    write_file $bench/deck.sp $deck
    spice::prepare $bench ss [list $test_root/build/extracted/hv33_mux2_1.spice]
    if {[spice::run $bench $bench/deck.sp 600] != 0} {
        error "ngspice failed"
    }

    lassign [run tclsh $check ss $bench/ngspice.out $bench/report.txt] code output
    if {![regexp {^ss: rise .* \(ratio (\S+)\), fall .* \(ratio (\S+)\), slower edge} $output -> rise_ratio fall_ratio]} {
        error "unparsed check line: $output"
    }
    set figures [figures::read $bench/ngspice.out {tr_cap_ps tf_cap_ps} positive]
    set rise_hand [liberty_transition [transition_table $liberty rise "!A0&A1"] $slew $load]
    set fall_hand [liberty_transition [transition_table $liberty fall "!A0&A1"] $slew $load]
    set rise [dict get $figures tr_cap_ps]
    set fall [dict get $figures tf_cap_ps]
    puts [format "# ratios %s %s, rise %.1f ps against %.1f ps from the Liberty, fall %.1f ps against %.1f ps" \
        $rise_ratio $fall_ratio $rise $rise_hand $fall $fall_hand]
    expr {$code == 0 && abs($rise_ratio - 1.0) <= 0.01 && abs($fall_ratio - 1.0) <= 0.01
        && abs($rise - $rise_hand) * 100.0 <= $tolerance_pct * $rise_hand
        && abs($fall - $fall_hand) * 100.0 <= $tolerance_pct * $fall_hand}
}
