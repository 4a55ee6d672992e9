* freqgain AC gain over the 32 codes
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
let gains = vector(32)
let common = vector(32)
let bw_mhz = 0
let code = 0
set wr_singlescale
set wr_vecnames

* start every code from a fresh operating point, so that no earlier solution leads Newton astray
while code lt 32
  alterparam code = $&code
  reset
  op
  let cm_error = (v(outp) + v(outn) - v(vdd)) / 2
  let const.common[const.code] = cm_error
  echo "code $&code output common mode error $&cm_error V"
  ac dec 20 1e5 1e9
  let response = db(mag(v(outp) - v(outn)))
  meas ac gain find response at=1e6
  let const.gains[const.code] = gain
  echo "code $&code gain $&gain dB"
  if code eq 0 | code eq 16 | code eq 31
    wrdata response_code{$&code}.txt response
  end
  if code eq 31
    let corner_db = gain - 3
    meas ac bw when response=corner_db fall=1
    let const.bw_mhz[0] = bw / 1e6
  end
  let const.code = const.code + 1
end

* figures
setplot const
let gain_max = gains[31]
let gain_min = gains[0]
let steps = gains[1,31] - gains[0,30]
let step_min = vecmin(steps)
let error_mv = 1e3 * vecmax(abs(common))
echo "gain_max_db = $&gain_max"
echo "gain_min_db = $&gain_min"
echo "gain_step_min_db = $&step_min"
echo "bw_mhz = $&bw_mhz"
echo "vocm_error_mv = $&error_mv"
.endc
