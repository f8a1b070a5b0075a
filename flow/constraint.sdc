# lulvga_sequencer on the bench clock
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# The gain code and the reset come from a digital block on the same clock. The outputs drive the
# analog switch drivers, one sg13g2_buf_1 each with its wire.
set inputs [get_ports {code[*] rst_n}]
set outputs [all_outputs]
set port_budget [expr {0.2 * $clk_period}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# derates, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port delays count from the registers' mean clock arrival once the tree is built, and from the
# ideal edge before it. The upstream register may change its output right at the edge, so the
# minimum input delay is zero.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $port_budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $port_budget $outputs
set_output_delay {*}$outside -min 0.0 $outputs
