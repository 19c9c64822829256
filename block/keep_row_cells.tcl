# Row cells are marked do-not-touch so that the resizer can't swap them for kit cells of the
# same function. global_connect skips such instances, so their rails are joined first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] in $::env(ROW_CELLS)} {
    $inst setDoNotTouch 1
  }
}
