source /opt/signoff/sdc.tcl

current_design baffle_logic

# CLOCKS
# clk250 first, since the platform takes the synthesis target from the first period
create_clock -name clk250 -period 4 [get_ports clk250]
create_clock -name clk125 -period 8 [get_ports clk125]
create_clock -name rx_clk250 -period 4 [get_ports rx_clk250]
create_clock -name pclk -period 10 [get_ports pclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# CROSSINGS
# clk125 and clk250 come from one divider and are timed together. The word clock's crossings to
# the receive side and to APB go through sync_bit, or are held data read only after a synchronised
# toggle, so their hold checks are dropped and their delay is held within one period of the
# receiving clock. No other pair of clocks shares a path.
foreach {from to period} {
  clk125 rx_clk250 4  rx_clk250 clk125 8
  clk125 pclk 10      pclk clk125 8
} {
  set_max_delay $period -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# RECEIVE HANDOVER
# The demux changes its word on the falling edge of rx_clk250, and the logic takes it on the next
# rising edge. Clock to output is 314 to 369 ps at slow and 162 to 189 ps at fast (demux bench,
# ck_to_q_min_ps and ck_to_q_max_ps). A bit's demux is clocked by its even delay line, which can
# sit anywhere in the deskew range against the reference line, 686 ps at slow and 378 ps at fast
# (deskew bench, range_ps), so the whole range is added on each side, and each bound takes the
# corner that stretches it (both from slow). The bits' dividers run in phase with the reference
# divider, whose ck250 reaches the port as rx_clk250 without passing the logic's clock tree, so the
# budget is against the clock itself and the tree's latency counts against the capture.
set_input_delay -clock rx_clk250 -clock_fall -max [expr {0.369 + 0.686}] [get_ports {rx_data[*]}]
set_input_delay -clock rx_clk250 -clock_fall -min [expr {0.314 - 0.686}] [get_ports {rx_data[*]}]
set rx_clock [at_mean_arrival rx_clk250]

# TRANSMIT HANDOVER
# The tree's first latches are open while its ck250 is high and take the word on the falling edge,
# 2 ns after the logic launches it. An input reaches the latch output at most 340 ps after it
# changes at slow and 123 ps at fast (tx_prbs bench, tree_d_to_q_ps), which bounds the setup. ck250b
# rises 25 ps (slow) and 14 ps (fast) before ck250 falls (tree_close_lag_ps), so the latch shuts
# on ck250 itself and needs no hold time. The tree's latches are clocked by the divider's own
# ck250, which is clk250 at the port, so the budget is against the clock and not its mean arrival.
set_output_delay -clock clk250 -clock_fall -max 0.340 [get_ports {tx_data[*]}]
set_output_delay -clock clk250 -clock_fall -min 0.0 [get_ports {tx_data[*]}]

# OTHER PORTS
# A quarter of the period outside, and no hold time beyond the far register's own.
set word_clock [at_mean_arrival clk125]
set word_outputs [get_ports {tx_park tx_clock_run dac_code[*] dac_clock[*] train_done train_fail}]
set_output_delay {*}$word_clock -max 2.0 $word_outputs
set_output_delay {*}$word_clock -min 0.0 $word_outputs

set rx_outputs [get_ports {delay_gray_even[*] delay_gray_odd[*] rx_word[*] rx_word_valid}]
set_output_delay {*}$rx_clock -max 1.0 $rx_outputs
set_output_delay {*}$rx_clock -min 0.0 $rx_outputs

# BITS' RELEASE
# demux_rstb goes to the slice's release flop, which takes it on the next rising edge of rx_clk250
# at the port, ahead of the logic's clock tree, so the delay is against the clock itself and not
# its mean arrival. The 0.3 ns holds the flop's setup and the wire to it: in the demux_ref bench
# the flop misses demux_rstb only when it arrives less than 80 ps (slow) or 55 ps (fast) before
# the rising edge. The flop needs no hold time beyond its own. The reference divider itself runs
# from the die's reset alone, so rx_clk250 runs before the far clock is detected.
set_output_delay -clock rx_clk250 -max 0.3 [get_ports demux_rstb]
set_output_delay -clock rx_clk250 -min 0.0 [get_ports demux_rstb]

set apb_clock [at_mean_arrival pclk]
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay {*}$apb_clock -max 2.5 $apb_inputs
set_input_delay {*}$apb_clock -min 0.0 $apb_inputs
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_output_delay {*}$apb_clock -max 2.5 $apb_outputs
set_output_delay {*}$apb_clock -min 0.0 $apb_outputs

# rst_n clears reset_sync at once in every domain, and each releases it on its own clock.
set_false_path -from [get_ports rst_n]
