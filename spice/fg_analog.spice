* fg_analog the analog blocks wired together
.include ../build/fg_decoder_hd.spice

.subckt fg_analog VDD VSS INP INN OUTP OUTN VCMI ATB PDIN CODEIN0 CODEIN1 CODEIN2 CODEIN3 CODEIN4 ENIN0 ENIN1 ENIN2 ENIN3

* logic input buffers
XBPD PDIN VSS VSS VDD VDD PD sky130_fd_sc_hd__buf_2
XBC0 CODEIN0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
XBC1 CODEIN1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
XBC2 CODEIN2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
XBC3 CODEIN3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
XBC4 CODEIN4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
XBE0 ENIN0 VSS VSS VDD VDD EN0 sky130_fd_sc_hd__buf_2
XBE1 ENIN1 VSS VSS VDD VDD EN1 sky130_fd_sc_hd__buf_2
XBE2 ENIN2 VSS VSS VDD VDD EN2 sky130_fd_sc_hd__buf_2
XBE3 ENIN3 VSS VSS VDD VDD EN3 sky130_fd_sc_hd__buf_2

* range decoder
* It holds the tap select, G2EN and G3EN while any code bit moves, so a skewed code word never passes
* through a far range on its way to the new one.
XDEC CODE4 CODE3 CODE2 CODE1 CODE0 SEL4 SEL3 SEL2 SEL1 SEL0 G2EN G3EN VDD VSS fg_decoder_hd

* blocks
XBIAS VDD VSS PD IDAC ICMFB IVCBUF VCMI IMON fg_bias
XCORE VDD VSS INP INN OUTP OUTN VC VS VMID VCP VCMI PD IDAC G2EN G3EN fg_core
XCMFB VDD VSS VMID VCP ICMFB PD fg_cmfb
XDAC VDD VSS TOP VC TAP SEL0 SEL1 SEL2 SEL3 SEL4 IDAC PD fg_dac
XVCBUF VDD VSS VS TAP TOP IVCBUF PD fg_vcbuf
XTMUX VDD VSS ATB VC VS VMID IMON EN0 EN1 EN2 EN3 TBUF TBUF fg_testmux

* wire estimates between blocks
Cw_vc VC VSS 20f
Cw_vs VS VSS 20f
Cw_top TOP VSS 10f
Cw_tap TAP VSS 10f
Cw_vmid VMID VSS 20f
Cw_vcp VCP VSS 20f
Cw_bias IDAC VSS 10f
.ends
