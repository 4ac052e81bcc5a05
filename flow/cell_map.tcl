# Run by the flow's Yosys after the sources are read. The kit cells are read
# as whiteboxes, so flattening would dissolve them without keep_hierarchy.
read_verilog -overwrite $::env(KR_CELL_MAP)
hierarchy -check -top $::env(DESIGN_NAME)
setattr -mod -set keep_hierarchy 1 =sky130_fd_sc_hd__buf_2 =sky130_fd_sc_hd__nor2b_4
