* freqgain whole circuit wakes with code 31 on the pins and amplifies 1 MHz
.include ../build/fg_analog_held.spice
.include common/channel.spice
.include common/sequencer.spice

Vdd vdd 0 {vdd}
Vinp inp_s 0 sin(0 5m 1e6)
Vinn inn_s 0 sin(0 -5m 1e6)

* pins: code 31, power-down released at 1 us, test mode off
Vgain4 gain4_a 0 {vdd}
Vgain3 gain3_a 0 {vdd}
Vgain2 gain2_a 0 {vdd}
Vgain1 gain1_a 0 {vdd}
Vgain0 gain0_a 0 {vdd}
Vpd pd_a 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vtest test_en_a 0 0
Vtclk tclk_a 0 0
Vrst rst_n_a 0 {vdd}
Vtsel1 tsel1_a 0 0
Vtsel0 tsel0_a 0 0

X1 vdd inp_s inn_s outp outn vcmi atb pd_int_d code0_d code1_d code2_d code3_d code4_d tmux_en0_d tmux_en1_d tmux_en2_d tmux_en3_d fg_channel

.control
save outp outn inp_s
tran 5n 6u 0 5n
let vout = v(outp) - v(outn)
let vin = 2 * v(inp_s)
meas tran vout_pp pp vout from=4u to=6u
meas tran vin_pp pp vin from=4u to=6u
let gain_db = db(vout_pp / vin_pp)
echo "gain_db = $&gain_db"
.endc
