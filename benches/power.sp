* freqgain supply power at code 31
.include ../build/fg_analog_held.spice
.include common/channel.spice
.include common/pins.spice
.param code=31

Vdd vdd 0 {vdd}
Vinp inp_s 0 sin(0 5m 1e6)
Vinn inn_s 0 sin(0 -5m 1e6)
Vpd pdin 0 0
X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel

.control
save vdd i(vdd)
tran 5n 4u 0 5n
meas tran supply_current avg i(vdd) from=2u to=4u
let p_mw = -1e3 * supply_current * v(vdd)[0]
echo "p_mw = $&p_mw"
.endc
