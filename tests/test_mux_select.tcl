source [file join [file dirname [info script]] lib.tcl]

set check $test_root/benches/mux_select_check.tcl
set cases $test_root/tests/cases/mux_select

proc select {name {path ""}} {
    global check cases
    if {$path eq ""} {
        set path $cases/$name.v
    }
    return [run tclsh $check $name $path]
}

# LIMIT, Y RISE THE WORST
case mux_select_rise_worst_under {
    lassign [select rise_worst_under] code output
    expr {$code == 0
        && [string match "*Y rise, 249.9 ps from S rising, 200.0 ps from S falling, difference 49.9 ps (rising S slower)*PASS*" $output]
        && [string match "*largest difference 49.9 ps at Y rise (rising S slower), limit 50 ps, PASS" $output]}
}

case mux_select_rise_worst_past {
    lassign [select rise_worst_past] code output
    expr {$code == 1
        && [string match "*Y fall, 269.9 ps from S rising, 220.0 ps from S falling, difference 49.9 ps (rising S slower)*PASS*" $output]
        && [string match "*largest difference 50.1 ps at Y rise (falling S slower), limit 50 ps, FAIL" $output]}
}

# LIMIT, Y FALL THE WORST
case mux_select_fall_worst_under {
    lassign [select fall_worst_under] code output
    expr {$code == 0
        && [string match "*Y fall, 220.0 ps from S rising, 269.9 ps from S falling, difference 49.9 ps (falling S slower)*PASS*" $output]
        && [string match "*largest difference 49.9 ps at Y fall (falling S slower), limit 50 ps, PASS" $output]}
}

case mux_select_fall_worst_past {
    lassign [select fall_worst_past] code output
    expr {$code == 1
        && [string match "*Y rise, 200.0 ps from S rising, 249.9 ps from S falling, difference 49.9 ps (falling S slower)*PASS*" $output]
        && [string match "*largest difference 50.1 ps at Y fall (rising S slower), limit 50 ps, FAIL" $output]}
}

case mux_select_at_limit {
    lassign [select at_limit] code output
    expr {$code == 1 && [string match "*largest difference 50.0 ps at Y fall (rising S slower), limit 50 ps, FAIL" $output]}
}

# BAD INPUT
case mux_select_missing_model {
    lassign [select missing $cases/no_such.v] code output
    expr {$code == 1 && [string match "FAIL, no Verilog model*" $output]}
}

case mux_select_garbled_line {
    lassign [select garbled] code output
    expr {$code == 1 && [string match "*unparsed specify line*" $output]}
}

case mux_select_unknown_edge {
    lassign [select no_edge] code output
    expr {$code == 1 && [string match "*does not tell which edge of S moves Y: (S => Y)*" $output]}
}

case mux_select_missing_path {
    lassign [select one_condition] code output
    expr {$code == 1 && [string match "*no delay from S rise to Y fall" $output]}
}

# THE COMMITTED CELL AT TT AND SS
case mux_select_tt {
    lassign [select tt $test_root/verilog/hv33_mux2_1.v] code output
    puts "# [join [split $output \n] "\n# "]"
    expr {$code == 0}
}

case mux_select_ss {
    set folder [scratch mux_select_ss]
    lassign [run env LIBERTY=$test_root/lib/hv33_ss.lib CELLS=hv33_mux2_1 VERILOG_DIR=$folder \
        sta -no_init -no_splash -exit $test_root/char/verilog.tcl] code output
    if {$code != 0} {
        error "verilog: $output"
    }
    lassign [select ss $folder/hv33_mux2_1.v] code output
    puts "# [join [split $output \n] "\n# "]"
    expr {$code == 0}
}
