# namtick_cal timing constraints

current_design namtick_cal

# Clocks
# vco_clk is set above the VCO's measured range (64.5 MHz at vc = 0.25 V at ff_hot) with margin.
set ref_period 1000.0
set vco_period 12.5
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name vco_clk -period $vco_period [get_ports vco_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Ports
set async_inputs [get_ports {reset_n ready}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# code and lock settle long before the converter or the SoC read them, so the outputs are
# given the whole reference cycle.
set_output_delay -max 0.0 -clock ref_clk $outputs
set_output_delay -min 0.0 -clock ref_clk $outputs

# Asynchronous inputs
# reset_n and ready have no clock of their own. They are given ref_clk only so that every path
# from them is timed, and the bound below replaces that clock's.
set_input_delay 0.0 -clock ref_clk $async_inputs

# reset_n and ready clear flops in both domains at once and are released without a
# synchroniser in the VCO domain and on first_wake. The release must reach every flop within
# one VCO cycle, because on the first VCO edge after it only bit 0 of the wake count and
# en_meta can change. Hold and removal are not checked, because the clock given to them above
# is nominal.
set_max_delay $vco_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Clock crossings
# window reaches the VCO domain through the two-flop synchroniser en_meta, en_sync. One VCO
# cycle bounds the skew between the window's flop and the synchroniser.
set_max_delay $vco_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks vco_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks vco_clk]

# en_return is taken on two ref_clk flops, and vco_count is sampled beside it and used only once
# the returned enable reads low, a VCO cycle after the counter's last step. Bounding every
# path by one VCO cycle keeps the count settled before its enable can be seen to fall. lock
# also reads awake from this domain.
set_max_delay $vco_period -ignore_clock_latency -from [get_clocks vco_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks vco_clk] -to [get_clocks ref_clk]
