# Core power grid
# The platform grid needs a TopMetal2 ring and a 75.6 um strap pitch, which a block this small cannot hold.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDT -pin_pattern {^VDDT$} -power
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDT

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]

# Metal3 over the test-supply straps
# pdngen trimmed away a Metal3 stripe of its own that met only the slices' pins, so the straps are covered
# by a VDDT special wire of the same size, and the TopMetal1 VDDT stripe gets its via stack onto that wire.
set strap_boxes {}
foreach inst [$block getInsts] {
  set iterm [$inst findITerm VDDT]
  if { $iterm == "NULL" } {
    continue
  }
  if { ![$inst isFixed] } {
    error "test-supply slice [$inst getName] is [$inst getPlacementStatus], not FIXED"
  }
  foreach pin [[$iterm getMTerm] getMPins] {
    foreach shape [$pin getGeometry] {
      if { [[$shape getTechLayer] getName] != "Metal3" } {
        error "VDDT pin of [$inst getName] has a shape on [[$shape getTechLayer] getName], not Metal3"
      }
    }
  }
  set box [$iterm getBBox]
  lappend strap_boxes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
}
if { [llength $strap_boxes] == 0 } {
  error "no test-supply slice in [$block getName]"
}
set strap_bottom [lsort -unique [lmap box $strap_boxes { lindex $box 1 }]]
set strap_top [lsort -unique [lmap box $strap_boxes { lindex $box 3 }]]
if { [llength $strap_bottom] != 1 || [llength $strap_top] != 1 } {
  error "test-supply straps lie in more than one row"
}
set strap_left [tcl::mathfunc::min {*}[lmap box $strap_boxes { lindex $box 0 }]]
set strap_right [tcl::mathfunc::max {*}[lmap box $strap_boxes { lindex $box 2 }]]
set covered 0
foreach box $strap_boxes {
  incr covered [expr { [lindex $box 2] - [lindex $box 0] }]
}
if { $covered != $strap_right - $strap_left } {
  error "test-supply straps do not abut"
}

set vddt [$block findNet VDDT]
$vddt setSpecial
set strap_wire [odb::dbSWire_create $vddt ROUTED]
odb::dbSBox_create $strap_wire [[ord::get_db_tech] findLayer Metal3] $strap_left $strap_bottom $strap_right $strap_top STRIPE

# Metal1 rails, TopMetal1 stripes as block pins
# VDD, VSS and VDDT stripes go in one group, 1.8 um apart. As a stripe of its own, VDDT was dropped by
# pdngen when it came 3.1 um from a VSS stripe (it was kept at 3.6 um), so it cannot go between two pairs.
# The group is shifted so that its VDDT stripe is centred on TEST_SUPPLY_X and the next group's VDDT stripe
# falls beyond the core. pdngen takes a stripe's offset to its centre.
set stripe_width 1.80
set stripe_spacing 1.80
set stripe_pitch 10.80
set vddt_offset [expr { 2 * ($stripe_width + $stripe_spacing) }]
set group_offset [expr { $::env(TEST_SUPPLY_X) - [$core xMin] / double($dbu) - $vddt_offset }]
set stripe_left [expr { round(($::env(TEST_SUPPLY_X) - $stripe_width / 2) * $dbu) }]
set stripe_right [expr { round(($::env(TEST_SUPPLY_X) + $stripe_width / 2) * $dbu) }]
if { $stripe_left < $strap_left || $stripe_right > $strap_right } {
  error "VDDT stripe at x = $::env(TEST_SUPPLY_X) um is not over the test-supply row"
}
if { $group_offset < $stripe_width / 2 || $group_offset + $vddt_offset + $stripe_pitch <= [$core dx] / double($dbu) } {
  error "TEST_SUPPLY_X = $::env(TEST_SUPPLY_X) um does not give exactly one VDDT stripe in the core"
}

define_pdn_grid -name core_grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid core_grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core_grid -layer TopMetal1 -width $stripe_width -spacing $stripe_spacing -pitch $stripe_pitch \
  -offset $group_offset -nets {VDD VSS VDDT}
add_pdn_connect -grid core_grid -layers {Metal1 TopMetal1}
add_pdn_connect -grid core_grid -layers {Metal3 TopMetal1}
