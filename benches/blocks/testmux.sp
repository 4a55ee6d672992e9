fg_testmux node disturbance and bus settling
.param t0=10u

* set supplies, bus levels and node sources
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vcs vcs 0 1.0
vss vss_src 0 0.6
vms vms 0 0.9

* open the precharge, then close the bus
vcon con 0 pulse(0 1.8 {t0} 1n 1n 1 2)
vpre conpre 0 pulse(1.8 0 {t0-20n} 1n 1n 1 2)

* build one case per node and bus level
.subckt muxcase vdd vcs vss_src vms en0 en1 en2 en3 pre atb con conpre
rvc vcs vc 10k
rvs vss_src vs 10k
rvm vms vmid 3k
vsup vdd vmux 0
imon vdd mon 10u
x1 vmux 0 atb vc vs vmid mon en0 en1 en2 en3 bufo bufo fg_testmux
cbus tester 0 50p
spre pre tester conpre 0 sbus
sbus tester atb con 0 sbus
.model sbus sw vt=0.9 vh=0.05 ron=10 roff=1e12
.ends

* select VC, VS, VMID, the monitor, then nothing
xc0 vdd vcs vss_src vms vdd 0 0 0 lo ac0 con conpre muxcase
xc1 vdd vcs vss_src vms vdd 0 0 0 hi ac1 con conpre muxcase
xs0 vdd vcs vss_src vms 0 vdd 0 0 lo as0 con conpre muxcase
xs1 vdd vcs vss_src vms 0 vdd 0 0 hi as1 con conpre muxcase
xm0 vdd vcs vss_src vms 0 0 vdd 0 lo am0 con conpre muxcase
xm1 vdd vcs vss_src vms 0 0 vdd 0 hi am1 con conpre muxcase
xb0 vdd vcs vss_src vms 0 0 0 vdd lo ab0 con conpre muxcase
xb1 vdd vcs vss_src vms 0 0 0 vdd hi ab1 con conpre muxcase
xoff vdd vcs vss_src vms 0 0 0 0 lo aoff con conpre muxcase

.control
set cases = ( c0 c1 s0 s1 m0 m1 b0 b1 )
set nodes = ( vc vc vs vs vmid vmid mon mon )

* save the watched nodes only
let n = 1
foreach k $cases
  set nd = $nodes[$&n]
  save x{$k}.{$nd} a{$k} i(v.x{$k}.vsup)
  let n = n + 1
end
save i(v.xoff.vsup)

* connect the charged bus at t0
echo "running bus transient"
tran 20n 32u

* measure each node and its copy
let worst_error = 0
let worst_settle = 0
let worst_supply = 0
let n = 1
foreach k $cases
  set nd = $nodes[$&n]
  let node = v(x{$k}.{$nd})
  let gap = abs(v(a{$k}) - node)
  let supply = i(v.x{$k}.vsup)
  meas tran before find node at=9.9u
  meas tran top max node from=10u to=30u
  meas tran bottom min node from=10u to=30u
  meas tran gap_end find gap at=30u
  meas tran settled when gap=0.01 fall=last
  meas tran idd avg supply from=5u to=9.9u
  let step_{$k} = 1000*max(abs(top - before), abs(bottom - before))
  let error = 1000*gap_end
  let settle = 1e6*(settled - 10u)
  let supply_ua = 1e6*idd
  if error > worst_error
    let worst_error = error
  end
  if settle > worst_settle
    let worst_settle = settle
  end
  if supply_ua > worst_supply
    let worst_supply = supply_ua
  end
  let n = n + 1
end

* report the worst of both bus polarities
let vc_step = max(step_c0, step_c1)
let vs_step = max(step_s0, step_s1)
let vmid_step = max(step_m0, step_m1)
let mon_step = max(step_b0, step_b1)
echo "vc_step_mv = $&vc_step"
echo "vs_step_mv = $&vs_step"
echo "vmid_step_mv = $&vmid_step"
echo "mon_step_mv = $&mon_step"
echo "atb_error_mv = $&worst_error"
echo "atb_settle_us = $&worst_settle"
echo "idd_on_ua = $&worst_supply"
let supply_off = i(v.xoff.vsup)
meas tran idd_off avg supply_off from=5u to=9.9u
let off_na = 1e9*idd_off
echo "idd_off_na = $&off_na"

* sweep VC with the bus open
echo "sweeping VC and VS"
save xc0.vc ac0 xs0.vs as0
dc vcs 0.3 1.5 0.01
let vc_error = abs(v(ac0) - v(xc0.vc))
let vc = v(xc0.vc)
let vc_lo = 9
let vc_hi = 0
let k = 0
while k < length(vc)
  if vc_error[k] <= 0.01
    if vc[k] < vc_lo
      let vc_lo = vc[k]
    end
    if vc[k] > vc_hi
      let vc_hi = vc[k]
    end
  end
  let k = k + 1
end
echo "vc_covered_lo_v = $&vc_lo"
echo "vc_covered_hi_v = $&vc_hi"

* sweep VS over its range
dc vss 0.45 0.8 0.01
let vs_error = 1000*abs(v(as0) - v(xs0.vs))
meas dc vs_error_mv max vs_error
.endc
.end
