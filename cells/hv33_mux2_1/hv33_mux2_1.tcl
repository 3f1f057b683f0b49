source tech/row_template.tcl

namespace eval mux {
    # Devices as name, width and length. Each NMOS shares its column with
    # the PMOS below it in the list.
    variable devices {
        MN1 0.3 0.45   MP1 1.1 0.40
        MN2 0.72 0.45  MP2 1.55 0.40
        MN4 0.3 0.45   MP4 0.6 0.40
        MN5 0.3 0.45   MP5 0.6 0.40
        MN3 0.72 0.45  MP3 1.55 0.40
        MN6 0.87 0.45  MP6 1.91 0.40
    }

    # Diffusion contacts and gate columns from left to right. A number is
    # room beyond Cnt.f: M moves away from MN4 to make room for the select
    # crossing.
    variable row {SN MN1 SUPPLY_LEFT MN2 A0N MN4 0.24 M MN5 A1N MN3 SUPPLY_RIGHT MN6 Y}

    variable sites 12
    variable wire 0.16
    variable column [dict create]
    variable cut [dict create]
    variable width [dict create]
    variable length [dict create]
}

# PLACEMENT
proc mux::place {} {
    variable devices
    variable row
    variable column
    variable cut
    variable width
    variable length
    foreach {name w l} $devices {
        dict set width $name $w
        dict set length $name $l
    }
    set at [expr {$hv33::side_margin + $hv33::active_over_cut}]
    set extra 0
    foreach item $row {
        if {[string is double -strict $item]} {
            set extra $item
        } elseif {[dict exists $width $item]} {
            set l [dict get $length $item]
            set centre [expr {$at + $hv33::cut_to_gate + $extra + $l / 2.0}]
            dict set column $item $centre
            dict set column [string map {MN MP} $item] $centre
            set at [expr {$centre + $l / 2.0}]
            set extra 0
        } else {
            set left [expr {$at == $hv33::side_margin + $hv33::active_over_cut ? $at : $at + $hv33::cut_to_gate + $extra}]
            dict set cut $item $left
            set at [expr {$left + $hv33::cut}]
            set extra 0
        }
    }
}

proc mux::centre {name} {
    variable column
    return [dict get $column $name]
}

proc mux::edges {name} {
    variable length
    set half [expr {[dict get $length $name] / 2.0}]
    set centre [centre $name]
    return [list [expr {$centre - $half}] [expr {$centre + $half}]]
}

proc mux::left {name} {
    return [lindex [edges $name] 0]
}

proc mux::right {name} {
    return [lindex [edges $name] 1]
}

proc mux::cut_left {name} {
    variable cut
    return [dict get $cut $name]
}

proc mux::cut_right {name} {
    return [expr {[cut_left $name] + $hv33::cut}]
}

proc mux::cut_centre {name} {
    return [expr {[cut_left $name] + $hv33::cut / 2.0}]
}

# NMOS stand at 0.42, the lowest edge for a cut clear of the rail, unless
# they fill the band; PMOS hang from the top of theirs.
proc mux::bottom {name} {
    variable width
    set w [dict get $width $name]
    if {[string index $name 1] eq "N"} {
        return [expr {$w > 0.72 ? $hv33::nmos_top - $w : 0.42}]
    }
    return [expr {$hv33::pmos_top - $w}]
}

proc mux::top {name} {
    variable width
    return [expr {[bottom $name] + [dict get $width $name]}]
}

# DRAWING
proc mux::diffusion {kind x1 y1 x2 y2} {
    hv33::rect [expr {$kind eq "n" ? "hvndiff" : "hvpdiff"}] $x1 $y1 $x2 $y2
}

# A gate with its end caps
proc mux::gate {name} {
    set fet [expr {[string index $name 1] eq "N" ? "hvnfet" : "hvpfet"}]
    lassign [edges $name] x1 x2
    set bottom [bottom $name]
    set top [top $name]
    hv33::rect $fet $x1 $bottom $x2 $top
    hv33::rect poly $x1 [expr {$bottom - $hv33::poly_end}] $x2 $bottom
    hv33::rect poly $x1 $top $x2 [expr {$top + $hv33::poly_end}]
}

# The diffusion between two gates. At a joint of two widths the narrower
# diffusion spans it and the wider one stops Gat.d short of the narrower
# gate.
proc mux::joint {kind left_name right_name} {
    set x1 [right $left_name]
    set x2 [left $right_name]
    set w_left [expr {[top $left_name] - [bottom $left_name]}]
    set w_right [expr {[top $right_name] - [bottom $right_name]}]
    if {abs($w_left - $w_right) < 1e-9} {
        diffusion $kind $x1 [bottom $left_name] $x2 [top $left_name]
    } elseif {$w_left < $w_right} {
        diffusion $kind $x1 [bottom $left_name] $x2 [top $left_name]
        diffusion $kind [expr {$x1 + $hv33::poly_to_active}] [bottom $right_name] $x2 [top $right_name]
    } else {
        diffusion $kind $x1 [bottom $right_name] $x2 [top $right_name]
        diffusion $kind $x1 [bottom $left_name] [expr {$x2 - $hv33::poly_to_active}] [top $left_name]
    }
}

# A diffusion contact with Metal1 of the cut's width, 0.05 past both ends
proc mux::contact {kind name low high} {
    set x1 [cut_left $name]
    set x2 [cut_right $name]
    hv33::rect [expr {$kind eq "n" ? "hvndc" : "hvpdc"}] $x1 $low $x2 $high
    hv33::rect metal1 $x1 [expr {$low - $hv33::metal_end}] $x2 [expr {$high + $hv33::metal_end}]
}

# Poly from an NMOS gate's end cap up to y, or from y down to a PMOS gate's
proc mux::rise {name y} {
    lassign [edges $name] x1 x2
    hv33::rect poly $x1 [expr {[top $name] + $hv33::poly_end}] $x2 $y
}

proc mux::drop {name y} {
    lassign [edges $name] x1 x2
    hv33::rect poly $x1 $y $x2 [expr {[bottom $name] - $hv33::poly_end}]
}

# Poly and Metal1 wires of the minimum width used here
proc mux::poly_across {y x1 x2} {
    variable wire
    set half [expr {$wire / 2.0}]
    hv33::rect poly $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc mux::poly_along {x y1 y2} {
    variable wire
    set half [expr {$wire / 2.0}]
    hv33::rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Metal1 over a poly contact's cut, 0.05 past it above and below
proc mux::cap {x y} {
    set half [expr {$hv33::cut / 2.0}]
    hv33::rect metal1 [expr {$x - $half}] [expr {$y - $half - $hv33::metal_end}] \
        [expr {$x + $half}] [expr {$y + $half + $hv33::metal_end}]
}

mux::place
hv33::begin hv33_mux2_1 $mux::sites 4
hv33::psd_band

set edge $hv33::active_over_cut
set end $hv33::metal_end
set half_cut [expr {$hv33::cut / 2.0}]
set pad [expr {$half_cut + $hv33::poly_over_cut}]
set wire $mux::wire
set poly_space 0.18            ;# Gat.b

# TRANSISTORS
# NMOS: SN | MN1 | VSS | MN2 | A0N | MN4 | M | MN5 | A1N | MN3 | VSS | MN6 | Y
# PMOS: SN | MP1 | VDD | MP2 | A0N | MP4 | M | MP5 | A1N | MP3 | VDD | MP6 | Y
set right [expr {[mux::cut_right Y] + $edge}]
foreach kind {n p} first {MN1 MP1} last {MN6 MP6} order {{MN1 MN2 MN4 MN5 MN3 MN6} {MP1 MP2 MP4 MP5 MP3 MP6}} {
    mux::diffusion $kind $hv33::side_margin [mux::bottom $first] [mux::left $first] [mux::top $first]
    foreach name $order {
        mux::gate $name
    }
    foreach left_name [lrange $order 0 end-1] right_name [lrange $order 1 end] {
        mux::joint $kind $left_name $right_name
    }
    mux::diffusion $kind [mux::right $last] [mux::bottom $last] $right [mux::top $last]
}

# DIFFUSION CONTACTS
# Cuts fill the narrower diffusion at a joint.
set low [expr {[mux::bottom MN1] + $edge}]
set high [expr {$hv33::row_height - ($hv33::rail_width / 2.0 + $hv33::metal_to_rail + $end)}]
foreach {name left_name right_name} {SN MN1 MN1 SUPPLY_LEFT MN1 MN2 A0N MN2 MN4 M MN4 MN5 A1N MN5 MN3 SUPPLY_RIGHT MN3 MN6 Y MN6 MN6} {
    set top [expr {min([mux::top $left_name], [mux::top $right_name]) - $edge}]
    mux::contact n $name $low $top
    set p_left [string map {MN MP} $left_name]
    set p_right [string map {MN MP} $right_name]
    set bottom [expr {max([mux::bottom $p_left], [mux::bottom $p_right]) + $edge}]
    mux::contact p $name $bottom [expr {$name in {SUPPLY_LEFT SUPPLY_RIGHT} ? $hv33::pmos_top - $edge : $high}]
}

# SUPPLY STRAPS
foreach name {SUPPLY_LEFT SUPPLY_RIGHT} {
    hv33::rect metal1 [mux::cut_left $name] 0 [mux::cut_right $name] $low
    hv33::rect metal1 [mux::cut_left $name] [expr {$hv33::pmos_top - $edge}] [mux::cut_right $name] $hv33::row_height
}

# COLUMNS OF SN, A0N, M AND A1N
foreach name {SN A0N M A1N} {
    hv33::rect metal1 [mux::cut_left $name] [expr {$low - $end}] [mux::cut_right $name] [expr {$high + $end}]
}

# CHANNEL LEVELS
# Each data inverter's gate is split into two pads joined by its pin, and
# poly passes between them: SN below S past A0, M alone past A1. Every level
# follows from the lower pad, Cnt.e above MN2.
set contact_to_active 0.14    ;# Cnt.e
set data_low [expr {[mux::top MN2] + $contact_to_active + $half_cut}]
set sn_y [expr {$data_low + $pad + $poly_space + $wire / 2.0}]
set s_y [expr {$sn_y + $wire + $poly_space}]
set data_high [expr {$s_y + $wire / 2.0 + $poly_space + $pad}]
set m_y $sn_y
set s_pad_y [expr {$s_y + $pad - $wire / 2.0}]
set s_gate_y [expr {[mux::top MN1] + $contact_to_active + $half_cut}]
set s_low [expr {[mux::top MN4] + $hv33::poly_end + $poly_space + $wire / 2.0}]
set sn_high [expr {$m_y + $pad + $poly_space + $wire / 2.0}]

# Columns of the select crossing, each Gat.b from the one before: SN into
# MN4, the S jumper, SN climbing to MP5, and the M pad.
set jumper_x [expr {[mux::left MN4] + $wire + $poly_space + $pad}]
set sn_x [expr {$jumper_x + $pad + $poly_space + $wire / 2.0}]
set m_pad_x [expr {$sn_x + $wire / 2.0 + $poly_space + $pad}]

# Metal1 under a Via1 at a Metal2 track reaches this far either side of it.
set landing 0.105

# SELECT INVERTER AND S
# MN1 and MP1 have gates of their own, joined by the S pin.
set x [mux::centre MN1]
mux::rise MN1 $s_gate_y
hv33::poly_contact $x $s_gate_y
set s_pad_x [expr {[mux::right MN1] - $pad}]
mux::drop MP1 $s_pad_y
hv33::poly_contact $s_pad_x $s_pad_y
hv33::pin S [expr {$x - $half_cut}] [expr {$s_gate_y - $half_cut - $end}] [expr {$s_pad_x + $half_cut}] \
    [expr {$s_pad_y + $half_cut + $end}] input signal 3

# SN leaves its column in poly.
hv33::poly_contact [mux::cut_centre SN] $sn_y
mux::poly_across $sn_y [mux::cut_centre SN] [expr {$sn_x + $wire / 2.0}]

# DATA INPUTS
foreach {n p} {MN2 MP2 MN3 MP3} {
    set x [mux::centre $n]
    mux::rise $n $data_low
    mux::drop $p $data_high
    hv33::poly_contact $x $data_low
    hv33::poly_contact $x $data_high
}
# The pins reach the Metal2 tracks at x = 1.20 and 4.56. A1's landings
# pass over the right supply column between its two contacts, so that part
# of the pin stops M1.b short of them, and Metal1 caps on the two poly
# contacts complete it.
set metal_space 0.18          ;# M1.b
set bottom [expr {$data_low - $half_cut - $end}]
set top [expr {$data_high + $half_cut + $end}]
hv33::pin A0 [expr {1.20 - $landing}] $bottom [expr {[mux::centre MN2] + $half_cut}] $top input signal 1
set x [mux::centre MN3]
set supply_low [expr {min([mux::top MN3], [mux::top MN6]) - $edge + $end + $metal_space}]
set supply_high [expr {max([mux::bottom MP3], [mux::bottom MP6]) + $edge - $end - $metal_space}]
mux::cap $x $data_low
mux::cap $x $data_high
hv33::pin A1 [expr {$x - $half_cut}] [expr {max($bottom, $supply_low)}] [expr {4.56 + $landing}] \
    [expr {min($top, $supply_high)}] input signal 2

# TRANSMISSION GATES
# SN drops into MN4 and climbs beside the S jumper to MP5. S climbs into MP4
# and reaches MN5 over the jumper, which SN passes under.
lassign [mux::edges MN4] x1 x2
hv33::rect poly $x1 [expr {[mux::top MN4] + $hv33::poly_end}] [expr {$x1 + $wire}] [expr {$sn_y + $wire / 2.0}]

mux::poly_across $s_y $s_pad_x $jumper_x
lassign [mux::edges MP4] x1 x2
hv33::rect poly $x1 [expr {$s_y - $wire / 2.0}] $x2 [expr {[mux::bottom MP4] - $hv33::poly_end}]
set jumper_low [expr {$s_low + $pad - $wire / 2.0}]
foreach y [list $jumper_low $s_pad_y] {
    hv33::poly_contact $jumper_x $y
}
hv33::rect metal1 [expr {$jumper_x - $half_cut}] [expr {$jumper_low - $half_cut - $end}] \
    [expr {$jumper_x + $half_cut}] [expr {$s_pad_y + $half_cut + $end}]
mux::poly_across $s_low $jumper_x [mux::right MN5]
lassign [mux::edges MN5] x1 x2
hv33::rect poly $x1 [expr {[mux::top MN5] + $hv33::poly_end}] $x2 [expr {$s_low + $wire / 2.0}]

mux::poly_along $sn_x [expr {$sn_y - $wire / 2.0}] [expr {$sn_high + $wire / 2.0}]
mux::poly_across $sn_high [expr {$sn_x - $wire / 2.0}] [mux::right MP5]
mux::drop MP5 [expr {$sn_high - $wire / 2.0}]

# M
# M leaves its column on Metal1 to a pad past SN's climb, and runs in poly
# under the A1N column and between the pads of A1 to the output gates.
hv33::poly_contact $m_pad_x $m_y
mux::poly_across $m_y $m_pad_x [mux::centre MN6]
hv33::rect metal1 [mux::cut_left M] [expr {$m_y - $half_cut}] [expr {$m_pad_x + $half_cut}] [expr {$m_y + $half_cut}]
mux::cap $m_pad_x $m_y

# OUTPUT INVERTER AND Y
lassign [mux::edges MP6] x1 x2
hv33::rect poly $x1 $hv33::nmos_top $x2 $hv33::pmos_bottom
# The pin reaches the Metal2 track at x = 5.52.
hv33::pin Y [mux::cut_left Y] [expr {$low - $end}] [expr {5.52 + $landing}] [expr {$high + $end}] output signal 4

hv33::finish
