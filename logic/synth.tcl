# Run as: yosys -c logic/synth.tcl, from the project root, with PDK_ROOT set.
# KR_LOGIC_OUT names the output folder (default build/logic), KR_LOGIC_TOP the top
# module (default kr_logic; the offset procedure's deck takes kr_test_chain alone).
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic
if {[info exists ::env(KR_LOGIC_OUT)]} { set out $::env(KR_LOGIC_OUT) }
set top kr_logic
if {[info exists ::env(KR_LOGIC_TOP)]} { set top $::env(KR_LOGIC_TOP) }
file mkdir $out

# Cells that the stock flow also keeps out
set avoid {-dont_use sky130_fd_sc_hd__probe_* -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__*_0}

# READ
read_liberty -lib $liberty
read_verilog -sv rtl/kr_input_regs.sv rtl/kr_test_chain.sv rtl/kr_logic.sv
read_verilog -overwrite logic/cell_map.v
hierarchy -check -top $top

# SYNTHESIS
synth -top $top -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# CHECKS AND OUTPUT
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $out/$top.v
write_json $out/$top.json
