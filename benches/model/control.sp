* freqgain model, gain-control path and transistor reference
.include HEADER
.include NETLIST
.param code=0 tap=0

Vdd vdd 0 {vdd}

* range enables from the code, as the range map sets them
Vg2en g2en 0 {code >= RANGE_B_FIRST ? vdd : 0}
Vg3en g3en 0 {code >= RANGE_C_FIRST ? vdd : 0}
Vpd pd 0 0

* tap select pins, as the range map sets them
Vc0 code0 0 {vdd * (tap - 2 * floor(tap / 2))}
Vc1 code1 0 {vdd * (floor(tap / 2) - 2 * floor(tap / 4))}
Vc2 code2 0 {vdd * (floor(tap / 4) - 2 * floor(tap / 8))}
Vc3 code3 0 {vdd * (floor(tap / 8) - 2 * floor(tap / 16))}
Vc4 code4 0 {vdd * floor(tap / 16)}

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

* copy of one side's current floor on the string's diode
Vfloor floor 0 0.15
Xfloor floor idac 0 0 DEVICE_FLOOR

.nodeset v(vs)=0.67 v(vcmi)=0.67 v(vmid)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(vcp)={vdd-0.85}

.control
set num_threads=1
save vdd vc vs vcmi outp outn xcore.snp xcore.snn vfloor#branch
setplot const
compose taps values TAPS
let code = 0

* step the codes from a fresh operating point each
while code lt 32
  let tap = taps[code]
  alterparam code = $&code
  alterparam tap = $&tap
  reset
  op
  if code eq 0
    let floor_current = -i(vfloor)
    echo "floor_current = $&floor_current"
  end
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
