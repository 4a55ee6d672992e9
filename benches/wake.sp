* freqgain wake-up from power-down at codes 0, 16 and 31
.include ../build/fg_analog_held.spice
.include common/channel.spice

Vdd vdd 0 {vdd}
Vinp inp_s 0 sin(0 5m 5e6)
Vinn inn_s 0 sin(0 -5m 5e6)
Vhigh high 0 {vdd}
Vlow low 0 0

* start in power-down, where the operating point is simple, power up at 1 us, then down from 4 us
* to 14 us and release
Vpd pdin 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd} 14u {vdd} 14.001u 0)

* one channel a code
Xcode0 vdd inp_s inn_s outp0 outn0 vcmi0 atb0 pdin low low low low low low low low low fg_channel
Xcode16 vdd inp_s inn_s outp16 outn16 vcmi16 atb16 pdin low low low low high low low low low fg_channel
Xcode31 vdd inp_s inn_s outp31 outn31 vcmi31 atb31 pdin high high high high high low low low low fg_channel

.control
* Use Gear integration, because trapezoidal steps ring at the power-down edges and stall at ff.
option method=gear
save outp0 outn0 outp16 outn16 outp31 outn31
tran 4n 18u 0 4n
let vout0 = v(outp0) - v(outn0)
let vout16 = v(outp16) - v(outn16)
let vout31 = v(outp31) - v(outn31)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vout0 vout16 vout31
.endc
