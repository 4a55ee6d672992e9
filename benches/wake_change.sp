* freqgain wake-up after a code change in power-down, codes 31 to 0 and 0 to 31
.include ../build/fg_analog_held.spice
.include common/channel.spice

Vdd vdd 0 {vdd}
Vinp inp_s 0 sin(0 5m 5e6)
Vinn inn_s 0 sin(0 -5m 5e6)
Vlow low 0 0

* start in power-down, power up at 1 us, then down from 4 us to 14 us and release
Vpd pdin 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd} 14u {vdd} 14.001u 0)

* move the code halfway through power-down, as between two transmit bursts
Vfall fall 0 pwl(0 {vdd} 9u {vdd} 9.001u 0)
Vrise rise 0 pwl(0 0 9u 0 9.001u {vdd})

* one channel a direction
Xdown vdd inp_s inn_s outp_down outn_down vcmi_down atb_down pdin fall fall fall fall fall low low low low fg_channel
Xup vdd inp_s inn_s outp_up outn_up vcmi_up atb_up pdin rise rise rise rise rise low low low low fg_channel

.control
* Use Gear integration, because trapezoidal steps ring at the power-down edges and stall at ff.
option method=gear
save outp_down outn_down outp_up outn_up
tran 4n 18u 0 4n
let vout_31_to_0 = v(outp_down) - v(outn_down)
let vout_0_to_31 = v(outp_up) - v(outn_up)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vout_31_to_0 vout_0_to_31
.endc
