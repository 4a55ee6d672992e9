* freqgain supply current in power-down
.include ../spice/fg_analog.spice
.include common/channel.spice
.include common/pins.spice
.param code=31

Vdd vdd 0 {vdd}
Vinp inp_s 0 0
Vinn inn_s 0 0
Vpd pdin 0 pwl(0 0 1u 0 1.0001u {vdd})
X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel

.control
save vdd i(vdd)
tran 10n 21u 0 50n
meas tran supply_current avg i(vdd) from=16u to=21u
let i_pd_ua = -1e6 * supply_current
echo "i_pd_ua = $&i_pd_ua"
.endc
