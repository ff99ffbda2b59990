# lobbyclock logic constraints

current_design lobbyclock_logic

# Divider clock first, because the flow hands the first period it finds to
# synthesis. The fastest divider cycle is a 14 at the top of the lock range:
# 3.15 GHz halved is 1.575 GHz into the MMD, and the phase alignment slips a
# 15 down by one input period (112.5 MHz, 8.89 ns). The bank search sees no
# shorter cycle, since it divides by 15 or 16 and the top band ends near
# 3.30 GHz (9.09 ns). Ratios below 14 lie outside the frequency plan.
create_clock -name clk_div -period 8.88 [get_ports clk_div]
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the clock ports, not from the registers' mean clock
# arrival, because the MMD and the DTC are clocked ahead of this block's own
# clock tree.

# Register port and reset
set ref_inputs [get_ports {rst_n reg_write reg_address[*] reg_data[*]}]
set_input_delay -clock clk_ref -max 2.0 $ref_inputs
set_input_delay -clock clk_ref -min 0.5 $ref_inputs

# The sampler's decision changes on the falling edge of ref_dly, which in lock
# comes half a reference period after the divider edge.
set_input_delay -clock clk_div -max 5.0 [get_ports late]
set_input_delay -clock clk_div -min 4.5 [get_ports late]

# Divider-clock outputs
set div_outputs [get_ports {late_used gain_up gain_down}]
set_output_delay -clock clk_div -max 1.8 $div_outputs
set_output_delay -clock clk_div -min 0.0 $div_outputs

# The MMD loads the ratio on the rising edge of div, the net that is also
# clk_div, into dfxtp_1 flops behind one buf_2 for each bit. The ratio standing
# at that edge sets the count to the next one, so the bits get a whole divider
# cycle. The external delays are that buffer and flop alone (buf_2 into 2 fF and
# the flop, 5 % derate): 0.53 ns for setup at slow and 0.08 ns for hold at fast.
set_output_delay -clock clk_div -max 0.53 [get_ports {ratio[*]}]
set_output_delay -clock clk_div -min 0.08 [get_ports {ratio[*]}]

# The code and balance leave on the falling edge of clk_ref. Each max output delay
# is the latest arrival at the port, ahead of the DTC's reference edge or the
# detector's pulse, that keeps that cycle's DTC delay or pump charge within a
# quarter step of its value after an early change, and the code's min output
# delay holds it until the ramp has tripped. The top's buffer and wire are inside
# those arrivals. Nothing clocks the pump's trim, so the balance has no hold.
# The figures come from the control_setup bench at slow on the schematic (make
# control-setup), the worst corner when the bench ran at slow, tt and fast before
# the DTC's precharge device was widened: code 0 to 255 needs 2.01 ns, 255 to 0
# holds 1.32 ns, and the balance from 31 to 32 needs 0.54 ns.
set_output_delay -clock clk_ref -max 2.01 [get_ports {code[*]}]
set_output_delay -clock clk_ref -min -1.32 [get_ports {code[*]}]
set_output_delay -clock clk_ref -max 0.54 [get_ports {bal[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {bal[*]}]

# No clocked block samples the other reference-clock outputs, which change during
# calibration or report status, so 2.0 ns is a budget for the top's routes.
set ref_outputs [get_ports {bank[*] icp[*] force_code[*] locked settle status[*] reg_read_data[*]}]
set_output_delay -clock clk_ref -max 2.0 $ref_outputs
set_output_delay -clock clk_ref -min 0.0 $ref_outputs

# Port loads
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk_ref]

# Give clk_div its edge rate instead of a driver. The port is the div net
# itself, after the MMD's clkbuf_16 that also clocks the ratio capture, so a
# driver model here would delay this block against the MMD by a buffer that
# does not exist.
set_input_transition 0.04 [get_ports clk_div]

# Bound every crossing to one period of the capturing clock, and drop its hold
# check, since the two clocks are related only in lock.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk_div] -rise_to [get_clocks clk_ref]
set_max_delay 8.88 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]

# The code and balance pass to the falling edge of clk_ref, about 4 ns after
# the divider edge in lock, so that handover gets the tighter bound.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_div] -fall_to [get_clocks clk_ref]
