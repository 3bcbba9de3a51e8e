# Post-floorplan hook: test-supply slices in one abutted row, FIXED under the VDDT stripe
# The grid is built before global placement, so these slices must sit where pdn.tcl puts the VDDT stripe.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# slices with a VDDT pin
set stages {}
foreach inst [$block getInsts] {
  set vddt [[$inst getMaster] findMTerm VDDT]
  if { $vddt != "NULL" && [$vddt getSigType] == "POWER" } {
    lappend stages $inst
  }
}
if { [llength $stages] == 0 } {
  error "no test-supply slice in [$block getName]"
}

# Order the stages along the line, because abutment joins each Y to the next A.
proc line_net { inst pin } {
  set iterm [$inst findITerm $pin]
  if { $iterm == "NULL" || [$iterm getNet] == "NULL" } {
    error "[$inst getName]/$pin is not connected"
  }
  return [[$iterm getNet] getName]
}
set next_stage [dict create]
foreach inst $stages {
  dict set next_stage [line_net $inst A] $inst
}
set outputs [lmap inst $stages { line_net $inst Y }]
set first [lmap inst $stages {
  if { [lsearch -exact $outputs [line_net $inst A]] >= 0 } { continue }
  set inst
}]
if { [llength $first] != 1 } {
  error "test-supply slices form [llength $first] lines, not one"
}
set line [lindex $first 0]
while { [dict exists $next_stage [line_net [lindex $line end] Y]] } {
  lappend line [dict get $next_stage [line_net [lindex $line end] Y]]
}
if { [llength $line] != [llength $stages] } {
  error "test-supply line holds [llength $line] of [llength $stages] slices"
}

# row and start, centred on TEST_SUPPLY_X and snapped to the sites
set rows [lsort -integer -index 0 [lmap row [$block getRows] { list [[$row getBBox] yMin] $row }]]
set row_index $::env(TEST_SUPPLY_ROW)
if { $row_index < 0 || $row_index >= [llength $rows] } {
  error "TEST_SUPPLY_ROW $row_index is outside the [llength $rows] rows"
}
set row [lindex $rows $row_index 1]
set row_box [$row getBBox]
set site [[$row getSite] getWidth]
set width 0
foreach inst $line {
  incr width [[$inst getMaster] getWidth]
}
set centre [expr { round($::env(TEST_SUPPLY_X) * $dbu) }]
set x [expr { [$row_box xMin] + round(($centre - $width / 2.0 - [$row_box xMin]) / double($site)) * $site }]
if { $x < [$row_box xMin] || $x + $width > [$row_box xMax] } {
  error "test-supply line of [expr { $width / double($dbu) }] um does not fit in [$row getName]"
}

# place; OpenDB calls DEF's FIXED status FIRM, and takes no other name for it
set start $x
foreach inst $line {
  $inst setOrient [$row getOrient]
  $inst setLocation $x [$row_box yMin]
  $inst setPlacementStatus FIRM
  incr x [[$inst getMaster] getWidth]
}

# Abutment joins each Y to the next A without a wire. Left to the routers, such nets were reported unrouted
# in one run and given a 25 um detour in another, so they are marked special and the routers leave them alone.
foreach inst [lrange $line 0 end-1] {
  [[$inst findITerm Y] getNet] setSpecial
}

puts "Fixed [llength $line] test-supply slices in [$row getName] ([$row getOrient]) from x = [expr { $start / double($dbu) }] um"
