# vm_encoder constraints

source /opt/signoff/sdc.tcl

# define the clock
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# set drivers and loads (10 fF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port delays count from the registers' mean clock arrival once the tree is
# built. The word and the codes each take a quarter of the period outside the
# block, so the table has what is left.
set outside [at_mean_arrival clk]
set port_budget [expr {$clk_period / 4}]
set inputs [get_ports {rst_n load ph[*] amp[*]}]
set_input_delay {*}$outside -max $port_budget $inputs
set_input_delay {*}$outside -min 0.05 $inputs
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
