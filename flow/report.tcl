# DESIGN
read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_ODB)
set ::clock_tree_built 1
read_sdc $::env(REPORT_SDC)

# PARASITICS
# The platform's OpenRCX rules hold one nominal corner, used at every corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(REPORT_RCX)

# TIMING
if {$::env(REPORT_STEP) eq "timing"} {
    check_setup -verbose
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -group_path_count 3 -digits 3
    report_checks -path_delay min -group_path_count 3 -digits 3
}

# ROUTED LAYOUT
if {$::env(REPORT_STEP) eq "layout"} {
    check_antennas
    write_verilog $::env(REPORT_NETLIST)
}

# POWER
# Every cell that run control's hierarchy or its clock nets do not name is counted as
# the encoder's, the wrapper's reset gate and the shared CLK tree with it. The CLK
# tree toggles alike with and without a hit.
if {$::env(REPORT_STEP) eq "power"} {
    read_vcd -scope energy_bench/dut $::env(REPORT_VCD)
    report_activity_annotation
    set scene [sta::cmd_scene]
    set total 0.0
    set encoder 0.0
    foreach cell [get_cells *] {
        set power [lindex [sta::instance_power $cell $scene] 3]
        set total [expr {$total + $power}]
        if {![string match *control* [get_full_name $cell]]} {
            set encoder [expr {$encoder + $power}]
        }
    }
    puts "logic power [format %.6e $total] W"
    puts "encoder power [format %.6e $encoder] W"
}
