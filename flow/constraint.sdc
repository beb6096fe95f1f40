# Timing constraints of zh_sinc3

current_design zh_sinc3

set clk_period 3906.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# bs and rst_n change just after the falling clk edge
set_input_delay -clock clk -clock_fall -max 50 [get_ports {bs rst_n}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {bs rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {bs rst_n}]

# data and valid are taken on the next rising edge
set_output_delay -clock clk -max 100 [get_ports {data[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {data[*] valid}]
set_load 0.02 [get_ports {data[*] valid}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
