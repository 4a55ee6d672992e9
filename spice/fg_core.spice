* fg_core transconductor and loads
.subckt fg_core VDD VSS INP INN OUTP OUTN VC VS VMID VCP VCMI PD

* power-down complement
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88

* triode devices
XM1P SNP VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ gds1 3.4 mS at code 31 with VSN near 90 mV, L matches M2, 2 um fingers as M1R
XM1N SNN VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ gds1 3.4 mS at code 31 with VSN near 90 mV, L matches M2, 2 um fingers as M1R

* followers in isolated p-wells, body on source
XM2P OUTN INP SNP SNP sky130_fd_pr__nfet_01v8_lvt w=144 l=0.5 nf=12 ad=20.88 as=24.36 pd=146.9 ps=171.4 $ gm/ID 19 at 0.3 mA for Af near 0.7
XM2N OUTP INN SNN SNN sky130_fd_pr__nfet_01v8_lvt w=144 l=0.5 nf=12 ad=20.88 as=24.36 pd=146.9 ps=171.4 $ gm/ID 19 at 0.3 mA for Af near 0.7
* Magic extracts each p-well to deep n-well junction as an area capacitance to VDD, not as a diode,
* so the schematic carries no junction and the extracted netlist carries the capacitance.

* PMOS current-source loads
XMLP OUTP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ VDSAT near 0.5 V at ff, 85 C, saturated with 0.85 V across it at 1.71 V
XMLN OUTN VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ VDSAT near 0.5 V at ff, 85 C, saturated with 0.85 V across it at 1.71 V

* load replica, a sixth of one branch
* The replica sets the load current at every code, so fg_cmfb only trims the mismatch. XSWL opens
* it in power-down, because VC stays held and the input common mode may stay up.
* Two pairs of M1 fingers in series give one finger's current from four times its gate area, which
* halves the replica's threshold mismatch against M1 at the low codes.
XM1RT SNL VC RMID VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ M1 fingers, so narrow-width shifts cancel
XM1RB RMID VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lower half of the stack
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
XMR VCMI VCMI SNR SNR sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ M2 density at 0.3 mA, code 31
XRR SNR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=36.7 $ 8.7 kohm, 87 mV at 10 uA, so M1 runs at VSN near 90 mV
.ends
