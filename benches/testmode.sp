* freqgain test sequence on the whole circuit, 50 pF on ATB
.include ../build/fg_analog_held.spice
.include common/channel.spice
.include common/sequencer.spice

Vdd vdd 0 {vdd}
Vinp inp_s 0 sin(0 10m 5e6)
Vinn inn_s 0 sin(0 -10m 5e6)

* pins: power-down asserted, test mode from 1 us, VC selected onto ATB
Vgain4 gain4_a 0 0
Vgain3 gain3_a 0 0
Vgain2 gain2_a 0 0
Vgain1 gain1_a 0 0
Vgain0 gain0_a 0 0
Vpd pd_a 0 {vdd}
Vtest test_en_a 0 pwl(0 0 1u 0 1.001u {vdd})
Vtclk tclk_a 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Vrst rst_n_a 0 pwl(0 0 200n 0 201n {vdd})
Vtsel1 tsel1_a 0 0
Vtsel0 tsel0_a 0 0

X1 vdd inp_s inn_s outp outn vcmi atb pd_int_d code0_d code1_d code2_d code3_d code4_d tmux_en0_d tmux_en1_d tmux_en2_d tmux_en3_d fg_channel

.control
save outp outn test_en_a strobe_b code0_d code1_d code2_d code3_d code4_d
tran 5n 31u 0 5n
let vout = v(outp) - v(outn)
let test_en = v(test_en_a)
let strobe = v(strobe_b)
let code0 = v(code0_d)
let code1 = v(code1_d)
let code2 = v(code2_d)
let code3 = v(code3_d)
let code4 = v(code4_d)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt test_en strobe code0 code1 code2 code3 code4 vout
.endc
