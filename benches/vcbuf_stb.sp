* freqgain VC buffer loop phase margin at codes 0, 16 and 31
.include common/loops.spice

* inject current on the driving side of the break
Iprobe 0 tap dc 0 ac 0

.control
set break = vbreak_vc
set node = tap
.endc
.include common/tian.spice
