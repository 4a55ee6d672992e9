* freqgain untrimmed output offset, output common mode over the 32 codes, gain at codes 0, 16 and 31
.include ../spice/fg_analog.spice
.include common/channel.spice
.include common/pins.spice
.param code=31

Vdd vdd 0 {vdd}
Vinp inp_s 0 dc 0 ac 0.5
Vinn inn_s 0 dc 0 ac -0.5
Vpd pdin 0 0
X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel

.control
save outp outn vdd

* keep results in the const plot, which every analysis can reach
setplot const
let common = vector(32)
let gains = vector(32)
let vos_mv = 0
let code = 0

* start every code from a fresh operating point
while code lt 32
  alterparam code = $&code
  reset
  op
  let const.common[const.code] = (v(outp) + v(outn) - v(vdd)) / 2
  if code eq 31
    let const.vos_mv = 1e3 * (v(outp) - v(outn))
  end
  if code eq 0 | code eq 16 | code eq 31
    ac lin 1 1e6 1e6
    let const.gains[const.code] = db(mag(v(outp) - v(outn)))
  end
  let const.code = const.code + 1
end

* figures
setplot const
let error_mv = 1e3 * vecmax(abs(common))
let gain0 = gains[0]
let gain16 = gains[16]
let gain31 = gains[31]
echo "vos_mv = $&vos_mv"
echo "vocm_error_mv = $&error_mv"
echo "gain_code0_db = $&gain0"
echo "gain_code16_db = $&gain16"
echo "gain_code31_db = $&gain31"
.endc
