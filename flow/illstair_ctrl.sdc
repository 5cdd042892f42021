current_design illstair_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the comparator's output settles about 17 ns after the rising edge that strobes it
set_input_delay -clock clk -max 17.0 [get_ports cmp]
set_input_delay -clock clk -min 0.5 [get_ports cmp]
set_input_delay -clock clk -max 4.0 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.5 [get_ports {start rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {cmp start rst_n}]

set outputs [all_outputs]
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs

# The tap switches must break at least 0.5 ns after the column's hold switch is off. The DAC
# drivers' own delay gives 0.784 ns at ff_85 with equal clock-to-output times here, so a tap
# select may leave this block at most 0.25 ns ahead of hold.
# A data check of setup type is timed on one edge: the late hold against the early select.
foreach select [get_ports {sel_c[*] sel_f[*]}] {
  set_data_check -from $select -to [get_ports hold] -setup -0.25
}
