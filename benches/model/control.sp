* freqgain model, gain-control path and transistor reference
.include HEADER
.include NETLIST
.param code=0

Vdd vdd 0 {vdd}

* range enables from the code, as the decode of fg_analog sets them
Vg2en g2en 0 {code >= 11 ? vdd : 0}
Vg3en g3en 0 {code >= 22 ? vdd : 0}
Vpd pd 0 0

* code pins
Vc0 code0 0 {vdd * (code - 2 * floor(code / 2))}
Vc1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vc2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vc3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vc4 code4 0 {vdd * floor(code / 16)}

* gain-control path
Xbias vdd 0 pd idac icmfb ivcbuf vcmi imon fg_bias
Xdac vdd 0 top vc tap code0 code1 code2 code3 code4 idac pd fg_dac
Xvcbuf vdd 0 vs tap top ivcbuf pd fg_vcbuf
Rmon imon 0 60k

* driver on VCMI, 50 ohm a side
Cvcmi vcmi 0 2p
Ecm cm 0 vcmi 0 1
Vinp inp_d cm dc 0 ac 0.5
Vinn inn_d cm dc 0 ac -0.5
Rsp inp_d inp 50
Rsn inn_d inn 50

* output loads and test currents
Clp outp 0 1p
Cln outn 0 1p
Iinjp 0 outp dc 0 ac 0
Iinjn 0 outn dc 0 ac 0

Xcore vdd 0 inp inn outp outn vc vs vmid vcp vcmi pd idac g2en g3en fg_core
Xcmfb vdd 0 vmid vcp icmfb pd fg_cmfb

.nodeset v(vs)=0.67 v(vcmi)=0.67 v(vmid)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(vcp)={vdd-0.85}

.control
set num_threads=1
save vdd vc vs vcmi outp outn xcore.snp xcore.snn
setplot const
let code = 0

* step the codes from a fresh operating point each
while code lt 32
  alterparam code = $&code
  reset
  op
  let control = v(vc) - v(vs)
  let source_p = v(xcore.snp)
  let source_n = v(xcore.snn)
  let common = v(vs)
  echo "point $&code $&control $&common $&source_p $&source_n"
  let const.code = const.code + 1
end

* gain at code 31
ac dec 20 1e5 1e9
let response = mag(v(outp) - v(outn))
meas ac gain_ratio find response at=1e6
echo "transistor_gain = $&gain_ratio"

* output impedance of one side at code 31
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 40 1e4 1e9
let impedance = mag(v(outp) - v(outn))
meas ac output_resistance find impedance at=1e4
let corner_value = output_resistance / sqrt(2)
meas ac output_pole when impedance=corner_value fall=1
echo "output_resistance = $&output_resistance"
echo "output_pole = $&output_pole"
.endc
.end
