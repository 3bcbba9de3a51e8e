# Pre-floorplan hook: supplies and dont_touch on the slices

# supply pins
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDT -pin_pattern {^VDDT$} -power
global_connect

# The flow deletes our slices unless they are kept here. Floorplan runs eliminate_dead_logic and unbuffer,
# and global placement runs remove_buffers, which took out every odds_delay_1 in a run without this hook.
# Clocked slices are left free, because CTS must reconnect their clock pins.
set clocked [all_registers -cells]
set kept 0
foreach inst [get_cells -hierarchical *] {
  set cell [get_lib_cells -of_objects $inst]
  if { ![string match odds_* [get_name $cell]] } {
    continue
  }
  set clock_pins [get_lib_pins -quiet -of_objects $cell -filter "is_clock==1"]
  if { [lsearch -exact $clocked $inst] >= 0 || [llength $clock_pins] > 0 } {
    continue
  }
  set_dont_touch $inst
  set nets [get_nets -quiet -of_objects [get_pins -quiet -of_objects $inst]]
  if { [llength $nets] > 0 } {
    set_dont_touch $nets
  }
  incr kept
}

if { $kept == 0 } {
  error "no ODDS slice to keep in [get_name [current_design]]"
}
puts "Kept $kept ODDS slices and their nets"
