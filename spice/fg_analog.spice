* fg_analog the analog blocks wired together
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

* range enables, G2EN from code 11 and G3EN from code 22
XR2A CODE1 CODE0 CODE2 VSS VSS VDD VDD R2LOW sky130_fd_sc_hd__a21o_1
XR2B R2LOW CODE3 VSS VSS VDD VDD R2MID sky130_fd_sc_hd__and2_1
XR2C R2MID CODE4 VSS VSS VDD VDD G2EN sky130_fd_sc_hd__or2_1
XR3A CODE2 CODE1 CODE3 VSS VSS VDD VDD R3LOW sky130_fd_sc_hd__a21o_1
XR3B R3LOW CODE4 VSS VSS VDD VDD G3EN sky130_fd_sc_hd__and2_1

* blocks
XBIAS VDD VSS PD IDAC ICMFB IVCBUF VCMI IMON fg_bias
XCORE VDD VSS INP INN OUTP OUTN VC VS VMID VCP VCMI PD IDAC G2EN G3EN fg_core
XCMFB VDD VSS VMID VCP ICMFB PD fg_cmfb
XDAC VDD VSS TOP VC TAP CODE0 CODE1 CODE2 CODE3 CODE4 IDAC PD fg_dac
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
