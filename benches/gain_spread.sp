* freqgain gain at the range boundaries, codes 0, 10, 11, 21, 22 and 31
.include ../spice/fg_analog.spice
.include common/channel.spice
.include common/pins.spice
.param code=0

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
save outp outn
setplot const
let codes = vector(6)
let codes[0] = 0
let codes[1] = 10
let codes[2] = 11
let codes[3] = 21
let codes[4] = 22
let codes[5] = 31
let index = 0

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
  ac lin 1 1e6 1e6
  let gain = db(mag(v(outp) - v(outn)))
  echo "gain_code{$&const.code}_db = $&gain"
  setplot const
  let index = index + 1
end
.endc
