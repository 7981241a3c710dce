set period 20.833
set half [expr {$period / 2}]
# The control's share of the 10.42 ns high phase. At the slow Liberty corner the clock tree and a dfrtp_1
# clock-to-Q alone take about 1.6 ns, so the control's first 0.8 ns line became 2.6 ns. That leaves the DAC
# 7.8 ns before the decision, too short to settle a large step to 0.5 LSB at ss_cold and ss_hot (README,
# Control timing).
set dac_budget 2.6

# CLOCKS
create_clock -name clk -period $period -waveform [list 0 $half] [get_ports clk]

# The DAC outputs are timed against virtual clocks on both edges, because the
# mask register launches sub and err at the falling edge and must meet the same
# clock-to-output budget as the rising-edge registers.
create_clock -name dac_rise -period $period -waveform [list 0 $half]
create_clock -name dac_fall -period $period -waveform [list $half $period]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set dac_outputs [get_ports {sample comp_en sub[*] err[*] trim_code[*]}]
set masked_outputs [get_ports {sub[*] err[*]}]
set host_outputs [get_ports {dout[*] dvalid fallback}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n decision calibrate trim[*]}]
set_load 0.01 [all_outputs]
set_max_fanout 16 [current_design]

# DECISION
# The comparator evaluates while clk is low and decides within 6 ns of the falling edge.
set_input_delay -clock clk -clock_fall -max 6.0 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0 [get_ports decision]

# HOST INPUTS
# rst_n, calibrate and trim come from host registers on the rising edge.
set host_inputs [get_ports {rst_n calibrate trim[*]}]
set_input_delay -clock clk -max 2.0 $host_inputs
set_input_delay -clock clk -min 0 $host_inputs

# DAC OUTPUTS
set_output_delay -clock dac_rise -max [expr {$period - $dac_budget}] $dac_outputs
set_output_delay -clock dac_rise -min 0 $dac_outputs
set_output_delay -clock dac_fall -max [expr {$period - $dac_budget}] -add_delay $masked_outputs
set_output_delay -clock dac_fall -min 0 -add_delay $masked_outputs

# Rising-edge registers answer to dac_rise and the mask register to dac_fall, so the crossed pairs are false.
set_false_path -rise_from [get_clocks clk] -to [get_clocks dac_fall]
set_false_path -fall_from [get_clocks clk] -to [get_clocks dac_rise]

# HOST OUTPUTS
# The host takes dout, dvalid and fallback at the next rising edge, and half the
# cycle is left for its wiring and setup.
set_output_delay -clock clk -max $half $host_outputs
set_output_delay -clock clk -min 0 $host_outputs
