###############################################################################
# Created by write_sdc
###############################################################################
current_design acacia_counter
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name FOUT -period 2.5000 [get_ports {FOUT}]
set_propagated_clock [get_clocks {FOUT}]
create_clock -name CLK_REF -period 20.0000 [get_ports {CLK_REF}]
set_propagated_clock [get_clocks {CLK_REF}]
set_clock_groups -name async_clocks -asynchronous \
 -group [get_clocks {CLK_REF}]\
 -group [get_clocks {FOUT}]
set_input_delay 0.0000 -clock [get_clocks {CLK_REF}] -min -add_delay -reference_pin [get_pins {CODE[3]$_DFFE_PN0P_/CLK}] [get_ports {EN}]
set_input_delay 4.0000 -clock [get_clocks {CLK_REF}] -max -add_delay -reference_pin [get_pins {CODE[3]$_DFFE_PN0P_/CLK}] [get_ports {EN}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {EN}]
set_output_delay 0.0000 -clock [get_clocks {CLK_REF}] -min -add_delay -reference_pin [get_pins {CODE[3]$_DFFE_PN0P_/CLK}] [get_ports {WINDOW}]
set_output_delay 4.0000 -clock [get_clocks {CLK_REF}] -max -add_delay -reference_pin [get_pins {CODE[3]$_DFFE_PN0P_/CLK}] [get_ports {WINDOW}]
set_load -pin_load 0.0100 [get_ports {WINDOW}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
