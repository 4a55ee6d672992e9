fg_bias start-up after a supply ramp and after power-down release
.param trel=5u

* drive supplies and power-down
vramp vddr 0 pwl(0 0 1u {vdd})
vdd vdd 0 {vdd}
vpd0 pdr 0 0
vpd pd 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
vlo lo 0 0
vpin pin 0 pwl(0 0.3 6u 0.3 6.01u 1.2)

* load the bias as its blocks do
.subckt startcase vdd pd en3
vbias vdd vb 0
xb vb 0 pd idac icmfb ivcbuf ivcmi imon fg_bias
vidac idac ldac 0
vicmfb icmfb lcmfb 0
vivcbuf ivcbuf lvcbuf 0
vivcmi ivcmi lvcmi 0
vimon imon lmon 0
xldac ldac ldac 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmfb lcmfb lcmfb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvcbuf lvcbuf lvcbuf 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvcmi lvcmi lvcmi sn 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrvcmi sn 0 0 sky130_fd_pr__res_high_po w=1.41 l=42
xmux vdd 0 atb vnode vnode vnode lmon 0 0 0 en3 tbuf tbuf fg_testmux
rnode vnode 0 1meg
cbus atb 0 50p
.ends

* ramp, release, release with the bus loaded
xramp vddr pdr lo startcase
xrel vdd pd lo startcase
xatb vdd pd vdd startcase

* step the IDAC pin from 0.3 V to 1.2 V
xpin vddr 0 pdr idac_pin icmfb_pin ivcbuf_pin ivcmi_pin imon_pin fg_bias
vidac_pin pin idac_pin 0
xlcmfb_pin icmfb_pin icmfb_pin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvcbuf_pin ivcbuf_pin ivcbuf_pin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvcmi_pin ivcmi_pin ivcmi_pin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlmon_pin imon_pin imon_pin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set cases = ( ramp rel atb )
set pins = ( idac icmfb ivcbuf ivcmi imon )

* save the pin currents only
foreach k $cases
  foreach p $pins
    save i(v.x{$k}.v{$p})
  end
  save i(v.x{$k}.vbias)
end
save i(vidac_pin)

* use gear with a capped step, because trapezoidal steps leave a false slow drift on ammeter currents
echo "running start-up transient"
option method=gear
tran 2n 12u 0 5n

* find the last 1 % crossing of every pin
set starts = ( 1u 5u 5u )
let n = 1
foreach k $cases
  set t0 = $starts[$&n]
  let last = 0
  foreach p $pins
    let out = i(v.x{$k}.v{$p})
    meas tran final avg out from=11u to=12u
    let error = abs(out/final - 1)
    meas tran done when error=0.01 fall=last
    if done > last
      let last = done
    end
    if n = 2
      let final_ua = 1e6*final
      echo "{$p}_ua = $&final_ua"
    end
  end

  * count the ramp case from the end of the ramp
  let worst = 1e6*(last - $t0)
  if worst < 0
    let worst = 0
  end
  if n = 1
    let from_start = 1e6*last
    echo "ramp_from_start_us = $&from_start"
  end
  echo "t_start_us = $&worst"
  let n = n + 1
end

* take the block current without its outputs
let own = i(v.xrel.vbias) - i(v.xrel.vidac) - i(v.xrel.vicmfb) - i(v.xrel.vivcbuf) - i(v.xrel.vivcmi) - i(v.xrel.vimon)
meas tran idd_on avg own from=11u to=12u
meas tran idd_pd avg own from=4u to=4.9u
let i_block_ua = 1e6*idd_on
let i_pd_ua = 1e6*idd_pd
echo "i_block_ua = $&i_block_ua"
echo "i_pd_ua = $&i_pd_ua"

* compare IDAC at both ends of the pin range
let pin_current = -i(vidac_pin)
meas tran i_low find pin_current at=5.9u
meas tran i_high find pin_current at=11.9u
let span = 100*(i_low - i_high)/i_low
echo "iout_span_pct = $&span"
.endc
.end
