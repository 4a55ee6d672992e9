* freqgain input common-mode and supply rejection at 1 MHz, codes 0 and 31
.include ../build/fg_analog_held.spice
.include common/channel.spice
.include common/pins.spice
.param code=31

* The ripple source sits in series with the supply. The input sources add to the driver's
* common mode, so equal AC on both is a common-mode signal at the driver's output.
Vdd vdd_dc 0 {vdd}
Vripple vdd vdd_dc dc 0 ac 0
Vinp inp_s 0 dc 0 ac 0
Vinn inn_s 0 dc 0 ac 0
Vpd pdin 0 0
X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel

.control
set num_threads=1
save outp outn inp_s vdd
setplot const
let code = 0

* Each analysis starts from a new, empty plot and every figure is printed from the plot just made.
* If an analysis fails, its figures then name vectors that do not exist and void the run rather
* than print an earlier value.
while code le 31
  alterparam code = $&code
  reset
  op

  * drive the input common mode
  alter vinp acmag = 1
  alter vinn acmag = 1
  alter vripple acmag = 0
  setplot new
  ac lin 1 1e6 1e6
  let cm_diff = db(mag((v(outp) - v(outn)) / v(inp_s)))
  echo "cm_diff_code{$&const.code}_db = $&cm_diff"

  * drive the supply
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter vripple acmag = 1
  setplot new
  ac lin 1 1e6 1e6
  let supply_diff = db(mag((v(outp) - v(outn)) / v(vdd)))
  let supply_cm = db(mag((v(outp) + v(outn)) / 2 / v(vdd)))
  echo "supply_diff_code{$&const.code}_db = $&supply_diff"
  echo "supply_cm_code{$&const.code}_db = $&supply_cm"

  setplot const
  let code = code + 31
end
.endc
