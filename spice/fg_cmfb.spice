* fg_cmfb output common-mode loop
.subckt fg_cmfb VDD VSS VMID VCP IBIAS PD

* power-down complements
XINV PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1

* reference VDD/2, open in power-down
XRT VDD VOCM VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ 90 kohm, 10 uA divider
XRB VOCM RBOT VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ 90 kohm, 10 uA divider
XSWR RBOT PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 50 ohm on

* bias input and tails
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode
XSWB IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds mirrors off in power-down
XMTA SA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 6 uA tail
XMTB SB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 6 uA tail

* degenerated input pair
* The 36 kohm between the sources sets gm near 20 uS, which keeps the loop crossover near 3 MHz.
XMA DA VMID SA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ gm/ID 25, weak inversion, 16 um2 for offset
XMB2 DB VOCM SB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ matches XMA
XRD SA SB VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ 36 kohm degeneration

* PMOS diodes and mirrors
XMPA DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ 6 uA diode
XMPB DB DB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ 6 uA diode
XMPO VCP DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ pushes into VCP as VMID rises
XMPM DN DB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ copy of the other side
XMND DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS diode
XMNO VCP DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls from VCP

* common-mode start-up
* With VMID far below its range the tails starve and the loop cannot pull VCP down, which leaves a
* state with the outputs near VSS. While VMID is under about 0.45 V, XMSU pulls VCP down instead.
XDP SX PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 0.2 uA while VMID is high
XDS SX VMID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector, trips near 0.45 V
XDN SX PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the detector off in power-down
XMSU VCP SX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the load gates on

* power-down clamps
XSWP VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loads off
XSWA DA PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror off
XSWM DB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror off

* common-mode capacitance at the load midpoint
* VMID is an AC ground for the differential signal, so this slows only the common-mode plant.
* Gate capacitors in inversion give 20 pF in a quarter of the MIM area.
XCM1 VSS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ 2.5 pF
XCM2 VSS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ 2.5 pF
XCM3 VSS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ 2.5 pF
XCM4 VSS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ 2.5 pF
XCM5 VSS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ 2.5 pF
XCM6 VSS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ 2.5 pF
XCM7 VSS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ 2.5 pF
XCM8 VSS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ 2.5 pF

.ends
