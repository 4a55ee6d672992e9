* freqgain gain at codes 31 and 0 and 1 MHz, for the rows held at the supply and common-mode edges
* The ac bench gives the same two figures among its 32 codes; this deck runs only the two, so that
* the twelve edge runs cost two operating points each instead of 32.
.include ../spice/fg_analog.spice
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
save outp outn

* keep results in the const plot, which every analysis can reach
setplot const
let gain_max = 0

* code 31, as the pins start
op
ac lin 1 1e6 1e6
let const.gain_max = db(mag(v(outp) - v(outn)))
echo "code 31 gain $&const.gain_max dB"

* code 0, set on the pins with alter, which keeps the parsed circuit
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
op
ac lin 1 1e6 1e6
let gain_min = db(mag(v(outp) - v(outn)))
echo "code 0 gain $&gain_min dB"

echo "gain_max_db = $&const.gain_max"
echo "gain_min_db = $&gain_min"
.endc
