* freqgain output common-mode loop phase margin at codes 0, 16 and 31
.include common/loops.spice

* inject current on the driving side of the break
Iprobe 0 vcp_drive dc 0 ac 0

.control
set break = vbreak_cm
set node = vcp_drive
.endc
.include common/tian.spice
