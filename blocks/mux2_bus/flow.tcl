# mux2_bus place and route

set design mux2_bus
set here [file dirname [file normalize [info script]]]
set out build/block
file mkdir $out
if {![info exists ::env(PDK_ROOT)]} {
  error "PDK_ROOT is not set"
}
set kit $::env(PDK_ROOT)/ihp-sg13g2

# Sizes in sites and rows. The margins are whole sites and whole rows, because OpenROAD snaps
# the core origin to the row grid and a broken margin loses a row.
set rows 3
set core_sites 58
set margin_sites 10
set margin_rows 1
set stripe_width 0.44

proc step {text} {
  puts "block: $text"
}

proc dbu {um} {
  return [expr {round($um * [[ord::get_db_tech] getDbUnitsPerMicron])}]
}

proc um {dbu} {
  return [expr {double($dbu) / [[ord::get_db_tech] getDbUnitsPerMicron]}]
}

# read the views
step "reading the kit's technology LEF and the library's views"
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef build/views/lef/nibble_site.lef
foreach lef [lsort [glob build/views/lef/*.lef]] {
  if {[file tail $lef] ne "nibble_site.lef"} {
    read_lef $lef
  }
}
define_corners tt ss
read_liberty -corner tt build/views/lib/nibblemux_tt_1p20V_25C.lib
read_liberty -corner ss build/views/lib/nibblemux_ss_1p08V_125C.lib
read_verilog $here/$design.v
link_design $design

# take the template's sizes from the views
set database [ord::get_db]
foreach library [$database getLibs] {
  if {[set site [$library findSite nibble_site]] ne "NULL"} {
    break
  }
}
set tap [$database findMaster tap_end]
set fill [$database findMaster dcl_fill_4]
set site_width [um [$site getWidth]]
set row_height [um [$site getHeight]]
set tap_width [um [$tap getWidth]]
set column_width [um [$fill getWidth]]
foreach pin [[$tap findMTerm VLOW] getMPins] {
  foreach box [$pin getGeometry] {
    if {[[$box getTechLayer] getName] eq "Metal4"} {
      set strap_x [um [expr {([$box xMin] + [$box xMax]) / 2}]]
    }
  }
}
foreach pin [[$tap findMTerm VDD] getMPins] {
  foreach box [$pin getGeometry] {
    set rail_width [um [$box getDY]]
  }
}

# floorplan
set core_left [expr {$margin_sites * $site_width}]
set core_bottom [expr {$margin_rows * $row_height}]
set core_right [expr {$core_left + $core_sites * $site_width}]
set core_top [expr {$core_bottom + $rows * $row_height}]
set die_right [expr {$core_right + $margin_sites * $site_width}]
set die_top [expr {$core_top + $margin_rows * $row_height}]
step "floorplan of $rows rows of $core_sites sites in a die of $die_right by $die_top um"
initialize_floorplan -site nibble_site -die_area [list 0 0 $die_right $die_top] \
  -core_area [list $core_left $core_bottom $core_right $core_top]
set block [ord::get_db_block]
set core [$block getCoreArea]
if {[llength [$block getRows]] != $rows || [$core xMin] != [dbu $core_left] || [$core yMin] != [dbu $core_bottom]} {
  error "the floorplan has [llength [$block getRows]] rows and its core starts at\
    ([um [$core xMin]], [um [$core yMin]]), not $rows rows at ($core_left, $core_bottom)"
}

# Take the tracks from the technology LEF as they are. Its Metal2 pitch of 0.48 um and Metal3
# pitch of 0.42 um match the pin grid and the rail tracks of the slices.
make_tracks

# end slices
step "placing tap_end at both ends of every row"
tapcell -endcap_master tap_end

# stripe columns
# A dcl_fill_4 is fixed beside each tap_end, and the power stripes run over these columns
# only, because a fill slice has no Metal2 that a via stack could come near. They are fixed,
# and detailed_placement warns of them (DPL-0037).
set columns [list [expr {$core_left + $tap_width}] [expr {$core_right - $tap_width - $column_width}]]
set index 0
foreach row [$block getRows] {
  foreach x $columns {
    set instance [odb::dbInst_create $block $fill "STRIPE_COLUMN_$index"]
    $instance setOrient [$row getOrient]
    $instance setLocation [dbu $x] [lindex [$row getOrigin] 1]
    $instance setPlacementStatus FIRM
    incr index
  }
}

# supply and bias nets
# VBP, VBN and VLOW are special, so that the router leaves them to the rails and tap_end
# straps that abutment joins.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
foreach bias {VBP VBN VLOW} {
  add_global_connection -net $bias -pin_pattern "^${bias}\$"
}
global_connect
foreach name {VDD VSS VBP VBN VLOW} {
  [$block findNet $name] setSpecial
}

# block the tap_end columns
# The right-hand tap_end is placed mirrored, so its straps are not where the left-hand ones
# are. A stripe or wire on a strap shorts a supply to a bias net, and neither pdngen nor the
# router reports it, so both are kept off every tap_end column from Metal4 up.
set technology [$database getTech]
foreach x [list $core_left [expr {$core_right - $tap_width}]] {
  foreach layer {Metal4 Metal5 TopMetal1 TopMetal2} {
    odb::dbObstruction_create $block [$technology findLayer $layer] \
      [dbu $x] [dbu $core_bottom] [dbu [expr {$x + $tap_width}]] [dbu $core_top]
  }
}

# power grid
# Rows alternate in orientation, so the VDD rails of rows 0 and 2 are separate shapes. A VDD
# and a VSS stripe on Metal4 over each stripe column join them, with via stacks on the rails only.
step "power grid of Metal1 rails and Metal4 stripes"
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width $stripe_width -spacing [expr {2 * $site_width - $stripe_width}] \
  -pitch [expr {[lindex $columns 1] - [lindex $columns 0]}] -offset [expr {$tap_width + $site_width}] \
  -starts_with POWER -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# pins
# VLOW goes on the upper end of the left-hand VLOW strap, which joins the VLOW rails of every row.
step "placing the pins"
place_pin -pin_name VLOW -layer Metal4 -location [list [expr {$core_left + $strap_x}] [expr {$core_top - 0.5}]] \
  -pin_size {0.2 1.0}
place_pins -hor_layers Metal3 -ver_layers Metal2

# placement
step "placing the slices"
global_placement -density 0.6
detailed_placement
filler_placement dcl_fill_*
check_placement -verbose

# routing
step "routing on Metal2 and Metal3"
set_routing_layers -signal Metal2-Metal3
global_route
detailed_route -or_seed 1 -output_drc $out/route_drc.rpt
set violations 0
if {[file exists $out/route_drc.rpt]} {
  set report [open $out/route_drc.rpt]
  set violations [regexp -all {violation type} [read $report]]
  close $report
}
if {$violations > 0} {
  error "detailed_route left $violations violations, see $out/route_drc.rpt"
}

# antennas
# The library has no antenna diode, so a violation is reported here and not repaired.
set antennas [check_antennas -report_file $out/antenna.rpt]

# write the database
write_db $out/$design.odb
write_def $out/$design.def

# report the figures
array set count {logic 0 end 0 fill 0}
array set area {logic 0 end 0 fill 0}
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set kind [dict get {CORE logic CORE_WELLTAP end CORE_SPACER fill} [$master getType]]
  incr count($kind)
  set area($kind) [expr {$area($kind) + [um [$master getWidth]] * [um [$master getHeight]]}]
}
set die [$block getDieArea]
set core_area [expr {[um [$core dx]] * [um [$core dy]]}]
step "figures"
puts "  rows               [llength [$block getRows]]"
puts "  die                [um [$die dx]] x [um [$die dy]] um"
puts "  core               [um [$core dx]] x [um [$core dy]] um"
puts "  slices             $count(logic) logic, $count(end) tap_end, $count(fill) fill"
puts [format "  utilisation        %.1f%% logic slices, %.1f%% with tap_end" \
  [expr {100 * $area(logic) / $core_area}] [expr {100 * ($area(logic) + $area(end)) / $core_area}]]
report_wire_length -net * -detailed_route -summary
puts "  route violations   $violations"
puts "  antenna violations $antennas"
step "wrote $out/$design.odb and $out/$design.def"
