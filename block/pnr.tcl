proc fail {message} {
    puts stderr "pnr: $message"
    exit 1
}

# SETTINGS
foreach name {NETLIST OUT FLOW_HOME TIE_TABLE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set netlist $::env(NETLIST)
set out $::env(OUT)
set design [expr {[info exists ::env(TOP)] ? $::env(TOP) : "txfront"}]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set tech_lef $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set rcx_rules $::env(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules
set tie_table $::env(TIE_TABLE)
foreach path [list $netlist $tech_lef $rcx_rules $tie_table] {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
}
if {[catch {exec tclsh $root/tech/cells.tcl $root/signoff/hv33.toml} cells]} {
    fail "no cell list: $cells"
}
file mkdir $out
source $root/block/taps.tcl
source $root/block/tie_table.tcl

# FLOORPLAN NUMBERS
# In database units of 1 nm. The core starts two Metal1 pitches above the
# die, so the rails and the driver's VSS strap stay inside the die and the
# cells' own tracks fall on the block's.
set site_width 480
set row_height 4620
set row_count 5
set row_sites 132
set core_y 840
set die_width [expr {$row_sites * $site_width}]
set die_height [expr {2 * $core_y + $row_count * $row_height}]
set tie_reach 10000  ;# nm from any point of a row to a tie, as block/tap_pitch.tcl checks
set endcap hv33_endcap
set tap hv33_tap
set fills {hv33_fill_2 hv33_fill_1}
set driver_cell hv33_outdrv

# TIE COLUMNS
# The tap's column and the driver's outer ones, in nm from the cell's side,
# from the table that tech/tie_columns.py reads off the cells' GDS.
if {[catch {tie_table::load $tie_table} ties]} {
    fail $ties
}
proc tie_columns {ties cell} {
    if {![dict exists $ties $cell] || [llength [lindex [dict get $ties $cell] 1]] == 0} {
        fail "the tie table lists no tie column of $cell"
    }
    lassign [dict get $ties $cell] width columns
    return [lmap value [list $width {*}$columns] {expr {round($value * 1000)}}]
}
set tap_column [lrange [tie_columns $ties $tap] 1 2]
set driver_columns [tie_columns $ties $driver_cell]
set driver_tie_inset [lindex $driver_columns 1]
if {[lindex $driver_columns 0] - [lindex $driver_columns end] != $driver_tie_inset} {
    fail "the driver's outer tie columns in $tie_table are not drawn alike from both sides"
}

# READ
read_lef $tech_lef
read_lef $root/tech/hv33_site.lef
foreach cell $cells {
    read_lef $root/lef/$cell.lef
}
read_liberty $root/lib/hv33_tt.lib
read_verilog $netlist
link_design $design

set db [ord::get_db]
set block [ord::get_db_block]
set tech [$db getTech]
set dbu [$block getDefUnits]
proc um {value} {
    return [expr {double($value) / $::dbu}]
}

# ROWS
# initialize_floorplan snaps the core to a whole row above the die, so the
# rows are made again at the core origin.
initialize_floorplan -site hv33Site \
    -die_area [list 0 0 [um $die_width] [um $die_height]] \
    -core_area [list 0 [um $row_height] [um $die_width] [um [expr {$die_height - $core_y}]]]
foreach row [$block getRows] {
    odb::dbRow_destroy $row
}
set site [[$db findLib hv33_site] findSite hv33Site]
for {set i 0} {$i < $row_count} {incr i} {
    odb::dbRow_create $block ROW_$i $site 0 [expr {$core_y + $i * $row_height}] \
        [expr {$i % 2 ? "MX" : "R0"}] HORIZONTAL $row_sites $site_width
}
$block setCoreArea [odb::Rect "" 0 $core_y $die_width [expr {$die_height - $core_y}]]
source $root/tech/tracks.tcl

# OUTPUT DRIVER
# The driver fills the lowest row between its endcaps, so its Y plate can
# leave at the block's left edge and its YN plate at the right.
set driver [$block findInst driver]
if {$driver eq "NULL" || [[$driver getMaster] getName] ne $driver_cell} {
    fail "no instance driver of $driver_cell in $netlist"
}
$driver setOrient R0
$driver setLocation [[$db findMaster $endcap] getWidth] $core_y
# FIRM is OpenDB's name for DEF's FIXED.
$driver setPlacementStatus FIRM

# ENDCAPS AND TAPS
# tapcell -distance lays a checkerboard: taps twice the distance apart in a
# row, the odd rows starting a whole pitch in. No distance then covers every
# row on its own without doubling the taps, so tapcell places the endcaps and
# the taps are spread here over the free stretches of each row.
tapcell -endcap_master $endcap

proc row_cells {row} {
    set box [$row getBBox]
    set cells {}
    foreach inst [$::block getInsts] {
        set inst_box [$inst getBBox]
        if {[$inst isPlaced] && [$inst_box yMin] < [$box yMax] && [$inst_box yMax] > [$box yMin]} {
            lappend cells [list [$inst_box xMin] [$inst_box xMax] [[$inst getMaster] getName]]
        }
    }
    return $cells
}

# The endcaps carry no tie, so a stretch must reach past them to the row end.
# Beside the driver it need only reach the driver's outer tie column.
set tap_master [$db findMaster $tap]
set tap_geometry [list [$tap_master getWidth] {*}$tap_column]
set tap_count 0
foreach row [$block getRows] {
    set box [$row getBBox]
    set placed [row_cells $row]
    if {[catch {
        set stretches [row_stretches [$box xMin] [$box xMax] $placed $driver_cell $driver_tie_inset]
        tap_places $stretches $tap_geometry $site_width $tie_reach
    } places]} {
        fail "[$row getName]: $places"
    }
    foreach x $places {
        set inst [odb::dbInst_create $block $tap_master TAP_[incr tap_count]]
        $inst setOrient [$row getOrient]
        $inst setLocation $x [$box yMin]
        $inst setPlacementStatus FIRM
    }
}
puts "pnr: $tap_count taps in [llength [$block getRows]] rows"

# SIGNAL PINS
place_pin -pin_name CLK -layer Metal2 -location [list 30.48 [um $die_height]] -pin_size {0.2 0.8} -force_to_die_boundary
place_pin -pin_name RESET_B -layer Metal2 -location [list 32.40 [um $die_height]] -pin_size {0.2 0.8} -force_to_die_boundary

# POWER GRID
# Straps 40 um apart, as the row template note asks for the rails. Each
# crossing of a strap and a rail gets a stack of single rows of six cuts,
# which also join the straps to the driver's Metal2 straps over its rails.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 2.4 -spacing 1.2 -pitch 40 -offset 8
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# DRIVER EXITS
# The driver's supply straps and output plates run out sideways on Metal2,
# as wide as in the cell, through the endcaps to pins at the block's edges.
# They are drawn here as special wiring, so Y and YN never reach the router:
# given a non-default rule, it narrows them to 0.20 um over their whole
# length, because every part of them lies near a pin.
set metal2 [$tech findLayer Metal2]
set driver_box [$driver getBBox]
set overlap 2000
set pin_depth 480
set exits [list \
    0          [expr {[$driver_box xMin] + $overlap}] {VSS -220 680 Y 920 2700 VDD 2940 4840} \
    $die_width [expr {[$driver_box xMax] - $overlap}] {VSS -220 680 YN 920 2700 VDD 2940 4840}]

foreach name {VDD VSS} {
    set bterm [$block findBTerm $name]
    if {$bterm ne "NULL"} {
        foreach bpin [$bterm getBPins] {
            odb::dbBPin_destroy $bpin
        }
    }
}
foreach {edge inner shapes} $exits {
    set pin_inner [expr {$edge == 0 ? $pin_depth : $edge - $pin_depth}]
    foreach {pin bottom top} $shapes {
        set net [[$driver findITerm $pin] getNet]
        if {$net eq "NULL"} {
            fail "driver pin $pin is not connected"
        }
        set y0 [expr {[$driver_box yMin] + $bottom}]
        set y1 [expr {[$driver_box yMin] + $top}]
        set wire [odb::dbSWire_create $net ROUTED]
        odb::dbSBox_create $wire $metal2 [expr {min($edge, $inner)}] $y0 [expr {max($edge, $inner)}] $y1 STRIPE

        set bterm [$block findBTerm [$net getName]]
        if {$bterm eq "NULL"} {
            set bterm [odb::dbBTerm_create $net [$net getName]]
            $bterm setIoType INOUT
            $bterm setSigType [$net getSigType]
        }
        set bpin [odb::dbBPin_create $bterm]
        odb::dbBox_create $bpin $metal2 [expr {min($edge, $pin_inner)}] $y0 [expr {max($edge, $pin_inner)}] $y1
        $bpin setPlacementStatus FIRM
        if {[$net getSigType] eq "SIGNAL"} {
            $net setSpecial
        }
    }
}

# PLACEMENT
set_routing_layers -signal Metal2-Metal5
global_placement -density 0.7 -skip_io
detailed_placement
check_placement

# ROUTING
global_route
detailed_route -or_seed 42 -output_drc $out/route_drc.rpt
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    fail "detailed routing leaves $violations violations, listed in $out/route_drc.rpt"
}

# FILLS
filler_placement $fills
check_placement

# CELL USE
foreach cell $cells {
    set count 0
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq $cell} {
            incr count
        }
    }
    if {$count == 0} {
        fail "$cell of the cell list is not used in the block"
    }
}

# WRITE
# The layout is written before extraction, which orders each net's wire
# again and drops the router's minimum-area patches on the way.
write_db $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.v

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx_rules
write_spef $out/$design.spef
