current_design trim_reg

# CLOCKS
# trim_load is a strobe that loads a code only while trimming. 20 ns is far
# faster than any strobe it will see, so the margin is large and the flow
# never has to upsize cells that sit on the PLL rail.
set period 20.0
create_clock -name trim_load -period $period [get_ports trim_load]

# por_n is the internal reset. The latches are open while it is low and close on
# its rising edge, so it is timed as a second clock, unrelated to trim_load.
create_clock -name por_n -period $period [get_ports por_n]
set_clock_groups -asynchronous -group trim_load -group por_n
set_clock_uncertainty 0.1 [all_clocks]

# INPUTS
# The latches are open while trim_load is high and close as it falls. The code
# and the reset must settle a quarter period before the strobe rises, so no
# path borrows time through an open latch (which reports no slack at all), and
# hold until 2 ns after the strobe falls. Against por_n they settle a quarter
# period before the latches open as it falls, and hold 2 ns past its rise.
# The detector's RC edge on por_n is far slower than any Liberty table. The
# transistor-level run checks that edge, and here por_n gets the pins' driver.
set inputs [list {*}[get_ports trim_code*] [get_ports trim_rst_n]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [list {*}$inputs [get_ports por_n]]
set_input_delay -clock trim_load -max [expr {$period * 3 / 4}] $inputs
set_input_delay -clock trim_load -clock_fall -min 2.0 $inputs
set_input_delay -clock por_n -max [expr {$period / 4}] -add_delay $inputs
set_input_delay -clock por_n -min 2.0 -add_delay $inputs

# OUTPUTS
# Each output drives the gates of one tree-mux level and is needed by the next
# strobe, and by the next rise of por_n, which closes the latches on the pins.
set_load 0.05 [all_outputs]
foreach clock {trim_load por_n} {
  set_output_delay -clock $clock -max 0.0 -add_delay [all_outputs]
  set_output_delay -clock $clock -min 0.0 -add_delay [all_outputs]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
