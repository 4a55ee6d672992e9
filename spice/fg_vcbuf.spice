* fg_vcbuf VC string buffer
.subckt fg_vcbuf VDD VSS VS TAP TOP IBIAS PD

* invert PD
Xinv_pd PD VSS VSS VDD VDD pd_n sky130_fd_sc_hd__inv_1

* mirror the bias
Xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 10 uA, gm/ID 15
Xmirror pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half the diode, 5 uA
Xpdiode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA, gm/ID 12
Xtail tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2x pdiode, 10 uA
Xsource TOP pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ 8x pdiode, 40 uA, VSD 0.26 V at 1.45 V

* compare VS with TAP
Xin_vs stage1 VS tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=6.96 pd=45.16 ps=53.36  $ lvt, body at tail, for VS 0.8 V at 1.71 V, 40 um2 for 3 mV offset
Xin_tap stage1_mirror TAP tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=6.96 pd=45.16 ps=53.36  $ matches Xin_vs
Xload_in stage1_mirror stage1_mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 5 uA, lvt so the pair keeps VSD at ff, VS 0.45 V
Xload_out stage1 stage1_mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches Xload_in

* drive TOP and compensate
Xdrive TOP stage1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32  $ 4x Xload_out, 20 uA
Xcomp1 zero TOP sky130_fd_pr__cap_mim_m3_1 w=23 l=23  $ a third of 3.3 pF, since the wide input pair loads the tap tree
Xcomp2 zero TOP sky130_fd_pr__cap_mim_m3_1 w=23 l=23  $ 30 um side limit
Xcomp3 zero TOP sky130_fd_pr__cap_mim_m3_1 w=23 l=23  $ 30 um side limit
Xzero stage1 zero VSS sky130_fd_pr__res_high_po w=1.41 l=20  $ about 5 kohm, zero near the output pole

* switch off in power-down
* Both output devices are turned off rather than clamped, so TOP floats in power-down.
Xbias_off IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, min size
Xpbias_off pbias pd_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, min size
Xstage1_off stage1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, min size

.ends fg_vcbuf
