current_design trim_ctrl

set clock_period 50.0
set ring_period 0.7
set io_fraction 0.2

create_clock -name clock -period $clock_period [get_ports CLK]
create_clock -name ring -period $ring_period [get_ports RING]

# ring periods are counted by four, so the counter runs on a clock defined at the
# divider's output cell
create_generated_clock -name ring_divided -source [get_ports RING] -divide_by 4 \
  [get_pins divided_clock_driver/X]

# The ring is asynchronous to CLK. The window enable is synchronised in the ring domain,
# and the count is read two CLK cycles after it froze.
set_clock_groups -asynchronous -group {clock} -group {ring ring_divided}

set_input_delay [expr {$clock_period * $io_fraction}] -clock clock [get_ports RST_N]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clock [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
