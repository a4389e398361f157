# CLOCK
# clk_int at 60 MHz. The analog cells take clk_int at the controller's clock pin, so port delays count
# from that pin: before the tree ideally, after it with the tree's latency propagated.
set clk_period 16.667
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
# 5 % on cells and nets, early and late, at both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The bridges and the analog drivers have 200 ps edges and a few fF of gate each.
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# POWER-DOWN
# pd is asynchronous: it sets the two-flop synchronizer, whose output alone resets the rest.
set_input_delay -clock clk 0.0 [get_ports pd]
set_false_path -from [get_ports pd]

# COMPARATOR INPUTS
# cmp0 and cmp1 change up to 6 ns after a rising edge (comp_delay limit) and are read on the next
# falling edge: a half-cycle path. They change no earlier than 0.3 ns after the rising edge.
set_input_delay -clock clk -max 6.0 [get_ports {cmp0 cmp1}]
set_input_delay -clock clk -min 0.3 [get_ports {cmp0 cmp1}]

# DAC CONTROLS
# up and dn change on falling edges; the DAC then settles in 6 ns (dac_settling limit) before the
# comparator decides on the rising edge: a half-cycle path with 6 ns outside.
set dac [get_ports {up0[*] dn0[*] up1[*] dn1[*]}]
set_output_delay -clock clk -max 6.0 $dac
set_output_delay -clock clk -min 0.0 $dac

# TRACK AND COMPARATOR ENABLE
# They change on rising edges and must be steady before the falling edge, where the clock-gate
# latches open: a half-cycle path. The latches close on the rising edge, so the same edge's change
# must come after their hold time (0.2 ns).
set gate [get_ports {track0 track1 cmp_en0 cmp_en1}]
set_output_delay -clock clk -clock_fall -max 1.0 $gate
set_output_delay -clock clk -min -0.2 -add_delay $gate

# OUTPUT WORD
# DOUT, DVALID, DCH and READY leave on a rising edge for a reader that takes them on the next one.
set word [get_ports {dout[*] dvalid dch ready}]
set_output_delay -clock clk -max 5.0 $word
set_output_delay -clock clk -min 0.0 $word
