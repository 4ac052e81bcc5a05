# CLOCKS
# The macro bench runs CLK at 20 ns. We time the logic at 16 ns, a 20 % margin.
create_clock -name CLK -period 16.0 [get_ports CLK]
create_clock -name TCLK -period 20.0 [get_ports TCLK]
set_clock_groups -asynchronous -group CLK -group TCLK

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ENVIRONMENT
# The macro bench drives CLK from a buf_4 and every other pin from a buf_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports CLK]
set_load 0.02 [all_outputs]
set_load 0.03 [get_ports {CSEL[*]}]

# MACRO INPUTS
# A, WE and DIN change at CLK falling, as the macro bench drives them.
set_input_delay 0.0 -clock CLK -clock_fall [get_ports {A[*] WE DIN[*]}]

# ROW ADDRESS BUDGET
# WL_EN must rise at least 30 % later than the last decoder input settles. The
# decoder bench on the synthesised logic gives CLK to WL_EN at 50 % (earliest
# cycle) and RA to the last predecoder input (worst cycle):
#   ss_cold  1.39 ns and 0.31 ns, so RA is due 1.39/1.3 - 0.31 = 0.76 ns after CLK
#   ff_hot   0.72 ns and 0.15 ns, so RA is due 0.72/1.3 - 0.15 = 0.40 ns after CLK
# The kit's Liberty is slower than its transistor models. On the synthesised
# register and line driver, RA comes 0.535 ns after CLK in that bench at
# ss_cold and 0.915 ns in the slow Liberty before derating, so the slow
# budget is 0.76 * 0.915/0.535 = 1.30 ns here. The fast budget scales to
# 0.40 * 0.286/0.226 = 0.51 ns, 39 % of the slow one, while the logic's
# fast delay is about 30 % of its slow delay, so the slow budget binds, and
# the decoder bench checks both corners on the routed netlist.
set_output_delay [expr {16.0 - 1.30}] -clock CLK [get_ports {RA[2] RA[3] RA[4] RA[5]}]

# CSEL, RWE and RDIN pass no decoder. They must settle with the same 30 %
# margin before WL_EN, since the wordline, SAE and WDE all follow it:
# 1.39/1.3 * 0.915/0.535 = 1.83 ns. RA[1:0] reach the macro only through CSEL.
set_output_delay [expr {16.0 - 1.83}] -clock CLK [get_ports {CSEL[*] RWE RDIN[*] RA[0] RA[1]}]

# TEST CHAIN
# TSI and TEST_EN change at TCLK falling, as the tester drives them. The gate
# enables and TSO must settle within one TCLK cycle. The gates open on TCLK
# falling, so that edge has the low phase to reach them.
set_input_delay 0.0 -clock TCLK -clock_fall [get_ports {TSI TEST_EN}]
set_output_delay 0.0 -clock TCLK [get_ports {TSO OBS[*] CUT[*] INJ[*] PARK}]

# TEST_EN is raised once before the chain shifts and held, so a gate enable
# that follows it has no edge to meet. Its recovery to the chain is timed.
set_false_path -from [get_ports TEST_EN] -to [all_outputs]
