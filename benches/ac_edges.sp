* freqgain gain at the ends of the three ranges and 1 MHz, for the rows held at the supply and common-mode edges
* The ac bench gives the same figures among its 32 codes; this deck runs only the codes at the ends
* of the ranges, where the gain lies furthest from its line, so that the twelve edge runs cost six
* operating points each instead of 32.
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
save outp outn

* keep results in the const plot, which every analysis can reach
setplot const
let codes = vector(6)
let codes[0] = 31
let codes[1] = 0
let codes[2] = 10
let codes[3] = 11
let codes[4] = 21
let codes[5] = 22
let gains = vector(6)
let index = 0

* set each code on the pins with alter, which keeps the parsed circuit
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
  let const.gains[const.index] = gain
  echo "code $&const.code gain $&gain dB"
  setplot const
  let index = index + 1
end

* figures
let gain_max = gains[0]
let gain_min = gains[1]
let distance = vecmax(abs(gains - (line_code0_db + line_step_db * codes)))
echo "gain_max_db = $&gain_max"
echo "gain_min_db = $&gain_min"
echo "line_distance_db = $&distance"
.endc
