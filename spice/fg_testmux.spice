* fg_testmux analog test bus

* NMOS-input buffer, FB is the inverting input
.subckt fg_testmux_nbuf VDD VSS IN FB OUT IMON EN ENB

* bias the nmos buffer
XSNT NTG EN IMON VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes the monitor gate to the tail
XSNC NTG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the tail off
XNT TN NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ twice XMD, 20 uA to slew the bus

* compare and drive
XN1 DN IN TN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset against gate charge
XN2 OUT FB TN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XN1
XN3 DN DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2 $ large area for offset, lvt keeps DN high enough for VC near 1.3 V
XN4 OUT DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2 $ matches XN3
XNU DN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror off
.ends fg_testmux_nbuf

* PMOS-input buffer, FB is the inverting input
.subckt fg_testmux_pbuf VDD VSS IN FB OUT IMON EN ENB

* bias the pmos buffer
XPB PBD IMON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XMD, 5 uA
XSPB PTG EN PBD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the branch when idle
XPD PTG PTG VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=2 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ gm/ID 10, takes 5 uA from XPB
XPU PTG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the tail off
XPT TP PTG VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=2 nf=4 ad=10.44 as=10.44 pd=20.32 ps=20.32 $ four times XPD, 20 uA to slew the bus

* compare and drive
XP1 DP IN TP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate charge, since the pmos pair sees the larger kickback
XP2 OUT FB TP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XP1
XP3 DP DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ large area for offset, weak inversion for a low diode voltage
XP4 OUT DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XP3
XPL DP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror off
.ends fg_testmux_pbuf

.subckt fg_testmux VDD VSS ATB VC VS VMID IMON EN0 EN1 EN2 EN3 BUFO FB

* load the bias monitor
XMD IMON IMON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.65 V at 10 uA, inside the pmos buffer range

* complement the selects
Xinv0 EN0 VSS VSS VDD VDD EN0B sky130_fd_sc_hd__inv_1
Xinv1 EN1 VSS VSS VDD VDD EN1B sky130_fd_sc_hd__inv_1
Xinv2 EN2 VSS VSS VDD VDD EN2B sky130_fd_sc_hd__inv_1
Xinv3 EN3 VSS VSS VDD VDD EN3B sky130_fd_sc_hd__inv_1

* enable each buffer
Xnorn EN0 EN2 VSS VSS VDD VDD ENNB sky130_fd_sc_hd__nor2_1
Xinvn ENNB VSS VSS VDD VDD ENN sky130_fd_sc_hd__inv_1
Xnorp EN1 EN3 VSS VSS VDD VDD ENPB sky130_fd_sc_hd__nor2_1
Xinvp ENPB VSS VSS VDD VDD ENP sky130_fd_sc_hd__inv_1

* pass VC and VMID
XTN0 VC EN0 INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so that mid-rail nodes still pass at ss
XTP0 VC EN0B INN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the upper VC range
XTN2 VMID EN2 INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTN0
XTP2 VMID EN2B INN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTP0

* pass VS and the monitor
XTN1 VS EN1 INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTN0
XTP1 VS EN1B INP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTP0
XTN3 IMON EN3 INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTN0
XTP3 IMON EN3B INP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTP0

* buffer VC and VMID
* Each buffer follows only once the level above joins FB to BUFO, so that a bench can open the loop at the ports.
XNBUF VDD VSS INN FB BUFO IMON ENN ENNB fg_testmux_nbuf

* buffer VS and the monitor
XPBUF VDD VSS INP FB BUFO IMON ENP ENPB fg_testmux_pbuf

* isolate the bus
XCB1 BUFO VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 10 pF in six units slows BUFO when a charged bus lands, so input-pair kickback stays under 1 mV
XCB2 BUFO VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 30 um side limit
XCB3 BUFO VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 30 um side limit
XCB4 BUFO VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 30 um side limit
XCB5 BUFO VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 30 um side limit
XCB6 BUFO VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 30 um side limit
XRI BUFO ATB VSS sky130_fd_pr__res_high_po w=0.69 l=74 $ about 35 kohm, isolates the tester load
.ends
