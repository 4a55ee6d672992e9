* freqgain input-referred noise at code 31
.include ../build/fg_analog_held.spice
.include common/channel.spice
.include common/pins.spice
.param code=31

Vdd vdd 0 {vdd}
Vin inp_s 0 dc 0 ac 1
Einv inn_s 0 inp_s 0 -1
Vpd pdin 0 0
X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel

.control
op

* differential gain at 1 MHz
ac lin 1 1e6 1e6
let gain = mag(v(outp) - v(outn)) / mag(v(inp_s) - v(inn_s))
set gain_value = "$&gain"

* output noise, referred to the differential input
noise v(outp, outn) vin lin 3 0.9e6 1.1e6
setplot noise1
let density = onoise_spectrum[1] / $gain_value
let vn_nv = density * 1e9
echo "vn_nv = $&vn_nv"

* input-referred density over the band, for the datasheet
* Vin drives half of the differential input, so the density is twice inoise.
noise v(outp, outn) vin dec 10 1e3 1e9
setplot noise3
let vn_density = 2 * inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt vn_density
.endc
