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
