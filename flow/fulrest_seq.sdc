# Fulrest sequencer constraints

current_design fulrest_seq

set clk_period 50.0
set io_delay 10.0

# Wake-up clock, 20 MHz
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {CLK EN}]
set_load 0.01 [get_ports {PD_N RST FAST READY}]
set_output_delay $io_delay -clock clk [get_ports {RST FAST READY}]

# EN is asynchronous to CLK
# Its release reaches every flop at once, but only the synchroniser's first
# stage can change on the next edge, so EN is left untimed.
set_false_path -from [get_ports EN]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
