* freqgain gain at the ends of the ranges and common-mode rejection, for the mismatch samples
.include ../build/fg_analog_held.spice
.include common/channel.spice
.include common/pins.spice
.param code=0

* The input sources add to the driver's common mode, so equal AC on both is a common-mode signal
* at the driver's output.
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
save outp outn inp_s
setplot const
let codes = vector(6)
let codes[0] = 0
let codes[1] = 10
let codes[2] = 11
let codes[3] = 21
let codes[4] = 22
let codes[5] = 31
let index = 0
let gain_now = 0

* set each code on the pins with alter, as the ac bench does
let vdd_pins = @vdd[dc]
while index lt 6
  let code = codes[index]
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

  * differential gain
  alter vinp acmag = 0.5
  alter vinn acmag = -0.5
  setplot new
  ac lin 1 1e6 1e6
  let gain = db(mag(v(outp) - v(outn)))
  echo "gain_code{$&const.code}_db = $&gain"
  let const.gain_now = gain

  * input common mode to the differential output, against that gain
  if const.code eq 0 | const.code eq 31
    alter vinp acmag = 1
    alter vinn acmag = 1
    setplot new
    ac lin 1 1e6 1e6
    let cm_diff = db(mag((v(outp) - v(outn)) / v(inp_s)))
    let rejection = const.gain_now - cm_diff
    echo "cm_diff_code{$&const.code}_db = $&cm_diff"
    echo "cm_rejection_code{$&const.code}_db = $&rejection"
  end

  setplot const
  let index = index + 1
end
.endc
