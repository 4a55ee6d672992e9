* freqgain THD at 0.5 Vppd output, 2 MHz, code 31
.include ../build/fg_analog_held.spice
.include common/channel.spice
.include common/pins.spice
.param code=31
.param amp=10m

Vdd vdd 0 {vdd}
Vinp inp_s 0 dc 0 ac 0.5 sin(0 {amp / 2} 2e6)
Vinn inn_s 0 dc 0 ac -0.5 sin(0 {-amp / 2} 2e6)
Vpd pdin 0 0
X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel

.control
save outp outn
op

* set the input for 0.5 Vppd at the output
ac lin 1 2e6 2e6
let gain = mag(v(outp) - v(outn))
let peak = 0.25 / gain
echo "input peak $&peak V differential for 0.5 Vppd"
alterparam amp = $&peak
reset

* settle, then record whole cycles
tran 2n 6u 0 2n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt vout
.endc
