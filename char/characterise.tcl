#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tech/spice.tcl
source $root/char/cell.tcl
source $root/char/decks.tcl
source $root/char/pool.tcl
source $root/char/sequential.tcl
source $root/char/liberty.tcl

# AXES
# Input slews are 20 to 80 % times in ns. The load axis of each cell ends at
# the load whose output slew, driven by the largest input slew, equals that
# slew, so that a driven input never sees more than its max_transition. The
# load is found by two secant steps from the probe loads.
set slews {0.02 0.05 0.1 0.2 0.4 0.8 1.6}
set probe_loads {10e-15 40e-15}
set load_span 128.0              ;# largest over smallest load
set settled_share 0.02           ;# of vdd, at the end of each window

proc usage {} {
    puts stderr "usage: tclsh char/characterise.tcl -corner CORNER -out LIBERTY \[-jobs N\] \[-netlists DIR\] \[-cells DIR\] \[-work DIR\] \[-command TEXT\] CELL..."
    exit 2
}

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

# OPTIONS
array set option [list -corner "" -out "" -jobs "" -netlists $root/build/extracted \
    -cells $root/cells -work "" -lef $root/lef -command ""]
set cells {}
for {set i 0} {$i < $argc} {incr i} {
    set word [lindex $argv $i]
    if {[info exists option($word)]} {
        incr i
        if {$i >= $argc} {
            usage
        }
        set option($word) [lindex $argv $i]
    } elseif {[string index $word 0] eq "-"} {
        usage
    } else {
        lappend cells $word
    }
}
if {$option(-corner) eq "" || $option(-out) eq "" || [llength $cells] == 0} {
    usage
}
set corner $option(-corner)
if {[catch {spice::corner $corner vdd} vdd]} {
    fail $vdd
}
set temp [spice::corner $corner temp]
set workers [expr {$option(-jobs) ne "" ? $option(-jobs) : [exec nproc]}]
set work [expr {$option(-work) ne "" ? $option(-work) : "$root/build/char/$corner"}]
set command [expr {$option(-command) ne "" ? $option(-command) : "tclsh char/characterise.tcl -corner $corner"}]
file delete -force $work

# Cell area from the LEF abstract's SIZE statement.
proc lef_area {path} {
    if {![file isfile $path]} {
        error "no LEF at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regexp -all {\n\s*SIZE\s} $text] != 1
            || ![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$path holds no single SIZE statement"
    }
    return [expr {$width * $height}]
}

# DESCRIPTIONS AND NETLISTS
set descriptions [dict create]
foreach name $cells {
    if {[catch {
        set description [cell::load $option(-cells)/$name/$name.cell]
        dict set description area [lef_area $option(-lef)/$name.lef]
        if {[dict get $description role] eq ""} {
            set netlist $option(-netlists)/$name.spice
            dict set description netlist [file normalize $netlist]
            dict set description ports [decks::ports $netlist $name]
            if {[dict get $description storage]} {
                dict set description arcs [seq::arcs $description]
                dict set description constraints [seq::constraints $description]
            } else {
                dict set description arcs [cell::arcs $description]
                dict set description constraints {}
            }
            foreach pin [concat [dict get $description inputs] [dict keys [dict get $description outputs]] VDD VSS] {
                if {$pin ni [dict get $description ports]} {
                    error "$netlist: $name has no port $pin"
                }
            }
        }
    } message]} {
        fail $message
    }
    dict set descriptions $name $description
}
set logic {}
foreach name $cells {
    if {[dict get $descriptions $name role] eq ""} {
        lappend logic $name
    }
}
set netlists [lmap name $logic {dict get $descriptions $name netlist}]

set largest [lindex $slews end]

proc folder {args} {
    global work
    return [file join $work {*}$args]
}

proc run_jobs {jobs} {
    global workers corner netlists
    if {[catch {pool::run $jobs $workers $corner $netlists} message]} {
        fail $message
    }
}

proc results {folder fields} {
    if {[catch {decks::results [file join $folder ngspice.out] $fields} result]} {
        fail $result
    }
    return $result
}

# ARC RUNS
# The deck of one table row of an arc: its pin's slew in seconds, the loads
# in farads. top is the load axis's top, or empty while it is searched.
proc arc_deck {name arc slew loads top} {
    global descriptions vdd largest
    set ports [dict get $descriptions $name ports]
    if {$top eq ""} {
        set windows [lmap load $loads {decks::window $slew [expr {$largest * 1e-9}]}]
    } else {
        set windows [seq::windows $slew $loads $top [expr {$largest * 1e-9}]]
    }
    if {[dict get $arc kind] eq "edges"} {
        return [decks::edges $name $ports $vdd $arc $slew $loads $windows]
    }
    return [seq::table $name $ports $vdd $arc $slew $loads $windows]
}

# Figures of each point of a row, in seconds and joules: delay and slew of
# each output edge the arc times (the slowest where it is timed in several
# states), the internal energy of each, and the energy of the arc's pin
# switching with no output change. Every output level is checked.
proc arc_points {name arc slew loads top folder} {
    global vdd settled_share
    lassign [arc_deck $name $arc $slew $loads $top] - fields spans
    set points [results $folder $fields]
    if {[llength $points] != [llength $loads]} {
        fail "$name: [llength $points] points at slew $slew, [llength $loads] expected"
    }
    set output [dict get $arc output]
    set figures {}
    set index -1
    foreach point $points {
        incr index
        set load [dict get $point load]
        set figure [dict create load $load]
        if {[dict get $arc kind] eq "edges"} {
            set span [lindex $spans $index]
            set positive [expr {[dict get $arc sense] eq "positive_unate"}]
            set window [expr {[dict get $span second] - [dict get $span start]}]
            set ramp [dict get $span ramp]
            foreach edge {1 2} before {current0 current1} after {current1 current2} {
                set rises [expr {$edge == 1 ? $positive : !$positive}]
                set direction [expr {$rises ? "rise" : "fall"}]
                set level [dict get $point level$edge]
                if {$rises ? $level < (1 - $settled_share) * $vdd : $level > $settled_share * $vdd} {
                    fail "$name: output $output did not settle ($level V) at slew $slew, load $load"
                }
                set supply [expr {-[dict get $point supply$edge] * $vdd}]
                set leak [expr {-$vdd * ([dict get $point $before] * $ramp / 2.0
                    + [dict get $point $after] * ($window - $ramp / 2.0))}]
                set load_energy [expr {$rises ? $load * $vdd * $vdd : 0.0}]
                dict set figure ${direction}_delay [dict get $point delay$edge]
                dict set figure ${direction}_slew [dict get $point slew$edge]
                dict set figure ${direction}_energy [expr {$supply - $leak - $load_energy}]
            }
        } else {
            # Step energies and every step's output level. Leakage over a
            # step is below 1e-17 J, three orders under the smallest step
            # energy, and is not taken off.
            set energy {}
            set count [llength [dict get $arc steps]]
            for {set k 1} {$k <= $count} {incr k} {
                set q [lindex [dict get $arc steps] [expr {$k - 1}] 3]
                set level [dict get $point l$k]
                if {$q ? $level < (1 - $settled_share) * $vdd : $level > $settled_share * $vdd} {
                    fail "$name: output $output is at $level V after step $k of the [dict get $arc type] run at slew $slew, load $load"
                }
                lappend energy [expr {-[dict get $point s$k] * $vdd}]
            }
            foreach edge {rise fall} {
                if {![dict exists $arc $edge]} {
                    continue
                }
                set delay ""
                foreach k [dict get $arc $edge] {
                    set e [expr {[lindex $energy [expr {$k - 1}]] - ($edge eq "rise" ? $load * $vdd * $vdd : 0.0)}]
                    if {$delay eq "" || [dict get $point d$k] > $delay} {
                        set delay [dict get $point d$k]
                        dict set figure ${edge}_delay $delay
                        dict set figure ${edge}_energy $e
                    }
                    if {![dict exists $figure ${edge}_slew] || [dict get $point t$k] > [dict get $figure ${edge}_slew]} {
                        dict set figure ${edge}_slew [dict get $point t$k]
                    }
                }
            }
            foreach edge {rise fall} {
                dict set figure quiet_$edge [lindex $energy [expr {[dict get $arc quiet_$edge] - 1}]]
            }
            if {[dict exists $arc pin_energy]} {
                lassign [dict get $arc pin_energy] pin rise fall
                dict set figure pin_energy [list $pin [lindex $energy [expr {$rise - 1}]] [lindex $energy [expr {$fall - 1}]]]
            }
        }
        lappend figures $figure
    }
    return $figures
}

# LOAD AXIS
# Each round runs every arc at the largest input slew into two loads and
# returns, for each cell, the load at which the slowest output edge reaches
# that slew, fitted as a straight line through the two points.
proc axis_round {round probes} {
    global logic descriptions largest
    set slew [expr {$largest * 1e-9}]
    set jobs {}
    foreach name $logic {
        set index 0
        foreach arc [dict get $descriptions $name arcs] {
            lassign [arc_deck $name $arc $slew [dict get $probes $name] ""] deck
            lappend jobs [list [folder $name axis$round.$index] $deck]
            incr index
        }
    }
    run_jobs $jobs

    set estimates [dict create]
    foreach name $logic {
        set estimate ""
        set index 0
        foreach arc [dict get $descriptions $name arcs] {
            set points [arc_points $name $arc $slew [dict get $probes $name] "" [folder $name axis$round.$index]]
            incr index
            lassign $points near far
            foreach edge {rise fall} {
                if {![dict exists $near ${edge}_slew]} {
                    continue
                }
                set slope [expr {([dict get $far ${edge}_slew] - [dict get $near ${edge}_slew])
                    / ([dict get $far load] - [dict get $near load])}]
                if {$slope <= 0} {
                    fail "$name: output slew does not grow with load on [dict get $arc input] to [dict get $arc output]"
                }
                set load [expr {[dict get $near load] + ($slew - [dict get $near ${edge}_slew]) / $slope}]
                if {$estimate eq "" || $load < $estimate} {
                    set estimate $load
                }
            }
        }
        if {$estimate <= 0} {
            fail "$name: an output slew of $largest ns is reached with no load"
        }
        dict set estimates $name $estimate
    }
    return $estimates
}

set probes [dict create]
foreach name $logic {
    dict set probes $name $probe_loads
}
set estimates [axis_round 1 $probes]
foreach name $logic {
    set load [dict get $estimates $name]
    dict set probes $name [list [expr {$load / 2.0}] $load]
}
set estimates [axis_round 2 $probes]

# Two significant digits, rounded down, in pF
foreach name $logic {
    set top_farad [dict get $estimates $name]
    set digits [expr {int(floor(log10($top_farad * 1e12))) - 1}]
    set top [expr {floor($top_farad * 1e12 / pow(10, $digits)) * pow(10, $digits)}]
    set loads {}
    for {set i 0} {$i < 7} {incr i} {
        lappend loads [format %.4g [expr {$top * pow($load_span, ($i - 6) / 6.0)}]]
    }
    dict set descriptions $name loads $loads
}

# LEAKAGE AND INPUT CHARGE
# The charge through an input over a whole swing, on both edges, is taken
# at the middle input slew: for a logic cell into the smallest load in each
# arc's state, for a storage cell in every state of the other inputs. The
# largest is kept.
set middle_slew [expr {[lindex $slews 3] * 1e-9}]
set jobs {}
foreach name $logic {
    set description [dict get $descriptions $name]
    set ports [dict get $description ports]
    set inputs [dict get $description inputs]
    if {[dict get $description storage]} {
        lassign [seq::leakage $name $ports $vdd $inputs [lindex [dict keys [dict get $description outputs]] 0] \
            [dict get $description state]] deck
    } else {
        lassign [decks::leakage $name $ports $vdd $inputs] deck
    }
    lappend jobs [list [folder $name leakage] $deck]
    if {[dict get $description storage]} {
        foreach pin $inputs {
            lassign [seq::charge $name $ports $vdd $inputs $pin $middle_slew] deck
            lappend jobs [list [folder $name charge_$pin] $deck]
        }
        continue
    }
    set index 0
    foreach arc [dict get $description arcs] {
        lassign [decks::edges $name $ports $vdd $arc $middle_slew \
            [list [expr {[lindex [dict get $description loads] 0] * 1e-12}]] \
            [list [decks::window $middle_slew [expr {$largest * 1e-9}]]]] deck
        lappend jobs [list [folder $name charge$index] $deck]
        incr index
    }
}
run_jobs $jobs

proc keep_largest {capacitance pin rise fall} {
    if {[dict exists $capacitance $pin]} {
        lassign [dict get $capacitance $pin] old_rise old_fall
        set rise [expr {max($rise, $old_rise)}]
        set fall [expr {max($fall, $old_fall)}]
    }
    dict set capacitance $pin [list $rise $fall]
    return $capacitance
}

foreach name $logic {
    set description [dict get $descriptions $name]
    # A storage cell's states also name the stored value, as Q reads it.
    set leakage [dict create]
    set storage [dict get $description storage]
    set output [lindex [dict keys [dict get $description outputs]] 0]
    foreach point [results [folder $name leakage] [expr {$storage ? {state current level} : {state current}}]] {
        set state [string range [dict get $point state] 1 end]
        set assignment {}
        foreach pin [dict get $description inputs] value [split $state ""] {
            lappend assignment [list $pin $value]
        }
        set condition [cell::condition $assignment]
        if {$storage} {
            set level [dict get $point level]
            if {$level > $settled_share * $vdd && $level < (1 - $settled_share) * $vdd} {
                fail "$name: $output rests at $level V in state $state"
            }
            append condition [expr {$level > $vdd / 2.0 ? "&$output" : "&!$output"}]
            if {[dict exists $leakage $condition]} {
                continue
            }
        }
        dict set leakage $condition [expr {-[dict get $point current] * $vdd * 1e12}]
    }
    dict set descriptions $name leakage $leakage

    set capacitance [dict create]
    if {[dict get $description storage]} {
        foreach pin [dict get $description inputs] {
            foreach point [results [folder $name charge_$pin] {rise fall}] {
                set capacitance [keep_largest $capacitance $pin \
                    [expr {-[dict get $point rise] / $vdd * 1e12}] [expr {[dict get $point fall] / $vdd * 1e12}]]
            }
        }
    } else {
        set index 0
        foreach arc [dict get $description arcs] {
            lassign [decks::edges $name [dict get $description ports] $vdd $arc 1e-9 {} {}] - fields
            set points [results [folder $name charge$index] $fields]
            incr index
            if {[llength $points] != 1} {
                fail "$name: [llength $points] charge points, 1 expected"
            }
            set point [lindex $points 0]
            set capacitance [keep_largest $capacitance [dict get $arc input] \
                [expr {-[dict get $point input1] / $vdd * 1e12}] [expr {[dict get $point input2] / $vdd * 1e12}]]
        }
    }
    dict set descriptions $name capacitance $capacitance
}

# DELAY, SLEW AND ENERGY TABLES
set jobs {}
foreach name $logic {
    set description [dict get $descriptions $name]
    set loads_farad [lmap load [dict get $description loads] {expr {$load * 1e-12}}]
    set top [lindex $loads_farad end]
    set index 0
    foreach arc [dict get $description arcs] {
        foreach slew $slews {
            lassign [arc_deck $name $arc [expr {$slew * 1e-9}] $loads_farad $top] deck
            lappend jobs [list [folder $name arc$index slew$slew] $deck]
        }
        incr index
    }
}

# CONSTRAINTS
# A constraint table is searched row by row, each row one job: the related
# pin's slew is fixed, the constrained pin's slew steps along. A pulse
# width is a single search at the width slew.
set constraint_slews $seq::constraint_slews
foreach name $logic {
    set description [dict get $descriptions $name]
    set index 0
    foreach constraint [dict get $description constraints] {
        if {[dict get $constraint window] eq "width"} {
            set rows [list [list [list $seq::width_slew $seq::width_slew]]]
        } else {
            set rows [lmap related $constraint_slews {lmap constrained $constraint_slews {list $related $constrained}}]
        }
        set row_index 0
        foreach row $rows {
            set points [lmap point $row {lmap value $point {expr {$value * 1e-9}}}]
            lassign [seq::search $name [dict get $description ports] $vdd $constraint $points {}] deck
            lappend jobs [list [folder $name constraint$index row$row_index] $deck]
            incr row_index
        }
        incr index
    }
}
run_jobs $jobs

foreach name $logic {
    set description [dict get $descriptions $name]
    set loads [dict get $description loads]
    set top [expr {[lindex $loads end] * 1e-12}]
    set loads_farad [lmap load $loads {expr {$load * 1e-12}}]
    set arcs {}
    set pin_energy [dict create]
    set index 0
    foreach arc [dict get $description arcs] {
        foreach slew $slews {
            set figures [arc_points $name $arc [expr {$slew * 1e-9}] $loads_farad $top [folder $name arc$index slew$slew]]
            foreach edge {rise fall} {
                if {![dict exists [lindex $figures 0] ${edge}_delay]} {
                    continue
                }
                dict lappend arc cell_$edge [lmap figure $figures {expr {[dict get $figure ${edge}_delay] * 1e9}}]
                dict lappend arc ${edge}_transition [lmap figure $figures {expr {[dict get $figure ${edge}_slew] * 1e9}}]

                # A clocked arc's energy is counted beyond that of its pin's
                # edge alone, which the pin's own power holds.
                set base [expr {[dict get $arc type] eq "rising_edge" ? "quiet_rise" : "quiet_fall"}]
                dict lappend arc ${edge}_power [lmap figure $figures {
                    expr {([dict get $figure ${edge}_energy] - ([dict get $arc kind] eq "sequence" ? [dict get $figure $base] : 0)) * 1e12}
                }]
            }
            if {[dict get $arc kind] eq "sequence"} {
                set first [lindex $figures 0]
                dict lappend pin_energy [dict get $arc input] [list $slew \
                    [expr {[dict get $first quiet_rise] * 1e12}] [expr {[dict get $first quiet_fall] * 1e12}]]
                if {[dict exists $first pin_energy] && $slew == [lindex $slews 0]} {
                    lassign [dict get $first pin_energy] pin rise fall
                    dict set pin_energy $pin [list [list "" [expr {$rise * 1e12}] [expr {$fall * 1e12}]]]
                }
            }
        }
        lappend arcs $arc
        incr index
    }
    dict set descriptions $name arcs $arcs
    dict set descriptions $name pin_energy $pin_energy

    set constraints {}
    set index 0
    foreach constraint [dict get $description constraints] {
        set rows [expr {[dict get $constraint window] eq "width" ? 1 : [llength $constraint_slews]}]
        set values {}
        for {set row_index 0} {$row_index < $rows} {incr row_index} {
            set row_folder [folder $name constraint$index row$row_index]
            if {[catch {seq::values [results $row_folder {point value low failed passed wide}]} row]} {
                fail "$name [dict get $constraint type] of [dict get $constraint pin]: $row ($row_folder)"
            }
            lappend values [lmap value $row {expr {$value * 1e9}}]
        }
        dict set constraint values $values
        lappend constraints $constraint
        incr index
    }
    dict set descriptions $name constraints $constraints
}

# LIBERTY
set text [liberty::header hv33_$corner $corner $vdd $temp $command $slews]
foreach name $cells {
    set description [dict get $descriptions $name]
    if {[dict get $description role] ne ""} {
        append text [liberty::physical $name [dict get $description area] [dict get $description role]]
        continue
    }
    set figures [dict create area [dict get $description area] \
        leakage [dict get $description leakage] \
        inputs [dict get $description capacitance] \
        outputs [dict get $description outputs] \
        arcs [dict get $description arcs] \
        constraints [dict get $description constraints] \
        pin_energy [dict get $description pin_energy] \
        storage [dict filter $description key flipflop latch] \
        slews $slews loads [dict get $description loads] constraint_slews $constraint_slews]
    append text [liberty::cell $name $figures]
}
append text "}\n"

file mkdir [file dirname $option(-out)]
set handle [open $option(-out) w]
puts -nonewline $handle $text
close $handle
puts "characterise: wrote $option(-out), [llength $cells] cells at $corner"
