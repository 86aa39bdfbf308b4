current_design trim_reg

# CLOCK
# trim_load is a strobe that loads a code only while trimming. 20 ns is far
# faster than any strobe it will see, so the margin is large and the flow
# never has to upsize cells that sit on the PLL rail.
set period 20.0
create_clock -name trim_load -period $period [get_ports trim_load]
set_clock_uncertainty 0.1 [get_clocks trim_load]

# INPUTS
# The trim interface must hold the code and the reset steady from half a
# period before the strobe until 2 ns after it.
set inputs [list {*}[get_ports trim_code*] [get_ports trim_rst_n]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock trim_load -max [expr {$period / 2}] $inputs
set_input_delay -clock trim_load -min 2.0 $inputs

# OUTPUTS
# Each output drives the gates of one tree-mux level and is needed by the next strobe.
set_load 0.05 [all_outputs]
set_output_delay -clock trim_load -max 0.0 [all_outputs]
set_output_delay -clock trim_load -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
