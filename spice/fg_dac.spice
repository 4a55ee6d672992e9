* fg_dac gain-control string and tap tree

* two-input tap selector, Y is B when S is high
.subckt fg_dac_mux A B Y S SN VDD VSS
XNA A SN Y VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt min L, on near 0.8 V at ss
XPA A S Y VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n width for mobility
XNB B S Y VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt min L, on near 0.8 V at ss
XPB B SN Y VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n width for mobility
.ends fg_dac_mux

.subckt fg_dac VDD VSS TOP VC TAP CODE0 CODE1 CODE2 CODE3 CODE4 IBIAS PD

* buffer the code bits
Xinv_code0 CODE0 VSS VSS VDD VDD bit0_n sky130_fd_sc_hd__inv_1
Xinv_bit0 bit0_n VSS VSS VDD VDD bit0 sky130_fd_sc_hd__inv_1
Xinv_code1 CODE1 VSS VSS VDD VDD bit1_n sky130_fd_sc_hd__inv_1
Xinv_bit1 bit1_n VSS VSS VDD VDD bit1 sky130_fd_sc_hd__inv_1
Xinv_code2 CODE2 VSS VSS VDD VDD bit2_n sky130_fd_sc_hd__inv_1
Xinv_bit2 bit2_n VSS VSS VDD VDD bit2 sky130_fd_sc_hd__inv_1
Xinv_code3 CODE3 VSS VSS VDD VDD bit3_n sky130_fd_sc_hd__inv_1
Xinv_bit3 bit3_n VSS VSS VDD VDD bit3 sky130_fd_sc_hd__inv_1
Xinv_code4 CODE4 VSS VSS VDD VDD bit4_n sky130_fd_sc_hd__inv_1
Xinv_bit4 bit4_n VSS VSS VDD VDD bit4 sky130_fd_sc_hd__inv_1
Xinv_pd PD VSS VSS VDD VDD pd_n sky130_fd_sc_hd__inv_1

* divide the string
* VC sits 750 ohm below TOP and every tap lies below VC. Tap k is held at VS, so VC - VS is
* 20 uA times the resistance from the VC node to tap k. That law comes from the core's measured gain
* against VC at tt, spaced for 0.8 dB a code. Code 0 sits only 2.4 mV above VS on a 0.8 um segment,
* so that the fast corner stays 1 dB under 0 dB with the driver's common mode 25 mV high. Lengths
* follow R = 72.8 ohm + 56.64 ohm/um * l, the res_high_po fit at w=5.73 and tt.
*        from     to     body  device                   width  length       $ R (ohm)  VC - VS (V)
Xseg_top TOP      vcnode VSS   sky130_fd_pr__res_high_po w=5.73 l=11.96    $   750.0
Xseg0    vcnode   tap0   VSS   sky130_fd_pr__res_high_po w=5.73 l=0.8      $    118.1  0.0024
Xseg1    tap0     tap1   VSS   sky130_fd_pr__res_high_po w=5.73 l=2.07     $    190.0  0.0062
Xseg2    tap1     tap2   VSS   sky130_fd_pr__res_high_po w=5.73 l=2.07     $    190.0  0.0100
Xseg3    tap2     tap3   VSS   sky130_fd_pr__res_high_po w=5.73 l=2.16     $    195.0  0.0139
Xseg4    tap3     tap4   VSS   sky130_fd_pr__res_high_po w=5.73 l=2.25     $    200.0  0.0179
Xseg5    tap4     tap5   VSS   sky130_fd_pr__res_high_po w=5.73 l=2.51     $    215.0  0.0222
Xseg6    tap5     tap6   VSS   sky130_fd_pr__res_high_po w=5.73 l=2.51     $    215.0  0.0265
Xseg7    tap6     tap7   VSS   sky130_fd_pr__res_high_po w=5.73 l=2.69     $    225.0  0.0310
Xseg8    tap7     tap8   VSS   sky130_fd_pr__res_high_po w=5.73 l=2.95     $    240.0  0.0358
Xseg9    tap8     tap9   VSS   sky130_fd_pr__res_high_po w=5.73 l=3.13     $    250.0  0.0408
Xseg10   tap9     tap10  VSS   sky130_fd_pr__res_high_po w=5.73 l=3.48     $    270.0  0.0462
Xseg11   tap10    tap11  VSS   sky130_fd_pr__res_high_po w=5.73 l=3.83     $    290.0  0.0520
Xseg12   tap11    tap12  VSS   sky130_fd_pr__res_high_po w=5.73 l=4.01     $    300.0  0.0580
Xseg13   tap12    tap13  VSS   sky130_fd_pr__res_high_po w=5.73 l=4.72     $    340.0  0.0648
Xseg14   tap13    tap14  VSS   sky130_fd_pr__res_high_po w=5.73 l=5.07     $    360.0  0.0720
Xseg15   tap14    tap15  VSS   sky130_fd_pr__res_high_po w=5.73 l=5.69     $    395.0  0.0799
Xseg16   tap15    tap16  VSS   sky130_fd_pr__res_high_po w=5.73 l=6.31     $    430.0  0.0885
Xseg17   tap16    tap17  VSS   sky130_fd_pr__res_high_po w=5.73 l=7.19     $    480.0  0.0981
Xseg18   tap17    tap18  VSS   sky130_fd_pr__res_high_po w=5.73 l=8.16     $    535.0  0.1088
Xseg19   tap18    tap19  VSS   sky130_fd_pr__res_high_po w=5.73 l=9.40     $    605.0  0.1209
Xseg20   tap19    tap20  VSS   sky130_fd_pr__res_high_po w=5.73 l=10.54    $    670.0  0.1343
Xseg21   tap20    tap21  VSS   sky130_fd_pr__res_high_po w=5.73 l=11.96    $    750.0  0.1493
Xseg22   tap21    tap22  VSS   sky130_fd_pr__res_high_po w=5.73 l=13.90    $    860.0  0.1665
Xseg23   tap22    tap23  VSS   sky130_fd_pr__res_high_po w=5.73 l=15.93    $    975.0  0.1860
Xseg24   tap23    tap24  VSS   sky130_fd_pr__res_high_po w=5.73 l=18.40    $   1115.0  0.2083
Xseg25   tap24    tap25  VSS   sky130_fd_pr__res_high_po w=5.73 l=21.40    $   1285.0  0.2340
Xseg26   tap25    tap26  VSS   sky130_fd_pr__res_high_po w=5.73 l=25.02    $   1490.0  0.2638
Xseg27   tap26    tap27  VSS   sky130_fd_pr__res_high_po w=5.73 l=29.26    $   1730.0  0.2984
Xseg28   tap27    tap28  VSS   sky130_fd_pr__res_high_po w=5.73 l=34.82    $   2045.0  0.3393
Xseg29   tap28    tap29  VSS   sky130_fd_pr__res_high_po w=5.73 l=41.62    $   2430.0  0.3879
Xseg30   tap29    tap30  VSS   sky130_fd_pr__res_high_po w=5.73 l=50.44    $   2930.0  0.4465
Xseg31   tap30    tap31  VSS   sky130_fd_pr__res_high_po w=5.73 l=62.19    $   3595.0  0.5184

* select the tap, CODE0 level first
Xmux1_0  tap0 tap1 branch1_0 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_1  tap2 tap3 branch1_1 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_2  tap4 tap5 branch1_2 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_3  tap6 tap7 branch1_3 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_4  tap8 tap9 branch1_4 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_5  tap10 tap11 branch1_5 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_6  tap12 tap13 branch1_6 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_7  tap14 tap15 branch1_7 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_8  tap16 tap17 branch1_8 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_9  tap18 tap19 branch1_9 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_10 tap20 tap21 branch1_10 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_11 tap22 tap23 branch1_11 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_12 tap24 tap25 branch1_12 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_13 tap26 tap27 branch1_13 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_14 tap28 tap29 branch1_14 bit0 bit0_n VDD VSS fg_dac_mux
Xmux1_15 tap30 tap31 branch1_15 bit0 bit0_n VDD VSS fg_dac_mux
Xmux2_0  branch1_0 branch1_1 branch2_0 bit1 bit1_n VDD VSS fg_dac_mux
Xmux2_1  branch1_2 branch1_3 branch2_1 bit1 bit1_n VDD VSS fg_dac_mux
Xmux2_2  branch1_4 branch1_5 branch2_2 bit1 bit1_n VDD VSS fg_dac_mux
Xmux2_3  branch1_6 branch1_7 branch2_3 bit1 bit1_n VDD VSS fg_dac_mux
Xmux2_4  branch1_8 branch1_9 branch2_4 bit1 bit1_n VDD VSS fg_dac_mux
Xmux2_5  branch1_10 branch1_11 branch2_5 bit1 bit1_n VDD VSS fg_dac_mux
Xmux2_6  branch1_12 branch1_13 branch2_6 bit1 bit1_n VDD VSS fg_dac_mux
Xmux2_7  branch1_14 branch1_15 branch2_7 bit1 bit1_n VDD VSS fg_dac_mux
Xmux3_0  branch2_0 branch2_1 branch3_0 bit2 bit2_n VDD VSS fg_dac_mux
Xmux3_1  branch2_2 branch2_3 branch3_1 bit2 bit2_n VDD VSS fg_dac_mux
Xmux3_2  branch2_4 branch2_5 branch3_2 bit2 bit2_n VDD VSS fg_dac_mux
Xmux3_3  branch2_6 branch2_7 branch3_3 bit2 bit2_n VDD VSS fg_dac_mux
Xmux4_0  branch3_0 branch3_1 branch4_0 bit3 bit3_n VDD VSS fg_dac_mux
Xmux4_1  branch3_2 branch3_3 branch4_1 bit3 bit3_n VDD VSS fg_dac_mux
Xmux5_0  branch4_0 branch4_1 TAP bit4 bit4_n VDD VSS fg_dac_mux

* sink the string current
* Each group of codes has its own sink at the bottom of its group, so the string below the tap
* drops at most 0.15 V and the sink stays saturated with VS down to 0.45 V. Only one sink is on.
Xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=2 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16  $ 10 uA, half a sink, L 2 for ro
Xsink0 tap15 sink_gate0 VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=2 nf=4 ad=16.24 as=16.24 pd=114.32 ps=114.32  $ 20 uA, VDSAT under 0.1 V at ff
Xsink1 tap23 sink_gate1 VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=2 nf=4 ad=16.24 as=16.24 pd=114.32 ps=114.32  $ 20 uA, VDSAT under 0.1 V at ff
Xsink2 tap27 sink_gate2 VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=2 nf=4 ad=16.24 as=16.24 pd=114.32 ps=114.32  $ 20 uA, VDSAT under 0.1 V at ff
Xsink3 tap31 sink_gate3 VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=2 nf=4 ad=16.24 as=16.24 pd=114.32 ps=114.32  $ 20 uA, VDSAT under 0.1 V at ff
Xbias_off IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, min size

* pick the sink of the code group
Xselect0 bit4 PD VSS VSS VDD VDD select0 sky130_fd_sc_hd__nor2_1
Xselect1 bit4_n bit3 PD VSS VSS VDD VDD select1 sky130_fd_sc_hd__nor3_1
Xselect2 bit4_n bit3_n bit2 PD VSS VSS VDD VDD select2 sky130_fd_sc_hd__nor4_1
Xselect3 bit4_n bit3_n bit2_n PD VSS VSS VDD VDD select3 sky130_fd_sc_hd__nor4_1
Xinv_select0 select0 VSS VSS VDD VDD select0_n sky130_fd_sc_hd__inv_1
Xinv_select1 select1 VSS VSS VDD VDD select1_n sky130_fd_sc_hd__inv_1
Xinv_select2 select2 VSS VSS VDD VDD select2_n sky130_fd_sc_hd__inv_1
Xinv_select3 select3 VSS VSS VDD VDD select3_n sky130_fd_sc_hd__inv_1
Xngate0 IBIAS select0 sink_gate0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt min L, gate line only
Xpgate0 IBIAS select0_n sink_gate0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x n width for mobility
Xgate_off0 sink_gate0 select0_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, min size
Xngate1 IBIAS select1 sink_gate1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt min L, gate line only
Xpgate1 IBIAS select1_n sink_gate1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x n width for mobility
Xgate_off1 sink_gate1 select1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, min size
Xngate2 IBIAS select2 sink_gate2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt min L, gate line only
Xpgate2 IBIAS select2_n sink_gate2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x n width for mobility
Xgate_off2 sink_gate2 select2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, min size
Xngate3 IBIAS select3 sink_gate3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt min L, gate line only
Xpgate3 IBIAS select3_n sink_gate3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x n width for mobility
Xgate_off3 sink_gate3 select3_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, min size

* time the release after wake
* The hold switch closes only after a 1 uA copy of IBIAS has pulled the timer node from VDD through
* the inverter threshold, about 0.75 us after release with the bias ramping in 0.5 us. VC then meets a
* string that already carries its current, so the held value is kept instead of following the ramp.
Xready_leg timer IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ IBIAS/10, matches diode L
Xtimer_reset timer pd_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, min size
Xtimer timer VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.39 pF, 0.75 us to threshold on the ramp
Xinv_timer timer VSS VSS VDD VDD ready sky130_fd_sc_hd__inv_1
Xinv_ready ready VSS VSS VDD VDD ready_n sky130_fd_sc_hd__inv_1

* isolate and hold VC
* The first switch opens on PD itself, before the buffer and the sink move the string.
Xnisolate vcnode pd_n hold_link VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt min L, on at 1.35 V
Xpisolate vcnode PD hold_link VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x n width for mobility
Xnhold hold_link ready VC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min area, least charge onto VC
Xphold hold_link ready_n VC VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x n width for mobility
Xhold1 VC VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23  $ half of 2.2 pF, 20x the M1 gates
Xhold2 VC VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23  $ other half, 30 um side limit

* The layout (layout/fg_dac.py) is simulated extracted, with its own wiring, so the schematic carries no
* wire estimates.

.ends fg_dac
