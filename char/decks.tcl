# Decks of the characteriser and the reading of their results. Every deck
# prints one line a measured point, "RESULT name=value ...".
namespace eval decks {
    variable start 0.1e-9        ;# first input edge, after the operating point
    variable settle_slews 6      ;# output slews allowed for settling
    variable settle_extra 0.5e-9
    variable step 10e-12
    variable largest_step 100e-12 ;# and a tenth of the input ramp
    # Gear integration, as in signoff's own timing decks, but with a tenth of
    # their relative tolerance: at 1e-3 an ideal RC decay came out 1.2 %
    # fast. It runs in a third of the time of a fixed 2 ps step.
    variable options ".option noinit klu method=gear reltol=1e-4 trtol=0.15"
    variable slew_low 0.2
    variable slew_high 0.8
}

proc decks::number {value} {
    return [format %.6g $value]
}

# Ports of a subcircuit, from its .subckt line.
proc decks::ports {netlist cell} {
    if {![file isfile $netlist]} {
        error "no netlist at $netlist"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "$netlist holds no subcircuit $cell"
}

# The cell's instance, with every port on the node of its own name.
proc decks::instance {ports cell} {
    return "Xdut [string tolower $ports] $cell"
}

# Static sources for the supplies and for inputs held at a level.
proc decks::supplies {} {
    return "Vvdd vdd 0 {vdd}\nVvss vss 0 0\n"
}

proc decks::level {pin value} {
    set name [string tolower $pin]
    return "Vin_$name $name 0 [expr {$value ? "{vdd}" : 0}]\n"
}

# The window of one input edge and its settling.
proc decks::window {slew largest_slew} {
    variable settle_slews
    variable settle_extra
    set ramp [expr {$slew / ($decks::slew_high - $decks::slew_low)}]
    return [expr {$ramp + $settle_slews * $largest_slew + $settle_extra}]
}

# One switching input, rising first and falling one window later, into
# each load in turn. Each load has its own window (windows, in seconds), long
# enough for its own output to settle, because the small loads' outputs
# settle in a fraction of the largest load's window, and a run at a tenth of
# a short ramp spends its time in the window's length. Both edges of the
# output are measured: delay at 50 %, slew from 20 to 80 %, the charge drawn
# from VDD and from the input, the supply current at the window's ends and
# the output's level there.
proc decks::edges {cell ports vdd arc slew loads windows} {
    variable start
    variable step
    if {[llength $loads] != [llength $windows]} {
        error "[llength $loads] loads and [llength $windows] windows"
    }
    set input [string tolower [dict get $arc input]]
    set output [string tolower [dict get $arc output]]
    set positive [expr {[dict get $arc sense] eq "positive_unate"}]
    set ramp [expr {$slew / ($decks::slew_high - $decks::slew_low)}]
    set largest [expr {min($decks::largest_step, $ramp / 10.0)}]

    set deck "* $cell [dict get $arc input] to [dict get $arc output], input slew [number $slew]\n"
    append deck ".include corner.sp\n$decks::options\n.param cload=1f window=1n\n"
    append deck [supplies]
    foreach pair [dict get $arc side] {
        append deck [level {*}$pair]
    }
    append deck "Vin_$input $input 0 pwl(0 0 [number $start] 0 [number [expr {$start + $ramp}]] {vdd}\
        {[number $start]+window} {vdd} {[number [expr {$start + $ramp}]]+window} 0)\n"
    append deck "[instance $ports $cell]\nCload $output 0 {cload}\n"

    set half [number [expr {$vdd / 2.0}]]
    set low [number [expr {$vdd * $decks::slew_low}]]
    set high [number [expr {$vdd * $decks::slew_high}]]
    set fields {}
    foreach edge {1 2} {
        lappend fields delay$edge slew$edge supply$edge input$edge current$edge level$edge
    }
    lappend fields current0
    set spans {}
    append deck ".control\nset noaskquit\n"
    foreach load $loads window $windows {
        set second [expr {$start + $window}]
        set stop [expr {$second + $window}]
        lappend spans [dict create start $start second $second stop $stop ramp $ramp]
        append deck "alterparam cload = [number $load]\nalterparam window = [number $window]\nreset\n"
        append deck "tran [number $step] [number [expr {$stop + 10 * $step}]] 0 [number $largest]\n"
        foreach edge {1 2} from [list $start $second] to [list $second $stop] {
            set in_direction [expr {$edge == 1 ? "rise" : "fall"}]
            set out_rises [expr {$edge == 1 ? $positive : !$positive}]
            set out_direction [expr {$out_rises ? "rise" : "fall"}]
            set at [number $from]
            append deck "meas tran in$edge when v($input)=$half $in_direction=1 td=$at\n"
            append deck "meas tran out$edge when v($output)=$half $out_direction=1 td=$at\n"
            append deck "meas tran low$edge when v($output)=$low $out_direction=1 td=$at\n"
            append deck "meas tran high$edge when v($output)=$high $out_direction=1 td=$at\n"
            append deck "meas tran supply$edge integ i(vvdd) from=$at to=[number $to]\n"
            append deck "meas tran input$edge integ i(vin_$input) from=$at to=[number $to]\n"
            append deck "meas tran current$edge find i(vvdd) at=[number $to]\n"
            append deck "meas tran level$edge find v($output) at=[number $to]\n"
            append deck "let delay$edge = out$edge - in$edge\n"
            append deck "let slew$edge = abs(high$edge - low$edge)\n"
        }
        append deck "meas tran current0 find i(vvdd) at=[number $start]\n"
        append deck "echo \"RESULT load=[number $load] [join [lmap field $fields {string cat $field =\$&$field}]]\"\n"
        append deck "destroy all\n"
    }
    append deck "quit\n.endc\n.end\n"
    return [list $deck [concat load $fields] $spans]
}

# Operating points in every input state; the supply current of each.
proc decks::leakage {cell ports vdd inputs} {
    set deck "* $cell leakage in every input state\n.include corner.sp\n"
    append deck [supplies]
    foreach pin $inputs {
        append deck [level $pin 0]
    }
    append deck "[instance $ports $cell]\n.control\nset noaskquit\n"
    foreach state [cell::assignments $inputs] {
        set label [join [lmap pair $state {lindex $pair 1}] ""]
        foreach pair $state {
            lassign $pair pin value
            append deck "alter vin_[string tolower $pin] dc = [expr {$value ? [number $vdd] : 0}]\n"
        }
        append deck "op\nlet current = i(vvdd)\n"
        append deck "echo \"RESULT state=s$label current=\$&current\"\n"
        append deck "destroy all\n"
    }
    append deck "quit\n.endc\n.end\n"
    return [list $deck {state current}]
}

# Results of a deck: one dictionary a RESULT line, each holding exactly the
# fields expected, every one a number. Any error line, in the output or in
# the error file beside it (NAME.err), voids the run.
proc decks::results {path fields} {
    if {![file isfile $path]} {
        error "no ngspice output at $path"
    }
    set text ""
    foreach file [list $path [file rootname $path].err] {
        if {[file isfile $file]} {
            set handle [open $file]
            append text [read $handle] \n
            close $handle
        }
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set results {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|\mfatal\M|\maborted\M|timestep too small|\mmeasure failed\M|\mfailed\s*$} $line]} {
            error "ngspice reported an error in $path: [string trim $line]"
        }
        if {![string match "RESULT *" $line]} {
            continue
        }
        set point [dict create]
        foreach word [lrange [split [string trim $line] " "] 1 end] {
            if {![regexp {^([a-z0-9]+)=(.*)$} $word -> name value]} {
                error "unparsed result in $path: $word"
            }
            if {$name ni $fields || [dict exists $point $name]} {
                error "unexpected result $name in $path"
            }
            if {$name ne "state" && ![regexp $number $value]} {
                error "unparsed value of $name in $path: $value"
            }
            dict set point $name $value
        }
        foreach name $fields {
            if {![dict exists $point $name]} {
                error "$name is missing from a result in $path"
            }
        }
        lappend results $point
    }
    if {[llength $results] == 0} {
        error "no result in $path"
    }
    return $results
}
