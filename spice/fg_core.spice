* fg_core transconductor and loads
.subckt fg_core VDD VSS INP INN OUTP OUTN VC VS VMID VCP VCMI PD IBIAS G2EN G3EN

* control complements
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XG2IP G2ENB G2EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2IN G2ENB G2EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XG3IP G3ENB G3EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3IN G3ENB G3EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88

* connect the gate groups
* G1 sits on VC in every range. An off group has its gate cut from VC and held at VSS, so it
* carries no current and adds no gate load to VC.
XG2TN VC G2EN VG2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, on with VC up to 1.35 V at ss
XG2TP VC G2ENB VG2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n width for mobility
XG2OFF VG2 G2ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, min size
XG3TN VC G3EN VG3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, on with VC up to 1.35 V at ss
XG3TP VC G3ENB VG3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n width for mobility
XG3OFF VG3 G3ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, min size

* triode devices, P side
* A unit is three 4/0.5 devices in series, each of three 1.33 um fingers. It has a W/L of 8/3 on
* nine fingers of gate, so its threshold sigma is near 2.2 mV against 6.7 mV for one finger. Nine
* units give the 12/0.5 of the whole M1 at code 31. L matches M2 so that the thresholds cancel.
XM1P1A SNP VC M1P1B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49 $ G1, range A K1 a ninth of code 31
XM1P1B M1P1B VC M1P1C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P1C M1P1C VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P2A SNP VG2 M1P2B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49 $ G2, two units, range B K1 three ninths
XM1P2B M1P2B VG2 M1P2C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P2C M1P2C VG2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P3A SNP VG2 M1P3B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P3B M1P3B VG2 M1P3C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P3C M1P3C VG2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P4A SNP VG3 M1P4B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49 $ G3, six units
XM1P4B M1P4B VG3 M1P4C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P4C M1P4C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P5A SNP VG3 M1P5B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P5B M1P5B VG3 M1P5C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P5C M1P5C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P6A SNP VG3 M1P6B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P6B M1P6B VG3 M1P6C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P6C M1P6C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P7A SNP VG3 M1P7B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P7B M1P7B VG3 M1P7C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P7C M1P7C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P8A SNP VG3 M1P8B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P8B M1P8B VG3 M1P8C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P8C M1P8C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P9A SNP VG3 M1P9B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P9B M1P9B VG3 M1P9C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1P9C M1P9C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49

* triode devices, N side
XM1N1A SNN VC M1N1B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49 $ G1
XM1N1B M1N1B VC M1N1C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N1C M1N1C VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N2A SNN VG2 M1N2B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49 $ G2
XM1N2B M1N2B VG2 M1N2C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N2C M1N2C VG2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N3A SNN VG2 M1N3B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N3B M1N3B VG2 M1N3C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N3C M1N3C VG2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N4A SNN VG3 M1N4B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49 $ G3
XM1N4B M1N4B VG3 M1N4C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N4C M1N4C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N5A SNN VG3 M1N5B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N5B M1N5B VG3 M1N5C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N5C M1N5C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N6A SNN VG3 M1N6B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N6B M1N6B VG3 M1N6C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N6C M1N6C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N7A SNN VG3 M1N7B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N7B M1N7B VG3 M1N7C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N7C M1N7C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N8A SNN VG3 M1N8B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N8B M1N8B VG3 M1N8C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N8C M1N8C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N9A SNN VG3 M1N9B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N9B M1N9B VG3 M1N9C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1N9C M1N9C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49

* followers in isolated p-wells, body on source
XM2P OUTN INP SNP SNP sky130_fd_pr__nfet_01v8_lvt w=144 l=0.5 nf=12 ad=20.88 as=24.36 pd=146.9 ps=171.4 $ gm/ID 19 at 0.3 mA for Af near 0.7
XM2N OUTP INN SNN SNN sky130_fd_pr__nfet_01v8_lvt w=144 l=0.5 nf=12 ad=20.88 as=24.36 pd=146.9 ps=171.4 $ gm/ID 19 at 0.3 mA for Af near 0.7
* Magic extracts each p-well to deep n-well junction as an area capacitance to VDD, not as a diode,
* so the schematic carries no junction and the extracted netlist carries the capacitance.

* current floor at the follower sources
* In ranges A and B the floor keeps each follower conducting when its source swings down toward
* VSS. It mirrors the string's diode at 0.04 uA/um, deep in weak inversion, so it stays saturated
* down to about 50 mV at ff. Its gates stay on IBIAS, and a switch in each drain opens it in range C,
* so code 31 draws what it drew without the floor and a range change does not pull charge from the
* string's bias.
XFLSP SNP G3ENB FLP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.5 kohm, 2.5 mV at 5 uA
XFLSN SNN G3ENB FLN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.5 kohm, 2.5 mV at 5 uA
XFLP FLP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3 $ half the string diode, 5 uA, VDSAT 44 mV at tt
XFLN FLN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3 $ half the string diode, 5 uA, VDSAT 44 mV at tt

* PMOS current-source loads
XMLP OUTP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ VDSAT near 0.5 V at ff, 85 C, saturated with 0.85 V across it at 1.71 V
XMLN OUTN VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ VDSAT near 0.5 V at ff, 85 C, saturated with 0.85 V across it at 1.71 V

* load replica, a sixth of one branch
* The replica sets the load current at every code and in every range, so fg_cmfb only trims the
* mismatch. It holds a sixth of each gate group on the same gate nets and a sixth of the floor.
* XSWL opens it in power-down, because VC stays held and the input common mode may stay up.
* Each group is a series stack of M1's own 1.33 um fingers, so narrow-width shifts cancel.
XM1R1A SNL VC M1R1B VSS sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.5 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24 $ G1 over 6: six fingers in series
XM1R1B M1R1B VC M1R1C VSS sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.5 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24
XM1R1C M1R1C VC M1R1D VSS sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.5 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24
XM1R1D M1R1D VC M1R1E VSS sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.5 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24
XM1R1E M1R1E VC M1R1F VSS sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.5 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24
XM1R1F M1R1F VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.5 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24
XM1R2A SNL VG2 M1R2B VSS sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.5 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24 $ G2 over 6: three fingers in series
XM1R2B M1R2B VG2 M1R2C VSS sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.5 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24
XM1R2C M1R2C VG2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.5 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24
XM1R3A SNL VG3 M1R3B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49 $ G3 over 6: one unit of M1
XM1R3B M1R3B VG3 M1R3C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XM1R3C M1R3C VG3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3 ad=0.773 as=0.773 pd=6.49 ps=6.49
XFLSR SNL G3ENB FLR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same switch as the floor's
XFLR FLR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ floor over 6
XSWL VCP PDB DRL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ opens the replica in power-down, 14 mV at code 31
XM2R DRL VS SNL SNL sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ M2 over 6
XMLR VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ load over 6, same 10 um fingers

* load resistors, midpoint senses output common mode
XRLP OUTP VMID VSS sky130_fd_pr__res_high_po w=1.41 l=24.2 $ 5.8 kohm sets gain and a 28 MHz pole
XRLN OUTN VMID VSS sky130_fd_pr__res_high_po w=1.41 l=24.2 $ 5.8 kohm sets gain and a 28 MHz pole

* input common-mode sense
XRSP INP VS VSS sky130_fd_pr__res_high_po w=1.41 l=85 $ 20 kohm, negligible load on 50 ohm
XRSN INN VS VSS sky130_fd_pr__res_high_po w=1.41 l=85 $ 20 kohm, negligible load on 50 ohm

* follower replica for the input common mode
* In ranges A and B the branch current is a few times lower than at code 31, so the followers'
* sources would sit only about 0.13 V over VSS at code 11. XRRB lifts VCMI, and with it VS and the
* follower sources, by 50 mV in those ranges, and XSWRR shorts it in range C. VC - VS is unchanged.
XMR VCMI VCMI SNR SNR sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ M2 density at 0.3 mA, code 31
XRRB SNR SNRB VSS sky130_fd_pr__res_high_po w=1.41 l=21 $ about 5 kohm, 50 mV at 10 uA
XSWRR SNR G3EN SNRB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ about 40 ohm, 0.4 mV at 10 uA
XRR SNRB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=36.7 $ 8.7 kohm, 87 mV at 10 uA, so M1 runs at VSN near 90 mV at code 31
.ends
