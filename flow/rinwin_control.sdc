# Rinwin control constraints (ps, fF)

current_design rinwin_control

# Clock
#   ctl_clk is ref_clk inverted, 250 MHz. The uncertainty covers the reference's jitter and
#   the aperture's duty error.
create_clock -name ctl_clk -period 4000 [get_ports clk]
set_clock_uncertainty -setup 20 [get_clocks ctl_clk]
set_clock_uncertainty -hold 10 [get_clocks ctl_clk]
set_clock_transition 20 [get_clocks ctl_clk]

# Derate every cell and net by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# TDC code and phase sign
#   Both hold until the window closes, at least hold_after_ctl after ctl_clk, and settle
#   before ctl_clk by the tdc bench's q_before_ctl and sign_before_ctl. Worst of the tdc
#   bench runs at tt, ss and ff (signoff sim at commit b1a2762, 2026-12-22): q 330.9 ps
#   and sign 1447 ps at ss, hold 338.3 ps at ff.
set tdc_hold_ps 338
set q_settle_before_ctl_ps 331
set sign_settle_before_ctl_ps 1447
set_input_delay -clock ctl_clk -max [expr {4000 - $q_settle_before_ctl_ps}] [get_ports {tdc_q[*]}]
set_input_delay -clock ctl_clk -min $tdc_hold_ps [get_ports {tdc_q[*]}]
set_input_delay -clock ctl_clk -max [expr {4000 - $sign_settle_before_ctl_ps}] [get_ports tdc_sign]
set_input_delay -clock ctl_clk -min $tdc_hold_ps [get_ports tdc_sign]

# Count
#   The counter's gate closes on a ctl_clk edge and the control reads the count a cycle
#   later, once the ripple has settled. Half the period is left to the counter, and the
#   count may change right after an edge while it runs.
set_input_delay -clock ctl_clk -max 2000 [get_ports {count[*]}]
set_input_delay -clock ctl_clk -min 0 [get_ports {count[*]}]

# Register port
#   The host is clocked by ctl_clk. It gets 40 % of the period on either side.
set_input_delay -clock ctl_clk -max 1600 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock ctl_clk -min 0 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay -clock ctl_clk -max 1600 [get_ports {reg_rdata[*]}]
set_output_delay -clock ctl_clk -min 0 [get_ports {reg_rdata[*]}]

# Codes and enables
#   Codes must settle 2 ns after ctl_clk, ahead of the next window, which opens at least
#   2.3 ns after it. The enables and the lock indicator get the same budget.
set block_outputs [get_ports {band[*] fine[*] trim[*] dither[*] line[*] dco_en div_en div_ratio[*] count_en count_clr locked}]
set_output_delay -clock ctl_clk -max 2000 $block_outputs
set_output_delay -clock ctl_clk -min 0 $block_outputs

# Reset
#   rst_n asserts asynchronously and is released through the two-flop synchroniser, so
#   its path to the synchroniser is not timed.
set_false_path -from [get_ports rst_n]
