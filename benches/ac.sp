* freqgain AC gain over the 32 codes
.include ../build/fg_analog_held.spice
.include common/channel.spice
.include common/pins.spice
.include common/gain_line.spice
.param code=31

Vdd vdd 0 {vdd}
Vinp inp_s 0 dc 0 ac 0.5
Vinn inn_s 0 dc 0 ac -0.5
Vpd pdin 0 0
X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel

* Go straight to gmin stepping: from the node hints the plain Newton start fails at every code but
* 31 and costs as long as the stepping that follows it.
.option noopiter

.control
set num_threads=1
save outp outn vdd

* keep results in the const plot, which every analysis can reach
setplot const
let gains = vector(32)
let common = vector(32)
let bw_mhz = 0
let code = 0
set wr_singlescale
set wr_vecnames

* Set the code on the pins with alter, which keeps the parsed circuit, where alterparam and reset
* would parse the whole netlist again for each code. With gmin stepping from the hints at every
* code this gives the 32 gains and common-mode errors of a fresh start for each code, within the
* solver's tolerance (0.006 dB and 0.05 mV at worst at tt, ss and ff).
let vdd_pins = @vdd[dc]
while code lt 32
  let pin0 = vdd_pins * (code - 2 * floor(code / 2))
  let pin1 = vdd_pins * (floor(code / 2) - 2 * floor(code / 4))
  let pin2 = vdd_pins * (floor(code / 4) - 2 * floor(code / 8))
  let pin3 = vdd_pins * (floor(code / 8) - 2 * floor(code / 16))
  let pin4 = vdd_pins * floor(code / 16)
  alter vc0 dc = $&pin0
  alter vc1 dc = $&pin1
  alter vc2 dc = $&pin2
  alter vc3 dc = $&pin3
  alter vc4 dc = $&pin4
  op
  let cm_error = (v(outp) + v(outn) - v(vdd)) / 2
  let const.common[const.code] = cm_error
  echo "code $&code output common mode error $&cm_error V"
  * the whole response only where it is written or the bandwidth is read, one point elsewhere
  if code eq 0 | code eq 16 | code eq 31
    ac dec 20 1e5 1e9
  else
    ac lin 1 1e6 1e6
  end
  let response = db(mag(v(outp) - v(outn)))
  if length(response) gt 1
    meas ac gain find response at=1e6
  else
    let gain = response
  end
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
let step_max = vecmax(steps)
let line = line_code0_db + line_step_db * vector(32)
let distance = vecmax(abs(gains - line))
let error_mv = 1e3 * vecmax(abs(common))
echo "gain_max_db = $&gain_max"
echo "gain_min_db = $&gain_min"
echo "gain_step_min_db = $&step_min"
echo "gain_step_max_db = $&step_max"
echo "line_distance_db = $&distance"
echo "bw_mhz = $&bw_mhz"
echo "vocm_error_mv = $&error_mv"
.endc
