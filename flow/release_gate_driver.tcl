# Run by the flow's OpenROAD before the clock tree. The gate driver sits in
# TCLK's tree, and the tree builder must rewire its input, so it is released
# here and kept again after the tree.
set gate_driver [get_cells -filter "ref_name == sky130_fd_sc_hd__nor2b_4" *gate_driver*]
if { [llength $gate_driver] != 1 } {
  error "expected one gate driver, found [llength $gate_driver]"
}
unset_dont_touch $gate_driver
