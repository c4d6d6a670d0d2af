# trim_sar, 100 kHz on the 1.2 V core cells
current_design trim_sar

set clk_period 10000.0
set io_fraction 0.2
set io_delay [expr {$clk_period * $io_fraction}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive, and 10 fF of level shifter and wire on each output
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# synchronised inputs
# pd, sel and settle change at any time and go through synchronisers (one flop for pd, two
# for sel and settle), so their input delay only bounds the wire to the first stage, and a
# hold check there means nothing.
set async_inputs [get_ports {pd sel[*] settle[*]}]
set_input_delay -clock clk -max $io_delay $async_inputs
set_input_delay -clock clk -min 0 $async_inputs
set_false_path -hold -from $async_inputs

# reset
# rst_n reaches the registers of both edges without a synchroniser. We time its release as an
# input of the rising edge, so recovery and removal are checked against both edges.
set_input_delay -clock clk -max $io_delay [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# comparator decision
# The strobe fires the comparator on the falling edge and cmp is read on the next rising
# edge, so its delay counts from the falling edge and the comparator gets the rest of the half cycle.
set_input_delay -clock clk -clock_fall -max $io_delay [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# outputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
