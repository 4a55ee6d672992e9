* freqgain untrimmed output offset at code 31
.include ../spice/fg_analog.spice
.include common/channel.spice
.include common/pins.spice
.param code=31

Vdd vdd 0 {vdd}
Vinp inp_s 0 0
Vinn inn_s 0 0
Vpd pdin 0 0
X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel

.control
save outp outn
op
let vos_mv = 1e3 * (v(outp) - v(outn))
echo "vos_mv = $&vos_mv"
.endc
