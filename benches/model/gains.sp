* freqgain model, gain of the whole circuit at every code
.include HEADER
.include NETLIST
.include ROOT/build/fg_analog_held.spice
.include ROOT/benches/common/channel.spice
.include ROOT/benches/common/pins.spice
.param code=31

Vdd vdd 0 {vdd}
Vinp inp_s 0 dc 0 ac 0.5
Vinn inn_s 0 dc 0 ac -0.5
Vpd pdin 0 0
X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel

* Go straight to gmin stepping, as the ac bench does, because the plain Newton start from the node
* hints fails at every code but 31.
.option noopiter

.control
set num_threads=1
save outp outn vdd

* keep the loop's counter in the const plot, which every analysis can reach
setplot const
let code = 0
let vdd_pins = @vdd[dc]

* set each code on the pins and take its gain at 1 MHz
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
  ac lin 1 1e6 1e6
  let gain = db(mag(v(outp) - v(outn)))
  echo "code $&code gain $&gain dB"
  let const.code = const.code + 1
end
.endc
.end
