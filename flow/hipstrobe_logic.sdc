current_design hipstrobe_logic

# CLOCK
create_clock -name clk -period 25.0 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The gated clocks need no clock of their own. The timer carries clk through the kit's
# clock gates, the inverters and the synchroniser's NOR, and checks every gate's enable.

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# SAMPLER INPUTS
# THERM and STROBED are set by a strobe, from the CAL1 strobe about 2 ns before a CLK
# rise to the TOA strobe about 1 ns after it, and the samplers decide within 2 ns. Every
# register takes them at the next CLK fall.
set sampler_inputs [get_ports {THERM[*] STROBED}]
set_input_delay -clock clk -max 3.0 $sampler_inputs

# THERM holds until the next period's first strobe, which at the earliest is the CAL1
# strobe 2.3 ns before the CLK rise, so its hold is counted from there.
set_input_delay -clock clk -min -2.5 [get_ports {THERM[*]}]

# The edge shaper clears STROBED once the line reset is released after the CLK fall,
# no sooner than 0.3 ns after it (the shaper bench's STROBED hold bound), so its hold
# is counted from the fall.
set_input_delay -clock clk -clock_fall -min 0.3 -add_delay [get_ports STROBED]

# RESET
# RST_N and READY are asynchronous, so their release is not timed against CLK. The
# encoder is clocked only by strobes, and the synchroniser in run control holds the
# shaper in reset, so that no strobe comes, until the CLK rise after the release. They
# keep a bound of 5 ns to every register, so that the reset net is buffered like any
# data net, and no hold check.
set reset_inputs [get_ports {RST_N READY}]
set_max_delay 5.0 -ignore_clock_latency -from $reset_inputs
set_false_path -hold -from $reset_inputs

# OUTPUTS
# Every output changes just after a CLK fall and must settle before the window around
# the CLK rise opens 3.2 ns ahead of it, to keep VDDV quiet there.
set_output_delay -clock clk -max 3.2 [all_outputs]

# The readout registers the word at a CLK rise. The shaper's pins get no hold check,
# because the shaper holds the line reset while CLK is high and reads them only after
# the fall.
set readout_outputs [get_ports {TOA_CODE[*] CAL1_CODE[*] CAL2_CODE[*] TOA_PS[*] VALID OVERFLOW}]
set_output_delay -clock clk -min 0.0 -add_delay $readout_outputs
