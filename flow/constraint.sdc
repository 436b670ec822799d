# idac_digital timing constraints

current_design idac_digital

set clock_period 10.0

# Logic clock
create_clock -name CLKD -period $clock_period [get_ports CLKD]

# User clock at the macro pin
# CLKD trails CLK by 1.0 to 2.5 ns, so CLK is a virtual clock with negative
# source latency. Setup takes the late value and hold the early one, which
# places CODE between -2.2 and +0.5 ns from the rising edge of CLKD and times
# both checks against the falling edge that captures it.
create_clock -name CLK -period $clock_period
set_clock_latency -source -max -1.0 [get_clocks CLK]
set_clock_latency -source -min -2.5 [get_clocks CLK]

# CODE from the user's register
set_input_delay -clock CLK -max 1.5 [get_ports {CODE[*]}]
set_input_delay -clock CLK -min 0.3 [get_ports {CODE[*]}]

# Asynchronous pins
# TEST_EN and TEST_CLK enter through two-flop synchronisers. Every register
# but the CODE register takes its reset value again on the first CLKD edge
# after RST_N rises, so the release needs no recovery check there.
set_false_path -from [get_ports {RST_N TEST_EN TEST_CLK}]

# Enables into the analog latches
# The latches allow 2.5 ns from the CLKD pin to a settled enable.
set enable_budget 2.5
set_output_delay -clock CLKD -max [expr {$clock_period - $enable_budget}] [get_ports {EN[*] TEST_BUSY}]
set_output_delay -clock CLKD -min 0.0 [get_ports {EN[*] TEST_BUSY}]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {CODE[*] RST_N TEST_EN TEST_CLK}]
set_load 0.02 [all_outputs]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
