* fg_bias constant-gm reference
.subckt fg_bias VDD VSS PD IDAC ICMFB IVCBUF IVCMI IMON

* invert power-down
Xinv PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1

* set the core current
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 42 um2 against threshold mismatch, lvt to track the core K
XMN2 PG NG NS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=6 nf=4 ad=8.12 as=8.12 pd=30.32 ps=30.32 $ four unit fingers, K = 4
XRB NS VSS VSS sky130_fd_pr__res_high_po w=2.82 l=97.8 $ about 11.4 kohm, twice the width against sheet mismatch, trimmed for 10.4 uA at tt

* mirror the core
XMP1 NG PG SP1 VDD sky130_fd_pr__pfet_01v8 w=16 l=3 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2 $ gm/ID 8, L 3 for ro
XMP2 PG PG SP2 VDD sky130_fd_pr__pfet_01v8 w=16 l=3 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2 $ matches MP1

* source the outputs
XMO1 IDAC PG SO1 VDD sky130_fd_pr__pfet_01v8 w=16 l=3 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2 $ unit copy of MP2
XMO2 ICMFB PG SO2 VDD sky130_fd_pr__pfet_01v8 w=16 l=3 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2 $ unit copy of MP2
XMO3 IVCBUF PG SO3 VDD sky130_fd_pr__pfet_01v8 w=16 l=3 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2 $ unit copy of MP2
XMO4 IVCMI PG SO4 VDD sky130_fd_pr__pfet_01v8 w=16 l=3 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2 $ unit copy of MP2
XMO5 IMON PG SO5 VDD sky130_fd_pr__pfet_01v8 w=16 l=3 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2 $ unit copy of MP2

* degenerate the mirrors
* 145 mV across each source resistor cuts the current error of a threshold offset by about 2.2 times
* for no added gate capacitance on PG, which would slow the start-up.
XRP1 VDD SP1 VSS sky130_fd_pr__res_high_po w=1.41 l=60 $ about 14.5 kohm
XRP2 VDD SP2 VSS sky130_fd_pr__res_high_po w=1.41 l=60
XRO1 VDD SO1 VSS sky130_fd_pr__res_high_po w=1.41 l=60
XRO2 VDD SO2 VSS sky130_fd_pr__res_high_po w=1.41 l=60
XRO3 VDD SO3 VSS sky130_fd_pr__res_high_po w=1.41 l=60
XRO4 VDD SO4 VSS sky130_fd_pr__res_high_po w=1.41 l=60
XRO5 VDD SO5 VSS sky130_fd_pr__res_high_po w=1.41 l=60

* clamp in power-down
XMPD PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum L, off in normal use
XMND NG PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum L, off in normal use

* kick the core awake
* The weak pull-up keeps X high whenever the core is off, so the zero-current state is not a DC
* solution. Once NG rises, XMNX holds X low and only the 0.2 uA of the pull-up flows.
XCS VDD X sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ lifts X during a supply ramp
XMPX X PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ presets X high in power-down
XMPW X VSS WEAK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 0.2 uA, with XMPW2
XMPW2 WEAK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half of the weak pull-up
XMNX X NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears X once the core conducts
XMS1 PG X KICK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L limits the kick current
XMSS KICK PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ blocks the kick in power-down
.ends
