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

* second circuit whose driver keeps its common mode at 0.6 V through power-down
Vdd_held vdd_held 0 {vdd}
Vcm_held cm_held 0 0.6
Rhp cm_held inp_held 50
Rhn cm_held inn_held 50
Chp outp_held 0 1p
Chn outn_held 0 1p
Chv vcmi_held 0 2p
Cha atb_held 0 50p
Xheld vdd_held 0 inp_held inn_held outp_held outn_held vcmi_held atb_held pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_analog

.control
save vdd i(vdd) i(vdd_held)
tran 10n 21u 0 50n
meas tran supply_current avg i(vdd) from=16u to=21u
meas tran held_current avg i(vdd_held) from=16u to=21u
let i_pd_ua = -1e6 * supply_current
let i_held_ua = -1e6 * held_current
echo "i_pd_ua = $&i_pd_ua"
echo "input common mode held at 0.6 V"
echo "i_pd_ua = $&i_held_ua"
.endc
