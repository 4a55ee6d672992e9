* freqgain code step across a range boundary while amplifying a 1 MHz tone, decoder on transistors
.include ../spice/fg_analog.spice
.include common/channel.spice
.param first=9
.param amp=100m

* Step from code first at 2 us, up three codes from 9 and 20 and down three from 23. The highest
* bit that moves arrives 1 ns after the others: bit 2 from 9 to 12, bit 1 from 20 to 23 and back.
.param late = {first == 9 ? 2 : 1}
.param last = {first == 23 ? 20 : first + 3}
.param t_step=2u
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}
.func edge(index) {t_step + (index == late ? 1n : 0)}
Vc0 codein0 0 pwl(0 {vdd * bit(first, 0)} {edge(0)} {vdd * bit(first, 0)} {edge(0) + 100p} {vdd * bit(last, 0)})
Vc1 codein1 0 pwl(0 {vdd * bit(first, 1)} {edge(1)} {vdd * bit(first, 1)} {edge(1) + 100p} {vdd * bit(last, 1)})
Vc2 codein2 0 pwl(0 {vdd * bit(first, 2)} {edge(2)} {vdd * bit(first, 2)} {edge(2) + 100p} {vdd * bit(last, 2)})
Vc3 codein3 0 pwl(0 {vdd * bit(first, 3)} {edge(3)} {vdd * bit(first, 3)} {edge(3) + 100p} {vdd * bit(last, 3)})
Vc4 codein4 0 pwl(0 {vdd * bit(first, 4)} {edge(4)} {vdd * bit(first, 4)} {edge(4) + 100p} {vdd * bit(last, 4)})
Ve0 enin0 0 0
Ve1 enin1 0 0
Ve2 enin2 0 0
Ve3 enin3 0 0

Vdd vdd 0 {vdd}
Vinp inp_s 0 sin(0 {amp / 4} 1e6)
Vinn inn_s 0 sin(0 {-amp / 4} 1e6)
Vpd pdin 0 0
X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel

* The decoder's delay lines need the tighter truncation tolerance of its own deck, which keeps the
* flag's edges within tens of picoseconds.
.option trtol=1

.control
set num_threads=1
save outp outn inp_s inn_s
tran 2n 4.5u 0 5n
let vout = v(outp) - v(outn)
let vin = v(inp_s) - v(inn_s)
let vocm = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata range_step.txt vout vin vocm
.endc
