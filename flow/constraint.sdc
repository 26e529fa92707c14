set period 10.0
set derate 0.05

create_clock -name clk100 -period $period [get_ports clk100]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay [expr {1.0 - $derate}]
set_timing_derate -late -cell_delay -net_delay [expr {1.0 + $derate}]

# demultiplexed lines
# The lines change after both edges of clk100, so each gets a delay against each edge. The demux
# bench measures them at its outputs, and they take the same derate as the paths inside.
source $::env(IO_DELAYS_TCL)
set rx_lines [get_ports {rx_data[*] rx_err[*]}]
set rx_max [expr {$rx_delay_max * (1.0 + $derate)}]
set rx_min [expr {$rx_delay_min * (1.0 - $derate)}]
set_input_delay -clock clk100 -max $rx_max $rx_lines
set_input_delay -clock clk100 -min $rx_min $rx_lines
set_input_delay -clock clk100 -clock_fall -add_delay -max $rx_max $rx_lines
set_input_delay -clock clk100 -clock_fall -add_delay -min $rx_min $rx_lines

# register bus, reset and codes
# The chip's bus registers run on clk100 and the codes feed quasi-static DACs. A quarter of the
# period is left outside on each side, which keeps half the period for the read decode from paddr
# to prdata, and no hold credit is taken.
set outside [expr {$period / 4}]
set bus_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock clk100 -max $outside $bus_inputs
set_input_delay -clock clk100 -min 0.0 $bus_inputs
set_output_delay -clock clk100 -max $outside [all_outputs]
set_output_delay -clock clk100 -min 0.0 [all_outputs]

# drive and load
# clk100 and the lines were measured at the demux outputs, so they get an edge rate and no driver.
set_input_transition 0.2 [get_ports clk100]
set_input_transition 0.2 $rx_lines
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $bus_inputs
set_load 0.02 [all_outputs]
