* freqgain channel with its driver and loads

* The driving stage is an ideal bench element. Its output common mode follows VCMI through
* a 20 ns lag, and VCMI carries 2 pF, the interface limits stated in the datasheet. cm_offset is
* the driver's common-mode error, at most 25 mV either way.
.param cm_offset=0
.subckt fg_channel_bare vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3
Cvcmi vcmi 0 2p
Elag lagin 0 vcmi 0 1
Rlag lagin cmlag 1k
Clag cmlag 0 20p
Ecm cmfollow 0 cmlag 0 1
Vcmo cm cmfollow {cm_offset}
Einp inp_d cm inp_s 0 1
Einn inn_d cm inn_s 0 1
Rsp inp_d inp 50
Rsn inn_d inn 50
Clp outp 0 1p
Cln outn 0 1p
Catb atb 0 50p
X1 vdd 0 inp inn outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_analog
.ends

* channel with node hints
* Start the operating point near the working point. Without these hints Newton falls into a
* state where the bias and the loops have no valid start and the point fails at low codes.
.subckt fg_channel vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3
.nodeset v(xb.x1.vs)=0.67 v(vcmi)=0.67 v(xb.x1.vmid)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(xb.x1.vcp)={vdd-0.85} v(xb.x1.xcore.snl)=0.1 v(xb.x1.xcore.snp)=0.1 v(xb.x1.xcore.snn)=0.1
XB vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel_bare
.ends
