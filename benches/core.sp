* fg_core alone at code 31, output common mode closed by fg_cmfb

Vdd vdd 0 {vdd}
Vpd pd 0 0

* hold VC at its code-31 value
* The gain-control path sits around the core, so VC - VS follows the string current and
* resistance of the corner as it does in the product.
Vcode vdd_code 0 {vdd}
Xbias vdd 0 pd idac icmfb ivcbuf vcmi imon fg_bias
Xdac vdd 0 top vc tap vdd_code vdd_code vdd_code vdd_code vdd_code idac pd fg_dac
Xvcbuf vdd 0 vs tap top ivcbuf pd fg_vcbuf
Rmon imon 0 60k

* drive the input from 50 ohm per side, common mode on VCMI
Cvcmi vcmi 0 2p
Ecm cm 0 vcmi 0 1
Vinp inp_d cm dc 0 ac 0.5
Vinn inn_d cm dc 0 ac -0.5
Rsp inp_d inp 50
Rsn inn_d inn 50
Clp outp 0 1p
Cln outn 0 1p

Xcore vdd 0 inp inn outp outn vc vs vmid vcp vcmi pd idac vdd vdd fg_core
Xcmfb vdd 0 vmid vcp icmfb pd fg_cmfb

* Start Newton near the working point, as the whole-circuit benches do.
.nodeset v(vs)=0.67 v(vcmi)=0.67 v(vmid)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(vcp)={vdd-0.85}

.control
set num_threads=1
save outp outn vdd vcmi vc vs
op
let cm_error = (v(outp) + v(outn) - v(vdd)) / 2
let control = v(vc) - v(vs)
echo "output common mode error $&cm_error V, VC - VS $&control V"
ac dec 20 1e5 1e9
let response = db(mag(v(outp) - v(outn)))
meas ac gain find response at=1e6
echo "gain_db = $&gain"
.endc
.end
