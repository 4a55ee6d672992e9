* freqgain model, device noise at the working point
.include HEADER
.param vg1=0.8 vd1=0.1 vg2=0.5 vd2=0.8 vgl=1.0 vdl=0.9

* one unit of the triode device, three in series
Vg1 g1 0 dc {vg1} ac 1
Vd1 d1s 0 {vd1}
Vs1 d1s d1 0
XM1A d1 g1 m1b 0 DEVICE_M1
XM1B m1b g1 m1c 0 DEVICE_M1
XM1C m1c g1 0 0 DEVICE_M1
F1 0 n1 Vs1 1
R1 n1 0 1 noisy=0

* follower, body on source
Vg2 g2 0 dc {vg2} ac 1
Vd2 d2s 0 {vd2}
Vs2 d2s d2 0
XM2 d2 g2 0 0 DEVICE_M2
F2 0 n2 Vs2 1
R2 n2 0 1 noisy=0

* current-source load
Vdd vdd 0 {vdd}
Vgl gl 0 dc {vgl} ac 1
Vdl dls 0 {vdl}
Vsl dl dls 0
XML dl gl vdd vdd DEVICE_LOAD
F3 0 n3 Vsl 1
R3 n3 0 1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drain current noise of each device
noise v(n1) vg1 dec 10 1e3 1e8
setplot noise1
let triode = onoise_spectrum
wrdata noise_triode.txt triode
noise v(n2) vg2 dec 10 1e3 1e8
setplot noise3
let follower = onoise_spectrum
wrdata noise_follower.txt follower
noise v(n3) vgl dec 10 1e3 1e8
setplot noise5
let load = onoise_spectrum
wrdata noise_load.txt load
.endc
.end
