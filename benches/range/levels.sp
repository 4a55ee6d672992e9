* freqgain input range, a 2 MHz tone stepped in amplitude at one code
.include HEADER
.include NETLIST
.include ROOT/build/fg_analog_held.spice
.include ROOT/benches/common/channel.spice
.include ROOT/benches/common/pins.spice
.param code=CODE
.param tone=2e6

Vdd vdd 0 {vdd}
Vpd pdin 0 0
X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel

* driver tone, its differential amplitude in Vppd set by v(envelope)
* The envelope steps only where the tone crosses zero, so the input stays continuous.
Venvelope envelope 0 pwl(ENVELOPE)
Binp inp_s 0 v = v(envelope) / 4 * sin(2 * pi * tone * time)
Binn inn_s 0 v = -v(envelope) / 4 * sin(2 * pi * tone * time)

.control
save outp outn inp_s inn_s

* cap the step at 8 ns
* An 8 ns step gives the THD of a 2 ns step within 0.01 dB at codes 0 and 31, in a third of the time.
tran 8n STOP 0 8n
let vout = v(outp) - v(outn)
let vin = v(inp_s) - v(inn_s)
set wr_singlescale
set wr_vecnames
wrdata OUTPUT vout vin
.endc
.end
