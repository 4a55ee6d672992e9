* freqgain untrimmed output offset, output common mode over the 32 codes, gain at codes 0, 16 and 31
.include ../build/fg_analog_held.spice
.include common/channel.spice
.include common/pins.spice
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
let common = vector(32)
let gains = vector(32)
let vos_mv = 0
let code = 0

* Set the code on the pins with alter, which keeps the parsed circuit, where alterparam and reset
* would parse the whole netlist again for each code. With gmin stepping from the hints at every
* code this gives the figures of a fresh start for each code, within the solver's tolerance
* (0.003 mV of offset and 0.0002 dB of gain at worst over the 10 samples).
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
