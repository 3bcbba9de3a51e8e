# Slice line pins touch the slice sides, so keep one site free on each side of every slice.
set slice_masters {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if { [string match odds_* [$master getName]] } {
      lappend slice_masters [$master getName]
    }
  }
}
set_placement_padding -masters $slice_masters -left 1 -right 1

# abutted FIXED slices (the test-supply line) are padded on their outer sides only
set fixed_slices {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isFixed] && [lsearch -exact $slice_masters [[$inst getMaster] getName]] >= 0 } {
    lappend fixed_slices $inst
  }
}
foreach inst $fixed_slices {
  set box [$inst getBBox]
  set left 1
  set right 1
  foreach other $fixed_slices {
    set other_box [$other getBBox]
    if { $other == $inst || [$other_box yMin] != [$box yMin] } {
      continue
    }
    if { [$other_box xMax] == [$box xMin] } {
      set left 0
    }
    if { [$other_box xMin] == [$box xMax] } {
      set right 0
    }
  }
  set_placement_padding -instances [$inst getName] -left $left -right $right
}
