* fg_core transconductor and loads
.subckt fg_core VDD VSS INP INN OUTP OUTN VC VS VMID VCP VCMI PD

* power-down complement
XINV PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1

* triode devices
XM1P SNP VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ K1 near 4 mA/V2, L matches M2
XM1N SNN VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ K1 near 4 mA/V2, L matches M2

* followers in isolated p-wells, body on source
XM2P OUTN INP SNP SNP sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=19.14 pd=137.7 ps=151.4 $ gm/ID 19 at 0.28 mA for Af near 0.7
XM2N OUTP INN SNN SNN sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=19.14 pd=137.7 ps=151.4 $ gm/ID 19 at 0.28 mA for Af near 0.7
XDWP SNP VDD sky130_fd_pr__diode_pw2nd_05v5 area=180 perim=54 $ p-well to deep n-well junction
XDWN SNN VDD sky130_fd_pr__diode_pw2nd_05v5 area=180 perim=54 $ p-well to deep n-well junction

* PMOS current-source loads
XMLP OUTP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=6 ad=7.54 as=10.15 pd=72.5 ps=84.6 $ gm/ID 4, lvt keeps VCP above the replica headroom
XMLN OUTN VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=6 ad=7.54 as=10.15 pd=72.5 ps=84.6 $ gm/ID 4, lvt keeps VCP above the replica headroom

* load replica, a tenth of one branch
* The replica sets the load current at every code, so fg_cmfb only trims the mismatch. XSWL opens
* it in power-down, because VC stays held and the input common mode may stay up.
XM1R SNL VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ M1 over 10
XSWL VCP PDB DRL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ opens the replica in power-down, 7 mV at code 31
XM2R DRL VS SNL SNL sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=14.6 ps=29.2 $ M2 over 10
XDWL SNL VDD sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=25 $ p-well to deep n-well junction
XMLR VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.5 l=2 nf=1 ad=1.6 as=1.6 pd=11.6 ps=11.6 $ load over 10.9, makes up the narrow M1R

* load resistors, midpoint senses output common mode
XRLP OUTP VMID VSS sky130_fd_pr__res_high_po w=1.41 l=33.5 $ 8 kohm sets gain and the 20 MHz pole
XRLN OUTN VMID VSS sky130_fd_pr__res_high_po w=1.41 l=33.5 $ 8 kohm sets gain and the 20 MHz pole

* input common-mode sense
XRSP INP VS VSS sky130_fd_pr__res_high_po w=1.41 l=85 $ 20 kohm, negligible load on 50 ohm
XRSN INN VS VSS sky130_fd_pr__res_high_po w=1.41 l=85 $ 20 kohm, negligible load on 50 ohm

* follower replica for the input common mode
XMR VCMI VCMI SNR SNR sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ M2 density at 0.24 mA, code 31
XRR SNR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm, 0.1 V at 10 uA
XDWR SNR VDD sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=25 $ p-well to deep n-well junction

* wire estimates
Cw_snp SNP VSS 5f
Cw_snn SNN VSS 5f
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
Cw_vcp VCP VSS 5f
Cw_vc VC VSS 10f
Cw_snl SNL VSS 2f
Cw_drl DRL VSS 1f
.ends
