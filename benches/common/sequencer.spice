* fg_sequencer through d_cosim, with its bridges

* Give the input bridge one threshold. With separate in_low and in_high an edge passes through
* an unknown level, and Icarus counts both 0 to x and x to 1 as a TCLK posedge.
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
Aseq_in [gain4_a gain3_a gain2_a gain1_a gain0_a pd_a test_en_a tclk_a rst_n_a tsel1_a tsel0_a]
+ [digital_gain4 digital_gain3 digital_gain2 digital_gain1 digital_gain0 digital_pd digital_test_en digital_tclk digital_rst_n digital_tsel1 digital_tsel0] seq_in

* The bridge lists follow the module ports, inputs then outputs, each bus MSB first. Digital nets
* carry a prefix so that no vector of the analog plot shares their names.
.model seqmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/fg_sequencer.vvp"]
Aseq [digital_gain4 digital_gain3 digital_gain2 digital_gain1 digital_gain0 digital_pd digital_test_en digital_tclk digital_rst_n digital_tsel1 digital_tsel0]
+ [digital_code4 digital_code3 digital_code2 digital_code1 digital_code0 digital_pd_int digital_tmux_en3 digital_tmux_en2 digital_tmux_en1 digital_tmux_en0 digital_strobe] seqmodel

.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
Aseq_out [digital_code4 digital_code3 digital_code2 digital_code1 digital_code0 digital_pd_int digital_tmux_en3 digital_tmux_en2 digital_tmux_en1 digital_tmux_en0 digital_strobe]
+ [code4_d code3_d code2_d code1_d code0_d pd_int_d tmux_en3_d tmux_en2_d tmux_en1_d tmux_en0_d strobe_d]
+ seq_out

* tester load on STROBE
Xstrobe strobe_d 0 0 vdd vdd strobe_b sky130_fd_sc_hd__buf_2
Cstrobe strobe_b 0 20f
