source tech/row_template.tcl

# The true half (Y) lies left of the centre line and the complement half (YN)
# is its mirror image on the right. Each half is drawn in u, the distance
# from the centre line.
namespace eval drv {
    variable sites 128
    variable centre 30.72

    # COLUMNS OF THE INNER STAGES
    # Ten gates on one pitch, so each NMOS gate lies under its PMOS gate. The
    # first contact is placed so that the first gate of the true half, that
    # of the input inverter, falls on the Metal2 track of the A pin.
    variable pitch 0.83
    variable first 1.265
    variable inner_tie 10.235

    # FINGER WIDTHS OF THE INNER STAGES
    variable input_p 1.91
    variable input_n 0.715
    variable split_p 1.885
    variable split_n 0.84
    variable pass_p 1.91
    variable pass_n 0.645
    variable keeper_p 0.665
    variable middle_p 1.73
    variable middle_n 0.74
    variable latch_p 1.855
    variable latch_n 0.74

    # COLUMNS OF THE OUTPUT STAGE
    variable pmos_pitch 0.78
    variable pmos_first 11.45
    variable nmos_pitch 0.83
    variable nmos_first 15.855
    variable end_tie 29.76

    # CHANNEL LEVELS
    variable band_low 1.30       ;# local links and the M1P and M1N buses
    variable band_high 1.56
    variable strip_low 1.74      ;# Metal1 strips on the gate contacts of the keeper and latches
    variable bus_low 1.39        ;# gate bus of the output stage
    variable bus_high 2.13
    variable gate_bar_low 1.81   ;# poly joining the output PMOS gates
    variable bar_low 2.11        ;# poly joining the PMOS gates of the inner stages
    variable bar_high 2.31
    variable tie_low 1.21        ;# poly from VDD to the pass gate's NMOS gates
    variable tie_high 1.41

    # METAL2
    variable vss_strap_top 0.68
    variable vdd_strap_inner 3.50
    variable vdd_strap_outer 2.94
    variable plate_low 0.92
    variable plate_high 2.70
    variable tracks {1.93 2.34 2.75 3.16}   ;# crossings of M1P, M1N, XP and AN
    variable jumper 1.43                    ;# XN between the pass gate's outer contacts

    variable side 1
}

proc drv::x {u} {
    variable centre
    variable side
    return [expr {$centre + $side * $u}]
}

# Rectangle in the half being drawn
proc drv::rect {layer u1 y1 u2 y2} {
    set x1 [x $u1]
    set x2 [x $u2]
    hv33::rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc drv::band {kind w} {
    return [expr {$kind eq "n" ? [hv33::nmos_band $w] : [hv33::pmos_band $w]}]
}

# Cut window on an active of width w
proc drv::window {kind w} {
    lassign [band $kind $w] bottom top
    set lowest [expr {$hv33::rail_width / 2.0 + $hv33::metal_to_rail + $hv33::metal_end}]
    set low [expr {max($bottom + $hv33::active_over_cut, $lowest)}]
    set high [expr {min($top - $hv33::active_over_cut, $hv33::row_height - $lowest)}]
    return [list $low $high]
}

# TRANSISTOR STRIPS
# Contacts sit at u = start + i * pitch with a gate of the given length and
# width halfway between each pair. At a contact between two widths the
# narrower diffusion spans it and the wider one stops Gat.d short of the
# narrower gate, as in hv33::strip. Returns each contact's u and cut window.
proc drv::segment {kind start pitch widths length} {
    set diff [expr {$kind eq "n" ? "hvndiff" : "hvpdiff"}]
    set fet [expr {$kind eq "n" ? "hvnfet" : "hvpfet"}]
    set contact [expr {$kind eq "n" ? "hvndc" : "hvpdc"}]
    set half_cut [expr {$hv33::cut / 2.0}]
    set half_gate [expr {$length / 2.0}]
    set edge [expr {$half_cut + $hv33::active_over_cut}]
    set count [llength $widths]

    # GATES
    for {set i 0} {$i < $count} {incr i} {
        set centre [expr {$start + ($i + 0.5) * $pitch}]
        lassign [band $kind [lindex $widths $i]] bottom top
        rect $fet [expr {$centre - $half_gate}] $bottom [expr {$centre + $half_gate}] $top
        rect poly [expr {$centre - $half_gate}] [expr {$bottom - $hv33::poly_end}] [expr {$centre + $half_gate}] $bottom
        rect poly [expr {$centre - $half_gate}] $top [expr {$centre + $half_gate}] [expr {$top + $hv33::poly_end}]
    }

    # DIFFUSION AND CONTACTS
    set contacts {}
    for {set i 0} {$i <= $count} {incr i} {
        set u [expr {$start + $i * $pitch}]
        set from [expr {$i == 0 ? $u - $edge : $u - $pitch / 2.0 + $half_gate}]
        set to [expr {$i == $count ? $u + $edge : $u + $pitch / 2.0 - $half_gate}]
        set sides {}
        if {$i > 0} {
            lappend sides [lindex $widths [expr {$i - 1}]]
        }
        if {$i < $count} {
            lappend sides [lindex $widths $i]
        }
        set narrow [tcl::mathfunc::min {*}$sides]
        lassign [band $kind $narrow] bottom top
        rect $diff $from $bottom $to $top
        if {[llength $sides] == 2 && [lindex $sides 0] != [lindex $sides 1]} {
            if {[lindex $sides 0] > [lindex $sides 1]} {
                lassign [band $kind [lindex $sides 0]] wide_bottom wide_top
                rect $diff $from $wide_bottom [expr {$to - $hv33::poly_to_active}] $wide_top
            } else {
                lassign [band $kind [lindex $sides 1]] wide_bottom wide_top
                rect $diff [expr {$from + $hv33::poly_to_active}] $wide_bottom $to $wide_top
            }
        }
        lassign [window $kind $narrow] low high
        rect $contact [expr {$u - $half_cut}] $low [expr {$u + $half_cut}] $high
        lappend contacts [list $u $low $high]
    }
    return $contacts
}

# A row of gate slots, where an empty width leaves the slot without a device
# and breaks the diffusion. Returns one entry for each contact position, empty
# where no diffusion reaches it.
proc drv::strip {kind start pitch widths length} {
    set count [llength $widths]
    set contacts [lrepeat [expr {$count + 1}] {}]
    set i 0
    while {$i < $count} {
        if {[lindex $widths $i] eq ""} {
            incr i
            continue
        }
        set j $i
        while {$j < $count && [lindex $widths $j] ne ""} {
            incr j
        }
        set k $i
        foreach contact [segment $kind [expr {$start + $i * $pitch}] $pitch [lrange $widths $i [expr {$j - 1}]] $length] {
            lset contacts $k $contact
            incr k
        }
        set i $j
    }
    return $contacts
}

# Metal1 over a contact, from y1 to y2 at least
proc drv::column {contact y1 y2 {half 0.13}} {
    lassign $contact u low high
    rect metal1 [expr {$u - $half}] [expr {min($y1, $low - $hv33::metal_end)}] \
        [expr {$u + $half}] [expr {max($y2, $high + $hv33::metal_end)}]
}

# Poly contact and pad at (u, y)
proc drv::poly_contact {u y} {
    set half [expr {$hv33::cut / 2.0}]
    set pad [expr {$half + $hv33::poly_over_cut}]
    rect poly [expr {$u - $pad}] [expr {$y - $pad}] [expr {$u + $pad}] [expr {$y + $pad}]
    rect pc [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

# Via1 at (u, y), Magic's cut grown by M2.c
proc drv::via {u y} {
    rect via1 [expr {$u - 0.1}] [expr {$y - 0.1}] [expr {$u + 0.1}] [expr {$y + 0.1}]
}

# Metal1 strip on a gate contact, up to a Via1 at y
proc drv::gate_strip {u y} {
    variable strip_low
    set top [expr {max($y + 0.145, $strip_low + 0.45)}]
    rect metal1 [expr {$u - 0.105}] $strip_low [expr {$u + 0.105}] $top
    via $u $y
}

# Metal2 wire along a track
proc drv::wire {track u1 u2} {
    rect metal2 [expr {$u1 - 0.145}] [expr {$track - 0.1}] [expr {$u2 + 0.145}] [expr {$track + 0.1}]
}

# TIE COLUMN
# Two sites from x0, with the ties of hv33_tap
proc drv::tie_column {x0} {
    set h $hv33::row_height
    hv33::rect hvpsd [expr {$x0 + 0.265}] 0.27 [expr {$x0 + 0.695}] 0.85
    hv33::rect hvpsc [expr {$x0 + 0.4}] 0.34 [expr {$x0 + 0.56}] 0.78
    hv33::rect metal1 [expr {$x0 + 0.38}] 0 [expr {$x0 + 0.58}] 0.83
    hv33::hint PSD [expr {$x0 + 0.235}] 0.24 [expr {$x0 + 0.725}] 0.88

    hv33::rect hvnsd [expr {$x0 + 0.185}] 3.19 [expr {$x0 + 0.775}] 4.28
    hv33::rect hvnsc [expr {$x0 + 0.255}] 3.26 [expr {$x0 + 0.705}] 4.21
    hv33::rect metal1 [expr {$x0 + 0.255}] 3.21 [expr {$x0 + 0.705}] $h

    hv33::hint PSD $x0 $hv33::nwell_bottom [expr {$x0 + 0.96}] 3.16
    hv33::hint PSD $x0 3.16 [expr {$x0 + 0.155}] 4.31
    hv33::hint PSD [expr {$x0 + 0.805}] 3.16 [expr {$x0 + 0.96}] 4.31
    hv33::hint PSD $x0 4.31 [expr {$x0 + 0.96}] [expr {$h + $hv33::psd_over}]
}

# ONE HALF
# s is -1 for the true half and 1 for the complement half.
proc drv::half {s} {
    variable side $s
    variable pitch
    variable first
    variable inner_tie
    variable input_p
    variable input_n
    variable split_p
    variable split_n
    variable pass_p
    variable pass_n
    variable keeper_p
    variable middle_p
    variable middle_n
    variable latch_p
    variable latch_n
    variable pmos_pitch
    variable pmos_first
    variable nmos_pitch
    variable nmos_first
    variable end_tie
    variable band_low
    variable band_high
    variable strip_low
    variable bus_low
    variable bus_high
    variable gate_bar_low
    variable bar_low
    variable bar_high
    variable vdd_strap_inner
    variable vdd_strap_outer
    variable plate_low
    variable plate_high

    set true [expr {$s < 0}]
    set h $hv33::row_height
    set half_cut [expr {$hv33::cut / 2.0}]
    set band_middle [expr {($band_low + $band_high) / 2.0}]
    set strip_contact [expr {$strip_low + $hv33::metal_end + $half_cut}]

    # INNER STRIPS
    # True half: input inverter (2), splitter (2), middle inverter (5) and
    # latch (1). Complement half: pass gate (2), the PMOS keeper on XN (1), an
    # empty slot, middle inverter and latch. The fifth PMOS of the middle
    # inverter has no NMOS below it, so the latch NMOS has its own diffusion.
    set m [lrepeat 5 $middle_p]
    set mn [lrepeat 4 $middle_n]
    if {$true} {
        set widths_p [list $input_p $input_p $split_p $split_p {*}$m $latch_p]
        set widths_n [list $input_n $input_n $split_n $split_n {*}$mn "" $latch_n]
        set sources {0 2 4 6 8 10}
        set drains {1 3 5 7 9}
    } else {
        set widths_p [list $pass_p $pass_p $keeper_p "" {*}$m $latch_p]
        set widths_n [list $pass_n $pass_n "" "" {*}$mn "" $latch_n]
        set sources {3 4 6 8 10}
        set drains {0 1 2 5 7 9}
    }
    set p [strip p $first $pitch $widths_p 0.40]
    set n [strip n $first $pitch $widths_n 0.45]
    set gate {}
    for {set k 1} {$k <= 10} {incr k} {
        dict set gate $k [expr {$first + ($k - 0.5) * $pitch}]
    }
    set c {}
    for {set k 0} {$k <= 10} {incr k} {
        dict set c $k [expr {$first + $k * $pitch}]
    }

    # Sources strap to their rails and drains span the channel. The two
    # columns beside the A pin are narrowed to the cut, to keep M1.b from it.
    # The source column of a narrow PMOS reaches down past its lower Via1.
    set via_low [expr {$vdd_strap_inner + 0.16 - 0.145}]
    foreach k $sources {
        set half [expr {$true && $k == 0 ? $half_cut : 0.13}]
        if {[lindex $p $k] ne ""} {
            column [lindex $p $k] [expr {min([lindex $p $k 1], $via_low)}] $h $half
        }
        if {[lindex $n $k] ne ""} {
            column [lindex $n $k] 0 [lindex $n $k 2] $half
        }
    }
    foreach k $drains {
        set half [expr {$true && $k == 1 ? $half_cut : 0.13}]
        column [lindex $n $k] [lindex $n $k 1] [lindex $p $k 2] $half
    }

    # INNER GATES
    # The pass gate's gates are tied in drv::centre.
    for {set k 1} {$k <= 10} {incr k} {
        set g [dict get $gate $k]
        set wp [lindex $widths_p [expr {$k - 1}]]
        set wn [lindex $widths_n [expr {$k - 1}]]
        if {$wp eq "" || (!$true && $k <= 2)} {
            continue
        }
        set pmos_bottom [lindex [band p $wp] 0]
        if {$wn ne ""} {
            set low [expr {[lindex [band n $wn] 1] + $hv33::poly_end}]
        } elseif {!$true && $k == 3} {
            set low [expr {$strip_contact - $half_cut - $hv33::poly_over_cut}]
        } else {
            set low $bar_low
        }
        rect poly [expr {$g - 0.2}] $low [expr {$g + 0.2}] $pmos_bottom
    }
    if {$true} {
        rect poly [expr {[dict get $gate 1] - 0.2}] $bar_low [expr {[dict get $gate 2] + 0.2}] $bar_high
        rect poly [expr {[dict get $gate 3] - 0.2}] $bar_low [expr {[dict get $gate 4] + 0.2}] $bar_high
    }
    rect poly [expr {[dict get $gate 5] - 0.2}] $bar_low [expr {[dict get $gate 9] + 0.2}] $bar_high

    # LOCAL LINKS AND M1 BUS
    # In the true half they take AN from the input inverter to the splitter
    # and XP to the middle inverter. In the complement half they take XN from
    # the pass gate to its middle inverter.
    if {$true} {
        rect metal1 [expr {[dict get $c 1] - $half_cut}] $band_low [expr {[dict get $gate 3] + $half_cut}] $band_high
        poly_contact [dict get $gate 3] $band_middle
        poly_contact [dict get $gate 1] $band_middle
        set link_from [dict get $c 3]
    } else {
        set link_from [dict get $c 2]
    }
    rect metal1 [expr {$link_from - 0.13}] $band_low [expr {[dict get $gate 5] + $half_cut}] $band_high
    poly_contact [dict get $gate 5] $band_middle
    set junction [expr {$inner_tie + 0.48}]
    rect metal1 [expr {[dict get $c 5] - 0.13}] $band_low $junction $band_high

    # GATE CONTACTS OF THE KEEPER AND LATCH
    poly_contact [dict get $gate 10] $strip_contact
    if {!$true} {
        poly_contact [dict get $gate 3] $strip_contact
    }

    # SUPPLY VIAS OF THE INNER STAGES
    # The narrow source column beside the A pin has none.
    foreach k $sources {
        if {$true && $k == 0} {
            continue
        }
        set u [dict get $c $k]
        if {[lindex $n $k] ne ""} {
            via $u 0.485
        }
        via $u [expr {$vdd_strap_inner + 0.16}]
        via $u [expr {$vdd_strap_inner + 0.58}]
    }

    # TIE COLUMNS
    foreach u [list $inner_tie $end_tie] {
        set x1 [x $u]
        set x2 [x [expr {$u + 0.96}]]
        tie_column [expr {min($x1, $x2)}]
    }
    set bands [list [list 0.48 $inner_tie] [list [expr {$inner_tie + 0.96}] $end_tie]]
    foreach pair $bands {
        lassign $pair u1 u2
        set x1 [x $u1]
        set x2 [x $u2]
        hv33::hint PSD [expr {min($x1, $x2)}] $hv33::nwell_bottom [expr {max($x1, $x2)}] [expr {$h + $hv33::psd_over}]
    }

    # OUTPUT STAGE
    set pmos_widths [lrepeat 23 1.91]
    set nmos_widths [lrepeat 11 0.87]
    set po [strip p $pmos_first $pmos_pitch $pmos_widths 0.40]
    set no [strip n $nmos_first $nmos_pitch $nmos_widths 0.45]

    # OUTPUT GATES
    # A poly bar under the PMOS gates takes the NMOS gates too, and the
    # Metal1 bus has a contact on every gate.
    set pmos_last [expr {$pmos_first + 23 * $pmos_pitch}]
    rect poly [expr {$pmos_first + $pmos_pitch / 2.0 - 0.2}] $gate_bar_low \
        [expr {$pmos_last - $pmos_pitch / 2.0 + 0.2}] $bar_high
    for {set j 0} {$j < 23} {incr j} {
        set g [expr {$pmos_first + ($j + 0.5) * $pmos_pitch}]
        rect poly [expr {$g - 0.2}] $bar_high [expr {$g + 0.2}] 2.38
        poly_contact $g 2.0
    }
    for {set j 0} {$j < 11} {incr j} {
        set g [expr {$nmos_first + ($j + 0.5) * $nmos_pitch}]
        rect poly [expr {$g - 0.2}] [expr {$hv33::nmos_top + $hv33::poly_end}] [expr {$g + 0.2}] $gate_bar_low
        poly_contact $g 1.52
    }
    rect metal1 [expr {$inner_tie + 0.2}] $bus_low [expr {$pmos_last - 0.2}] $bus_high
    rect metal1 [expr {$inner_tie + 0.2}] $band_low $junction $bus_high

    # OUTPUT SOURCES AND DRAINS
    set j 0
    foreach contact $po {
        set u [lindex $contact 0]
        if {$j % 2 == 0} {
            column $contact [lindex $contact 1] $h
            foreach y [list [expr {$vdd_strap_outer + 0.2}] [expr {$vdd_strap_outer + 0.62}] [expr {$vdd_strap_outer + 1.04}]] {
                via $u $y
            }
        } else {
            column $contact [lindex $contact 1] [lindex $contact 2]
            via $u [expr {[lindex $contact 1] + 0.095}]
        }
        incr j
    }
    set j 0
    foreach contact $no {
        set u [lindex $contact 0]
        if {$j % 2 == 0} {
            column $contact 0 [lindex $contact 2]
            via $u 0.485
        } else {
            column $contact [lindex $contact 1] 1.17
            via $u 1.025
        }
        incr j
    }

    # OUTPUT PLATE
    set u1 [expr {$inner_tie + 0.96 + 0.105}]
    set u2 [expr {$end_tie - 0.105}]
    set x1 [x $u1]
    set x2 [x $u2]
    set name [expr {$true ? "Y" : "YN"}]
    m2_pin $name [expr {min($x1, $x2)}] $plate_low [expr {max($x1, $x2)}] $plate_high [expr {$true ? 2 : 3}]
}

# A labelled Metal2 port
proc drv::m2_pin {name x1 y1 x2 y2 index} {
    box [hv33::um $x1] [hv33::um $y1] [hv33::um $x2] [hv33::um $y2]
    paint metal2
    label $name c metal2
    port make $index
    port class output
    port use signal
}

# CENTRE
# The pass gate's NMOS gates reach VDD on a Metal1 column down from the
# centre n-tap, and its PMOS gates reach VSS on one up from the substrate
# tie. Both run in poly, just above the NMOS and just below the PMOS, under
# the pass gate's contact columns.
proc drv::centre {} {
    variable side 1
    variable centre
    variable first
    variable pitch
    variable bar_low
    variable bar_high
    variable tie_low
    variable tie_high
    variable pass_p
    variable pass_n
    tie_column [expr {$centre - 0.48}]
    set reach [expr {$first + 1.5 * $pitch + 0.2}]

    # GATE STUBS
    set nmos_top [lindex [hv33::nmos_band $pass_n] 1]
    set pmos_bottom [lindex [hv33::pmos_band $pass_p] 0]
    foreach k {1 2} {
        set g [expr {$first + ($k - 0.5) * $pitch}]
        rect poly [expr {$g - 0.2}] $nmos_top [expr {$g + 0.2}] $tie_high
        rect poly [expr {$g - 0.2}] $bar_low [expr {$g + 0.2}] $pmos_bottom
    }

    # VSS TO THE PMOS GATES
    set y [expr {($bar_low + $bar_high) / 2.0}]
    rect metal1 -0.18 0.5 -0.02 [expr {$y + 0.13}]
    poly_contact -0.10 $y
    rect poly -0.25 $bar_low $reach $bar_high

    # VDD TO THE NMOS GATES
    set y [expr {($tie_low + $tie_high) / 2.0}]
    rect metal1 0.20 [expr {$y - 0.13}] 0.36 $hv33::row_height
    poly_contact 0.28 $y
    rect poly 0.13 $tie_low $reach $tie_high
}

# CROSSINGS
# M1P and M1N reach the latch gates of the other half, XP the keeper and AN
# the pass gate. XN joins the pass gate's two outer contacts.
proc drv::crossings {} {
    variable side 1
    variable first
    variable pitch
    variable tracks
    variable jumper
    lassign $tracks m1p m1n xp an
    foreach k {0 1 2 3 5} {
        set c$k [expr {$first + $k * $pitch}]
    }
    set g3 [expr {$first + 2.5 * $pitch}]
    set g10 [expr {$first + 9.5 * $pitch}]

    wire $m1p -$c5 $g10
    via -$c5 $m1p
    gate_strip $g10 $m1p

    wire $m1n -$g10 $c5
    via $c5 $m1n
    gate_strip -$g10 $m1n

    wire $xp -$c3 $g3
    via -$c3 $xp
    gate_strip $g3 $xp

    # The narrow AN column of the true half widens to V1.c around its via.
    wire $an -$c1 $c1
    rect metal1 [expr {-$c1 - 0.105}] [expr {$an - 0.145}] [expr {-$c1 + 0.105}] [expr {$an + 0.145}]
    via -$c1 $an
    via $c1 $an

    wire $jumper $c0 $c2
    via $c0 $jumper
    via $c2 $jumper
}

# SUPPLY STRAPS
# Their Via1 sit on the source columns. Vias on the rail at the cell edge
# would meet those of a flipped copy of the cell.
proc drv::straps {} {
    variable side 1
    variable inner_tie
    variable vss_strap_top
    variable vdd_strap_inner
    variable vdd_strap_outer
    variable centre
    set top [expr {$hv33::row_height + $hv33::rail_width / 2.0}]
    set bottom [expr {-$hv33::rail_width / 2.0}]
    set u [expr {$centre - 0.24}]

    rect metal2 -$u $bottom $u $vss_strap_top
    rect metal2 -$u $vdd_strap_inner $u $top
    rect metal2 -$u $vdd_strap_outer -$inner_tie $vdd_strap_inner
    rect metal2 $inner_tie $vdd_strap_outer $u $vdd_strap_inner
}

hv33::begin hv33_outdrv $drv::sites 3
drv::half -1
drv::half 1
drv::centre
drv::crossings
drv::straps

# INPUT
# The A pin lies over the gate of the input inverter's first finger, on the
# Metal2 track at x = 29.04, free of Metal2 at the Metal1 tracks y = 1.05 and
# 1.47.
set a [expr {$drv::centre - $drv::first - $drv::pitch / 2.0}]
hv33::pin A [expr {$a - 0.13}] 0.44 [expr {$a + 0.13}] 4.18 input signal 1

hv33::finish
