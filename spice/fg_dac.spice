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
* VC sits 750 ohm below TOP and every tap lies below VC. The selected tap is held at VS, so VC - VS
* is 20 uA times the resistance from the VC node to it. Each of the three gain ranges (codes 0 to 10
* on G1, 11 to 21 on G1 and G2, 22 to 31 on all nine units) has its own taps, set from the core's
* gain against VC - VS measured in that range at tt, so the taps of the three ranges interleave
* along the string. The taps are numbered in string order, so VC - VS rises with the tap select,
* and fg_decoder maps each code to its tap (last column). Steps are 0.81 dB inside a range and
* 1.65 and 1.6 dB across the two boundaries at tt. The bottom of a range falls further than the top
* of the range below at ss with the driver 25 mV low, and these steps keep 0.55 dB there.
* Where two taps of different ranges fall closer than the shortest segment (0.8 um, 2.4 mV), the
* lower one takes that segment. Lengths follow R = 72.8 ohm + 56.64 ohm/um * l, the res_high_po fit
* at w=5.73 and tt.
*        from     to     body  device                   width  length       $ R (ohm)  VC - VS (V)  code
Xseg_top TOP      vcnode VSS   sky130_fd_pr__res_high_po w=5.73 l=11.96    $   750.0
Xseg0    vcnode   tap0   VSS   sky130_fd_pr__res_high_po w=5.73 l=158.08   $    9026.5  0.1805   11
Xseg1    tap0     tap1   VSS   sky130_fd_pr__res_high_po w=5.73 l=0.80     $      118.1  0.1829   22
Xseg2    tap1     tap2   VSS   sky130_fd_pr__res_high_po w=5.73 l=9.21     $      594.5  0.1948   12
Xseg3    tap2     tap3   VSS   sky130_fd_pr__res_high_po w=5.73 l=3.19     $      253.5  0.1998   23
Xseg4    tap3     tap4   VSS   sky130_fd_pr__res_high_po w=5.73 l=5.82     $      402.4  0.2079   0
Xseg5    tap4     tap5   VSS   sky130_fd_pr__res_high_po w=5.73 l=0.80     $      118.1  0.2103   13
Xseg6    tap5     tap6   VSS   sky130_fd_pr__res_high_po w=5.73 l=7.73     $      510.6  0.2205   1
Xseg7    tap6     tap7   VSS   sky130_fd_pr__res_high_po w=5.73 l=0.80     $      118.1  0.2228   24
Xseg8    tap7     tap8   VSS   sky130_fd_pr__res_high_po w=5.73 l=2.36     $      206.5  0.2270   14
Xseg9    tap8     tap9   VSS   sky130_fd_pr__res_high_po w=5.73 l=5.19     $      366.8  0.2343   2
Xseg10   tap9     tap10  VSS   sky130_fd_pr__res_high_po w=5.73 l=8.85     $      574.1  0.2458   15
Xseg11   tap10    tap11  VSS   sky130_fd_pr__res_high_po w=5.73 l=0.80     $      118.1  0.2481   25
Xseg12   tap11    tap12  VSS   sky130_fd_pr__res_high_po w=5.73 l=0.80     $      118.1  0.2505   3
Xseg13   tap12    tap13  VSS   sky130_fd_pr__res_high_po w=5.73 l=10.73    $      680.5  0.2641   4
Xseg14   tap13    tap14  VSS   sky130_fd_pr__res_high_po w=5.73 l=0.80     $      118.1  0.2665   16
Xseg15   tap14    tap15  VSS   sky130_fd_pr__res_high_po w=5.73 l=5.77     $      399.6  0.2745   26
Xseg16   tap15    tap16  VSS   sky130_fd_pr__res_high_po w=5.73 l=7.49     $      497.0  0.2844   5
Xseg17   tap16    tap17  VSS   sky130_fd_pr__res_high_po w=5.73 l=3.82     $      289.2  0.2902   17
Xseg18   tap17    tap18  VSS   sky130_fd_pr__res_high_po w=5.73 l=11.47    $      722.5  0.3046   6
Xseg19   tap18    tap19  VSS   sky130_fd_pr__res_high_po w=5.73 l=0.80     $      118.1  0.3070   27
Xseg20   tap19    tap20  VSS   sky130_fd_pr__res_high_po w=5.73 l=7.23     $      482.3  0.3167   18
Xseg21   tap20    tap21  VSS   sky130_fd_pr__res_high_po w=5.73 l=7.85     $      517.4  0.3270   7
Xseg22   tap21    tap22  VSS   sky130_fd_pr__res_high_po w=5.73 l=14.53    $      895.8  0.3449   28
Xseg23   tap22    tap23  VSS   sky130_fd_pr__res_high_po w=5.73 l=0.80     $      118.1  0.3473   19
Xseg24   tap23    tap24  VSS   sky130_fd_pr__res_high_po w=5.73 l=2.76     $      229.1  0.3519   8
Xseg25   tap24    tap25  VSS   sky130_fd_pr__res_high_po w=5.73 l=23.12    $    1382.3  0.3795   9
Xseg26   tap25    tap26  VSS   sky130_fd_pr__res_high_po w=5.73 l=0.80     $      118.1  0.3819   20
Xseg27   tap26    tap27  VSS   sky130_fd_pr__res_high_po w=5.73 l=5.72     $      396.8  0.3898   29
Xseg28   tap27    tap28  VSS   sky130_fd_pr__res_high_po w=5.73 l=16.85    $    1027.2  0.4104   10
Xseg29   tap28    tap29  VSS   sky130_fd_pr__res_high_po w=5.73 l=5.79     $      400.7  0.4184   21
Xseg30   tap29    tap30  VSS   sky130_fd_pr__res_high_po w=5.73 l=21.07    $    1266.2  0.4437   30
Xseg31   tap30    tap31  VSS   sky130_fd_pr__res_high_po w=5.73 l=56.46    $    3270.7  0.5091   31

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
* One sink at the bottom of the string serves every tap. With the shallowest tap selected it sits
* about 0.37 V under VS, so the diode and the sink run deep in weak inversion (0.042 uA/um), where they stay saturated down to about 50 mV.
Xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=1 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.0  $ 10 uA, VDSAT 44 mV at tt, also the core's floor
Xsink tap31 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=1 nf=24 ad=69.6 as=75.4 pd=486.96 ps=527.5  $ 20 uA, twice the diode
Xbias_off IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, min size

* time the release after wake
* The hold switch closes only after a 1 uA copy of IBIAS has pulled the timer node from VDD through
* the inverter threshold, about 0.75 us after release with the bias ramping in 0.5 us. VC then meets a
* string that already carries its current, so the held value is kept instead of following the ramp.
Xready_leg timer IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ IBIAS/10, matches diode L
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
