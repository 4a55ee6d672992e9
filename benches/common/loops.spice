* freqgain blocks as fg_analog wires them, with both loops opened by 0 V sources
.include pins.spice
.param code=31

Vdd vdd 0 {vdd}

* input driver, common mode follows VCMI through its lag
Cvcmi vcmi 0 2p
Elag lagin 0 vcmi 0 1
Rlag lagin cmlag 1k
Clag cmlag 0 20p
Ecm cm 0 cmlag 0 1
Rsp cm inp 50
Rsn cm inn 50
Clp outp 0 1p
Cln outn 0 1p
Catb atb 0 50p
Vpd pd 0 0

* loop breaks, each a Tian probe point for its own bench
* VCP is broken from the fg_cmfb output to the load gates. TAP is broken from the tap tree to the
* buffer input, on the side that sees the string, because the tree output has the higher impedance.
Vbreak_cm vcp_drive vcp dc 0 ac 0
Vbreak_vc tap tap_input dc 0 ac 0

* Start the operating point near the working point, as the channel benches do.
.nodeset v(vs)=0.67 v(vcmi)=0.67 v(vmid)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(vcp)={vdd-0.85} v(xcore.snl)=0.1 v(xcore.snp)=0.1 v(xcore.snn)=0.1
Xbias vdd 0 pd idac icmfb ivcbuf vcmi imon fg_bias
Xcore vdd 0 inp inn outp outn vc vs vmid vcp vcmi pd fg_core
Xcmfb vdd 0 vmid vcp_drive icmfb pd fg_cmfb
Xdac vdd 0 top vc tap codein0 codein1 codein2 codein3 codein4 idac pd fg_dac
Xvcbuf vdd 0 vs tap_input top ivcbuf pd fg_vcbuf
Xtmux vdd 0 atb vc vs vmid imon enin0 enin1 enin2 enin3 fg_testmux
