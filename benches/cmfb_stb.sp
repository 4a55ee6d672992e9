* freqgain output common-mode loop phase margin at codes 0, 16 and 31
.include common/pins.spice
.param code=31

Vdd vdd 0 {vdd}

* range enables from the code, as the decode of fg_analog sets them
Vg2en g2en 0 {code >= 11 ? vdd : 0}
Vg3en g3en 0 {code >= 22 ? vdd : 0}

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

* blocks as fg_analog wires them, with the loop opened at VCP
* Tian probe: Vprobe in series from the fg_cmfb output to the load gates, Iprobe into the output side.
Vprobe vcp_drive vcp dc 0 ac 0
Iprobe 0 vcp_drive dc 0 ac 0
* Start the operating point near the working point, as the channel benches do.
.nodeset v(vs)=0.67 v(vcmi)=0.67 v(vmid)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(vcp)={vdd-0.85} v(xcore.snl)=0.1 v(xcore.snp)=0.1 v(xcore.snn)=0.1
Xbias vdd 0 pd idac icmfb ivcbuf vcmi imon fg_bias
Xcore vdd 0 inp inn outp outn vc vs vmid vcp vcmi pd idac g2en g3en fg_core
Xcmfb vdd 0 vmid vcp_drive icmfb pd fg_cmfb
Xdac vdd 0 top vc tap codein0 codein1 codein2 codein3 codein4 idac pd fg_dac
Xvcbuf vdd 0 vs tap top ivcbuf pd fg_vcbuf
Xtmux vdd 0 atb vc vs vmid imon enin0 enin1 enin2 enin3 tbuf tbuf fg_testmux

.control
save vcp_drive
foreach setting 0 16 31
  alterparam code = $setting
  reset
  op
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1e3 1e9
  let voltage_run_v = v(vcp_drive)
  let voltage_run_i = i(vprobe)
  set first = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1e3 1e9
  let loop = -1 / (1 - 1 / (2 * ({$first}.voltage_run_i * v(vcp_drive) - {$first}.voltage_run_v * i(vprobe)) + {$first}.voltage_run_v + i(vprobe)))
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossover when loop_db=0 fall=1
  meas ac phase find loop_phase when loop_db=0 fall=1
  let pm_deg = 180 + phase
  echo "code $setting crossover $&crossover Hz"
  echo "pm_deg = $&pm_deg"
end
.endc
