# Run by the flow's OpenROAD before floorplanning and again after the clock tree
set kept {}
foreach cell [get_cells *] {
  set name [get_full_name $cell]
  if { [string match {*driver.buffer} $name] || [string match {*gate_driver.gate} $name] } {
    lappend kept $cell
  }
}
if { [llength $kept] != 16 } {
  error "expected 15 line drivers and one gate driver, found [llength $kept]"
}
set_dont_touch $kept
