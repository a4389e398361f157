* DELAYS
* The bridges' and d_cosim's own delays, set here because their defaults are 1 ns. The delay sweep changes them.
.param bridge_delay = 0.1n
.param cosim_delay = 0.1n

* CONTROLLER INPUTS
* One threshold at mid-supply, so that no input ever reads as unknown
actrl_in [clk_int pd cmp0 cmp1]
+ [ctrl_d_clk_int ctrl_d_pd ctrl_d_cmp0 ctrl_d_cmp1] ctrl_adc
.model ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay})

* CONTROLLER
* Nodes follow the wrapper's vectors in the order that the cosim make rule checks (word,
* channel0, channel1), each from its highest bit down
actrl [ctrl_d_clk_int ctrl_d_pd ctrl_d_cmp0 ctrl_d_cmp1]
+ [
+ ctrl_d_dout8 ctrl_d_dout7 ctrl_d_dout6 ctrl_d_dout5 ctrl_d_dout4 ctrl_d_dout3 ctrl_d_dout2 ctrl_d_dout1 ctrl_d_dout0 ctrl_d_dvalid ctrl_d_dch ctrl_d_ready
+ ctrl_d_track0 ctrl_d_cmp_en0 ctrl_d_up0_7 ctrl_d_up0_6 ctrl_d_up0_5 ctrl_d_up0_4 ctrl_d_up0_3 ctrl_d_up0_2 ctrl_d_up0_1 ctrl_d_up0_0
+ ctrl_d_dn0_7 ctrl_d_dn0_6 ctrl_d_dn0_5 ctrl_d_dn0_4 ctrl_d_dn0_3 ctrl_d_dn0_2 ctrl_d_dn0_1 ctrl_d_dn0_0
+ ctrl_d_track1 ctrl_d_cmp_en1 ctrl_d_up1_7 ctrl_d_up1_6 ctrl_d_up1_5 ctrl_d_up1_4 ctrl_d_up1_3 ctrl_d_up1_2 ctrl_d_up1_1 ctrl_d_up1_0
+ ctrl_d_dn1_7 ctrl_d_dn1_6 ctrl_d_dn1_5 ctrl_d_dn1_4 ctrl_d_dn1_3 ctrl_d_dn1_2 ctrl_d_dn1_1 ctrl_d_dn1_0
+ ] ctrl_model
* The path is quoted so that ngspice keeps its case
.model ctrl_model d_cosim(simulation="$ROOT/build/cosim/twinsar_ctrl_cosim.so" delay={cosim_delay})

* CONTROLLER OUTPUTS
actrl_out [
+ ctrl_d_dout8 ctrl_d_dout7 ctrl_d_dout6 ctrl_d_dout5 ctrl_d_dout4 ctrl_d_dout3 ctrl_d_dout2 ctrl_d_dout1 ctrl_d_dout0 ctrl_d_dvalid ctrl_d_dch ctrl_d_ready
+ ctrl_d_track0 ctrl_d_cmp_en0 ctrl_d_up0_7 ctrl_d_up0_6 ctrl_d_up0_5 ctrl_d_up0_4 ctrl_d_up0_3 ctrl_d_up0_2 ctrl_d_up0_1 ctrl_d_up0_0
+ ctrl_d_dn0_7 ctrl_d_dn0_6 ctrl_d_dn0_5 ctrl_d_dn0_4 ctrl_d_dn0_3 ctrl_d_dn0_2 ctrl_d_dn0_1 ctrl_d_dn0_0
+ ctrl_d_track1 ctrl_d_cmp_en1 ctrl_d_up1_7 ctrl_d_up1_6 ctrl_d_up1_5 ctrl_d_up1_4 ctrl_d_up1_3 ctrl_d_up1_2 ctrl_d_up1_1 ctrl_d_up1_0
+ ctrl_d_dn1_7 ctrl_d_dn1_6 ctrl_d_dn1_5 ctrl_d_dn1_4 ctrl_d_dn1_3 ctrl_d_dn1_2 ctrl_d_dn1_1 ctrl_d_dn1_0
+ ] [
+ ctrl_a_dout8 ctrl_a_dout7 ctrl_a_dout6 ctrl_a_dout5 ctrl_a_dout4 ctrl_a_dout3 ctrl_a_dout2 ctrl_a_dout1 ctrl_a_dout0 ctrl_a_dvalid ctrl_a_dch ctrl_a_ready
+ ctrl_a_track0 ctrl_a_cmp_en0 ctrl_a_up0_7 ctrl_a_up0_6 ctrl_a_up0_5 ctrl_a_up0_4 ctrl_a_up0_3 ctrl_a_up0_2 ctrl_a_up0_1 ctrl_a_up0_0
+ ctrl_a_dn0_7 ctrl_a_dn0_6 ctrl_a_dn0_5 ctrl_a_dn0_4 ctrl_a_dn0_3 ctrl_a_dn0_2 ctrl_a_dn0_1 ctrl_a_dn0_0
+ ctrl_a_track1 ctrl_a_cmp_en1 ctrl_a_up1_7 ctrl_a_up1_6 ctrl_a_up1_5 ctrl_a_up1_4 ctrl_a_up1_3 ctrl_a_up1_2 ctrl_a_up1_1 ctrl_a_up1_0
+ ctrl_a_dn1_7 ctrl_a_dn1_6 ctrl_a_dn1_5 ctrl_a_dn1_4 ctrl_a_dn1_3 ctrl_a_dn1_2 ctrl_a_dn1_1 ctrl_a_dn1_0
+ ] ctrl_dac
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.15n t_fall=0.15n)

* OUTPUT DRIVE
* 1 kohm in series stands for the drive of a small standard cell
rctrl_dout8 ctrl_a_dout8 dout8 1k
rctrl_dout7 ctrl_a_dout7 dout7 1k
rctrl_dout6 ctrl_a_dout6 dout6 1k
rctrl_dout5 ctrl_a_dout5 dout5 1k
rctrl_dout4 ctrl_a_dout4 dout4 1k
rctrl_dout3 ctrl_a_dout3 dout3 1k
rctrl_dout2 ctrl_a_dout2 dout2 1k
rctrl_dout1 ctrl_a_dout1 dout1 1k
rctrl_dout0 ctrl_a_dout0 dout0 1k
rctrl_dvalid ctrl_a_dvalid dvalid 1k
rctrl_dch ctrl_a_dch dch 1k
rctrl_ready ctrl_a_ready ready 1k
rctrl_track0 ctrl_a_track0 track0 1k
rctrl_cmp_en0 ctrl_a_cmp_en0 cmp_en0 1k
rctrl_up0_7 ctrl_a_up0_7 up0_7 1k
rctrl_up0_6 ctrl_a_up0_6 up0_6 1k
rctrl_up0_5 ctrl_a_up0_5 up0_5 1k
rctrl_up0_4 ctrl_a_up0_4 up0_4 1k
rctrl_up0_3 ctrl_a_up0_3 up0_3 1k
rctrl_up0_2 ctrl_a_up0_2 up0_2 1k
rctrl_up0_1 ctrl_a_up0_1 up0_1 1k
rctrl_up0_0 ctrl_a_up0_0 up0_0 1k
rctrl_dn0_7 ctrl_a_dn0_7 dn0_7 1k
rctrl_dn0_6 ctrl_a_dn0_6 dn0_6 1k
rctrl_dn0_5 ctrl_a_dn0_5 dn0_5 1k
rctrl_dn0_4 ctrl_a_dn0_4 dn0_4 1k
rctrl_dn0_3 ctrl_a_dn0_3 dn0_3 1k
rctrl_dn0_2 ctrl_a_dn0_2 dn0_2 1k
rctrl_dn0_1 ctrl_a_dn0_1 dn0_1 1k
rctrl_dn0_0 ctrl_a_dn0_0 dn0_0 1k
rctrl_track1 ctrl_a_track1 track1 1k
rctrl_cmp_en1 ctrl_a_cmp_en1 cmp_en1 1k
rctrl_up1_7 ctrl_a_up1_7 up1_7 1k
rctrl_up1_6 ctrl_a_up1_6 up1_6 1k
rctrl_up1_5 ctrl_a_up1_5 up1_5 1k
rctrl_up1_4 ctrl_a_up1_4 up1_4 1k
rctrl_up1_3 ctrl_a_up1_3 up1_3 1k
rctrl_up1_2 ctrl_a_up1_2 up1_2 1k
rctrl_up1_1 ctrl_a_up1_1 up1_1 1k
rctrl_up1_0 ctrl_a_up1_0 up1_0 1k
rctrl_dn1_7 ctrl_a_dn1_7 dn1_7 1k
rctrl_dn1_6 ctrl_a_dn1_6 dn1_6 1k
rctrl_dn1_5 ctrl_a_dn1_5 dn1_5 1k
rctrl_dn1_4 ctrl_a_dn1_4 dn1_4 1k
rctrl_dn1_3 ctrl_a_dn1_3 dn1_3 1k
rctrl_dn1_2 ctrl_a_dn1_2 dn1_2 1k
rctrl_dn1_1 ctrl_a_dn1_1 dn1_1 1k
rctrl_dn1_0 ctrl_a_dn1_0 dn1_0 1k
