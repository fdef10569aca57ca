# Routed namtick_cal at one Liberty corner

read_liberty $::env(NAMTICK_LIB)
read_db $::env(NAMTICK_ODB)

if {$::env(NAMTICK_MODE) eq "timing"} {
    set ::clock_tree_built 1
    source $::env(NAMTICK_SDC)
    read_spef $::env(NAMTICK_SPEF)

    puts "check_setup begin"
    check_setup -verbose
    puts "check_setup end"
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -group_path_count 3 -digits 4
    report_checks -path_delay min -group_path_count 3 -digits 4
} elseif {$::env(NAMTICK_MODE) eq "power"} {
    # Search frozen in DONE
    # ref_clk is absent after power-on, so only vco_clk is a clock here, at the 16 MHz that
    # clk_out runs at. Every register holds its value and the inputs are static.
    create_clock -name vco_clk -period 62.5 [get_ports vco_clk]
    set_propagated_clock [all_clocks]
    read_spef $::env(NAMTICK_SPEF)
    set_power_activity -input_ports [get_ports {ref_clk reset_n ready}] -activity 0
    set_power_activity -pins [get_pins -of_objects [all_registers] -filter "direction == output"] -activity 0
    report_power -digits 6
} else {
    error "NAMTICK_MODE must be timing or power"
}
