* freqgain power-up from a supply ramp with no node hints
.include ../build/fg_analog_held.spice
.include common/channel.spice

* ramp the supply with code 31 and PD low on the pins
Vramp vramp 0 pwl(0 0 10u {vdd})
Vinp inp_s 0 sin(0 2m 1e6)
Vinn inn_s 0 sin(0 -2m 1e6)
Xramp vramp inp_s inn_s outp outn vcmi atb 0 vramp vramp vramp vramp vramp 0 0 0 0 fg_channel_bare

* The reference channel has the hints of fg_channel and gives the ac gain at code 31. Its
* supply is set to 0 V for the transient, so it costs the ramp nothing.
Vref vref 0 {vdd}
Vrefp refp_s 0 dc 0 ac 0.5
Vrefn refn_s 0 dc 0 ac -0.5
Xref vref refp_s refn_s refoutp refoutn refvcmi refatb 0 vref vref vref vref vref 0 0 0 0 fg_channel

.control
save outp outn inp_s inn_s refoutp refoutn xramp.x1.vmid xramp.x1.vc xramp.x1.vs

* read the reference gain from the hinted operating point
echo "solving the hinted operating point"
op
let cm_ref = (v(refoutp) + v(refoutn)) / 2
echo "reference output common mode $&cm_ref V"
ac lin 1 1e6 1e6
let ac_db = db(mag(v(refoutp) - v(refoutn)))
echo "reference gain at 1 MHz $&ac_db dB"
set reference = $curplot
setplot const
let ac_gain = {$reference}.ac_db

* ramp the supply from 0 V without hints
* Use Gear with a 5 ns step cap, as the other transient benches do.
echo "running the supply ramp"
alter vref dc = 0
option method=gear
tran 5n 16u 0 5n
let t_end = time[length(time) - 1]
if t_end lt 15.99e-6
  echo "supply ramp stopped at $&t_end s"
  quit 1
end

* fit the last three cycles
let cm = (v(outp) + v(outn)) / 2
meas tran cm_end avg cm from=13u to=16u
meas tran vmid_end avg v(xramp.x1.vmid) from=13u to=16u
meas tran vc_end avg v(xramp.x1.vc) from=13u to=16u
meas tran vs_end avg v(xramp.x1.vs) from=13u to=16u
let vout = v(outp) - v(outn)
let vin = v(inp_s) - v(inn_s)
let phase = 2 * pi * 1e6 * time
let out_sin = vout * sin(phase)
let out_cos = vout * cos(phase)
let in_sin = vin * sin(phase)
let in_cos = vin * cos(phase)
meas tran os integ out_sin from=13u to=16u
meas tran oc integ out_cos from=13u to=16u
meas tran is integ in_sin from=13u to=16u
meas tran ic integ in_cos from=13u to=16u
let gain_db = db(sqrt(os^2 + oc^2) / sqrt(is^2 + ic^2))
let reference_db = const.ac_gain
let error = abs(gain_db - reference_db)
echo "gain_db = $&gain_db"
echo "ac_gain_db = $&reference_db"
echo "gain_error_db = $&error"
.endc
