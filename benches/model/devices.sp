* freqgain model, core devices alone
.include HEADER

* one unit of the triode device, three in series
Vg1 g1 0 0.8
Vd1 d1 0 0.1
XM1A d1 g1 m1b 0 DEVICE_M1
XM1B m1b g1 m1c 0 DEVICE_M1
XM1C m1c g1 0 0 DEVICE_M1

* follower at two drain voltages, body on source
Vg2 g2 0 0.5
Vd2 d2 0 {vdd / 2 - 0.1}
Vd2b d2b 0 {vdd / 2}
XM2 d2 g2 0 0 DEVICE_M2
XM2B d2b g2 0 0 DEVICE_M2

* current-source load at two drain voltages
Vdd vdd 0 {vdd}
Vgl gl 0 {vdd - 0.8}
Vdl dl 0 {vdd / 2}
Vdlb dlb 0 {vdd / 2 - 0.05}
XML dl gl vdd vdd DEVICE_LOAD
XMLB dlb gl vdd vdd DEVICE_LOAD

* load and sense resistors
Vrl rl 0 0.2
XRL rl 0 0 DEVICE_RL
Vrs rs 0 0.2
XRS rs 0 0 DEVICE_RS

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let load_resistance = -0.2 / i(vrl)
let sense_resistance = -0.2 / i(vrs)
echo "load_resistance = $&load_resistance"
echo "sense_resistance = $&sense_resistance"

* sweep the triode device over the codes' gate and source voltages
dc vg1 0.40 1.70 0.01 vd1 0.02 0.32 0.01
wrdata triode.txt v(g1) v(d1) i(vd1)

* sweep the follower
dc vg2 0.20 0.90 0.002
wrdata follower.txt v(g2) i(vd2) i(vd2b)

* sweep the load
dc vgl 0.40 1.60 0.002
wrdata load.txt v(gl) i(vdl) i(vdlb)
.endc
.end
