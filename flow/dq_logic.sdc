# Slice logic constraints

source /opt/signoff/sdc.tcl

if {![info exists ::clock_tree_built]} {
    set ::clock_tree_built 0
}

# Clocks
# clk200 comes from the same source as clk, and their rising edges coincide. rx_clk is the
# deserializer's divided strobe, asynchronous to both.
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name clk200 -period 5.0 [get_ports clk200]
create_clock -name rx_clk -period 5.0 [get_ports rx_clk]
if {$::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set data_inputs [get_ports {reset_n reg_write reg_address[*] reg_write_data[*] zq_high zq_low rx_data[*]
                             ctrl_rx_en ctrl_strobe_t[*] ctrl_strobe_c[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk clk200 rx_clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.010 [all_outputs]

# Register bus and reset
# The controller releases reset_n on its clk, so its release is timed like the bus.
set bus_inputs [get_ports {reset_n reg_write reg_address[*] reg_write_data[*]}]
set bus_outputs [get_ports {reg_read_data[*] busy}]
set word_clock [at_mean_arrival clk]
set_input_delay {*}$word_clock -max 2.0 $bus_inputs
set_input_delay {*}$word_clock -min 0.0 $bus_inputs
set_output_delay {*}$word_clock -max 2.0 $bus_outputs
set_output_delay {*}$word_clock -min 0.0 $bus_outputs

# Slice pins on the word clock
set slice_outputs [get_ports {tx_en odt_en pu_code[*] pd_code[*] vref_code[*] dqs_code_t[*]
                              dqs_code_c[*] rx_reset zq_en zq_select read_command rx_en rx_select
                              trim_t[*] trim_c[*]}]
set_output_delay {*}$word_clock -max 2.0 $slice_outputs
set_output_delay {*}$word_clock -min 0.0 $slice_outputs

# Controller's receiver enable, passed through to rx_en outside the trim
set_input_delay {*}$word_clock -max 2.0 [get_ports ctrl_rx_en]
set_input_delay {*}$word_clock -min 0.0 [get_ports ctrl_rx_en]

# Serializer byte on the 200 MHz clock
set fast_clock [at_mean_arrival clk200]
set_output_delay {*}$fast_clock -max 1.0 [get_ports {tx_data[*]}]
set_output_delay {*}$fast_clock -min 0.0 [get_ports {tx_data[*]}]

# Strobe words on the 200 MHz clock, the controller's passed through outside the trim
set_input_delay {*}$fast_clock -max 1.0 [get_ports {ctrl_strobe_t[*] ctrl_strobe_c[*]}]
set_input_delay {*}$fast_clock -min 0.0 [get_ports {ctrl_strobe_t[*] ctrl_strobe_c[*]}]
set_output_delay {*}$fast_clock -max 1.0 [get_ports {strobe_t[*] strobe_c[*]}]
set_output_delay {*}$fast_clock -min 0.0 [get_ports {strobe_t[*] strobe_c[*]}]

# Deserialised byte
# The deserializer launches rx_data on the edge that it sends out as rx_clk, so the delay counts
# from the rx_clk port and the tree's insertion delay is real skew between the two.
set_input_delay -clock rx_clk -max 1.0 [get_ports {rx_data[*]}]
set_input_delay -clock rx_clk -min 0.0 [get_ports {rx_data[*]}]

# Comparator inputs
# zq_high and zq_low change at any time. The zero delay keeps their hold check, and the bound
# below replaces their setup check.
set_input_delay {*}$word_clock -max 0.0 [get_ports {zq_high zq_low}]
set_input_delay {*}$word_clock -min 0.0 [get_ports {zq_high zq_low}]

# Crossings
# Each is bounded to one period of the 200 MHz clocks, the fastest in the block, counted from
# register to register without the tree. The bound on rx_clk to clk200 covers the Gray write pointer
# into its first synchroniser stage and the FIFO entries that the read side takes once the pointer
# has passed both stages. Clock groups or false paths would drop these bounds.
set crossing_ns 5.0

# Strobe domain to the 200 MHz read side
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks rx_clk] -to [get_clocks clk200]
set_false_path -hold -from [get_clocks rx_clk] -to [get_clocks clk200]

# FIFO reset into the strobe domain
# fifo_reset changes only while the strobe is static, so the strobe domain needs no hold bound.
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks clk] -to [get_clocks rx_clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks rx_clk]

# Divider reset to the deserializer
set_max_delay $crossing_ns -ignore_clock_latency -to [get_ports rx_reset]

# Comparators into their synchronisers
set_max_delay $crossing_ns -ignore_clock_latency -from [get_ports {zq_high zq_low}]
