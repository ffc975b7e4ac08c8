# Test logic on the 2 MHz tester clock

source /opt/signoff/sdc.tcl

create_clock -name CLK -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# 5% on every delay at both corners
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_max_fanout 8 [current_design]

# drive and load
set inputs [get_ports {rstn tm cmp}]
set outputs [get_ports {inj_up inj_dn lvlsel sdo cmp_en}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $inputs]
set_load 0.01 $outputs

# port budgets, a fifth of the period, from the tree's mean arrival once it is built
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 100 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 100 $outputs
set_output_delay {*}$outside -min 0 $outputs
