* fg_sequencer in ngspice through d_cosim

* Supply
Vdd vdd 0 {vdd}

* Pin stimulus
* TEST_EN is high from 1 us to 33 us, so the sequence of 579 TCLK cycles ends inside it.
Vtclk tclk_a 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Vrst rst_n_a 0 pwl(0 0 200n 0 201n {vdd})
Vtest test_en_a 0 pwl(0 0 1u 0 1.001u {vdd} 33u {vdd} 33.001u 0)
Vpd pd_a 0 {vdd}
Vgain4 gain4_a 0 {vdd}
Vgain3 gain3_a 0 0
Vgain2 gain2_a 0 {vdd}
Vgain1 gain1_a 0 0
Vgain0 gain0_a 0 {vdd}
Vtsel1 tsel1_a 0 {vdd}
Vtsel0 tsel0_a 0 0

* Input bridges
* Give the bridge one threshold. With separate in_low and in_high, an edge passes through
* an unknown level, and Icarus counts both 0 to x and x to 1 as a TCLK posedge.
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
Aseq_in [gain4_a gain3_a gain2_a gain1_a gain0_a pd_a test_en_a tclk_a rst_n_a tsel1_a tsel0_a]
+ [gain4 gain3 gain2 gain1 gain0 pd test_en tclk rst_n tsel1 tsel0] seq_in

* Sequencer
* The bridge lists follow the module ports, inputs then outputs, each bus MSB first.
* Every output is low at the operating point and takes its pin value at the first time step.
.model seqmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/fg_sequencer.vvp"]
Aseq [gain4 gain3 gain2 gain1 gain0 pd test_en tclk rst_n tsel1 tsel0]
+ [code4 code3 code2 code1 code0 pd_int tmux_en3 tmux_en2 tmux_en1 tmux_en0 strobe] seqmodel

* Output bridges
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=500p t_fall=500p
Aseq_out [code4 code3 code2 code1 code0 pd_int tmux_en3 tmux_en2 tmux_en1 tmux_en0 strobe]
+ [code4_d code3_d code2_d code1_d code0_d pd_int_d tmux_en3_d tmux_en2_d tmux_en1_d tmux_en0_d strobe_d]
+ seq_out

* Output buffers
Xbuf_code4 code4_d 0 0 vdd vdd code4_b sky130_fd_sc_hd__buf_2
Xbuf_code3 code3_d 0 0 vdd vdd code3_b sky130_fd_sc_hd__buf_2
Xbuf_code2 code2_d 0 0 vdd vdd code2_b sky130_fd_sc_hd__buf_2
Xbuf_code1 code1_d 0 0 vdd vdd code1_b sky130_fd_sc_hd__buf_2
Xbuf_code0 code0_d 0 0 vdd vdd code0_b sky130_fd_sc_hd__buf_2
Xbuf_pd_int pd_int_d 0 0 vdd vdd pd_int_b sky130_fd_sc_hd__buf_2
Xbuf_tmux_en3 tmux_en3_d 0 0 vdd vdd tmux_en3_b sky130_fd_sc_hd__buf_2
Xbuf_tmux_en2 tmux_en2_d 0 0 vdd vdd tmux_en2_b sky130_fd_sc_hd__buf_2
Xbuf_tmux_en1 tmux_en1_d 0 0 vdd vdd tmux_en1_b sky130_fd_sc_hd__buf_2
Xbuf_tmux_en0 tmux_en0_d 0 0 vdd vdd tmux_en0_b sky130_fd_sc_hd__buf_2
Xbuf_strobe strobe_d 0 0 vdd vdd strobe_b sky130_fd_sc_hd__buf_2

* Block input loads
Cw_code4 code4_b 0 5f
Cw_code3 code3_b 0 5f
Cw_code2 code2_b 0 5f
Cw_code1 code1_b 0 5f
Cw_code0 code0_b 0 5f
Cw_pd_int pd_int_b 0 5f
Cw_tmux_en3 tmux_en3_b 0 5f
Cw_tmux_en2 tmux_en2_b 0 5f
Cw_tmux_en1 tmux_en1_b 0 5f
Cw_tmux_en0 tmux_en0_b 0 5f
Cw_strobe strobe_b 0 5f

.control
save v(code4_b) v(code3_b) v(code2_b) v(code1_b) v(code0_b) v(pd_int_b)
+ v(tmux_en3_b) v(tmux_en2_b) v(tmux_en1_b) v(tmux_en0_b) v(strobe_b) v(vdd)
tran 1n 35u

* Read the code from the buffered bits
let half = v(vdd) / 2
let code = 16*(v(code4_b) gt half) + 8*(v(code3_b) gt half) + 4*(v(code2_b) gt half)
+ + 2*(v(code1_b) gt half) + (v(code0_b) gt half)
let select = 8*(v(tmux_en3_b) gt half) + 4*(v(tmux_en2_b) gt half)
+ + 2*(v(tmux_en1_b) gt half) + (v(tmux_en0_b) gt half)

* Count strobe rising edges
let high = v(strobe_b) gt half
let points = length(high)
let rising = high[1,points-1] * (1 - high[0,points-2])
let strobes = mean(rising) * (points - 1)

* Time the wake wait from entry to the first strobe
meas tran t_entry when v(pd_int_b)=0.9 fall=1
meas tran t_first_strobe when v(strobe_b)=0.9 rise=1
meas tran t_tmux_make when v(tmux_en2_b)=0.9 rise=1
let wait_cycles = floor((t_first_strobe - t_entry) / 50n - 12 + 0.5)
let tmux_delay_cycles = floor((t_tmux_make - t_entry) / 50n + 0.5)

* Sample the codes before, during and after test mode
meas tran pins_code find code at=0.9u
meas tran final_code find code at=32.5u
meas tran exit_code find code at=34u
meas tran test_select find select at=20u
meas tran exit_select find select at=34u
meas tran exit_pd_v find v(pd_int_b) at=34u

echo "strobes = $&strobes"
echo "wait_cycles = $&wait_cycles"
echo "tmux_delay_cycles = $&tmux_delay_cycles"
.endc

.end
