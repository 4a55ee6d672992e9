* dac string law and VC wake after power-down
* The law is VC - VS for each code, from the core's gain against VC at tt.
.param code=31
.param t_pd=2u
.param t_wake=7u
.param ramp=0.5u

* supply the blocks, the buffer on its own rail
Vdd vdd 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}
Vvs vs_source 0 0.6
Rvs vs_source vs 10k

* power down, then return the bias over one ramp
Vpd pd 0 pwl(0 0 {t_pd} 0 {t_pd+1n} {vdd} {t_wake} {vdd} {t_wake+1n} 0)
Ibias_dac vdd ibias_dac pwl(0 10u {t_pd} 10u {t_pd+1n} 0 {t_wake} 0 {t_wake+ramp} 10u)
Ibias_buffer vdd ibias_buffer pwl(0 10u {t_pd} 10u {t_pd+1n} 0 {t_wake} 0 {t_wake+ramp} 10u)

* set the code bits
Vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* connect the blocks and sense the string current
Xdac vdd 0 top vc tap code0 code1 code2 code3 code4 ibias_dac pd fg_dac
Xbuffer vdd_buffer 0 vs tap top_buffer ibias_buffer pd fg_vcbuf
Vstring top_buffer top 0

* load VC with the M1 gates of the core
Vdrain drain 0 0.1
Xm1p drain vc 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm1n drain vc 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
save v(vc) v(vs) v(xdac.ready) vdd#branch vdd_buffer#branch vstring#branch v(xdac.tap15) v(xdac.tap23) v(xdac.tap27) v(xdac.tap31)

* sweep every code at the operating point
echo "sweeping 32 codes"
compose law values 0.0094 0.0132 0.0170 0.0209 0.0249 0.0292 0.0335 0.0380 0.0428 0.0478 0.0532 0.0590 0.0650 0.0718 0.0790 0.0869
+ 0.0955 0.1051 0.1158 0.1279 0.1413 0.1563 0.1735 0.1930 0.2153 0.2410 0.2708 0.3054 0.3463 0.3949 0.4535 0.5254
let measured = vector(32)
let bottom = vector(32)
let k = 0
while k < 32
  alterparam code=$&k
  reset
  op
  let measured[k] = v(vc) - v(vs)
  let bottom[k] = v(xdac.tap31)
  if k < 28
    let bottom[k] = v(xdac.tap27)
  end
  if k < 24
    let bottom[k] = v(xdac.tap23)
  end
  if k < 16
    let bottom[k] = v(xdac.tap15)
  end
  let value = measured[k]
  let floor_v = bottom[k]
  echo "vc_vs_code$&k = $&value"
  echo "bottom_code$&k = $&floor_v"
  destroy all
  let k = k + 1
end
let error_mv = 1000*maximum(abs(measured - law))
let shape_mv = 1000*maximum(abs(measured - law*measured[31]/law[31]))
let steps = measured[1,31] - measured[0,30]
let step_min_mv = 1000*minimum(steps)
let bottom_min = minimum(bottom)
echo "vc_vs_error_max_mv = $&error_mv"
echo "vc_vs_shape_error_max_mv = $&shape_mv"
echo "vc_step_min_mv = $&step_min_mv"
echo "bottom_min_v = $&bottom_min"

* wake from a settled power-down at codes 0, 16 and 31
let worst = 0
foreach c 0 16 31
  alterparam code=$c
  reset
  echo "running wake at code $c"
  tran 2n 11u 0 10n
  meas tran vc_before find v(vc) at=1.9u
  meas tran vc_held find v(vc) at=6.99u
  meas tran vc_final find v(vc) at=11u
  meas tran i_buffer avg vdd_buffer#branch from=1.5u to=1.9u
  meas tran i_string avg vstring#branch from=1.5u to=1.9u
  meas tran i_pd_buffer avg vdd_buffer#branch from=6u to=6.9u
  meas tran i_pd_dac avg vdd#branch from=6u to=6.9u
  let outside = (abs(v(vc) - vc_final) gt 1m) * (time gt 7u)
  let t_last = maximum(time*outside)
  let peak_mv = 1000*maximum(abs(v(vc) - vc_final)*(time gt 7u))
  meas tran t_ready when v(xdac.ready)=0.9 rise=1 from=7u
  let release_us = (t_ready - 7u)*1e6
  let settle_us = 0
  if t_last > 7u
    let settle_us = (t_last - 7u)*1e6
  end
  let droop_mv = 1000*(vc_held - vc_before)
  let buffer_ua = -1e6*(i_buffer + i_string)
  let pd_buffer_ua = -1e6*i_pd_buffer
  let pd_dac_ua = -1e6*i_pd_dac
  echo "t_vc_settle_us_code$c = $&settle_us"
  echo "vc_droop_mv_code$c = $&droop_mv"
  echo "vc_wake_error_max_mv_code$c = $&peak_mv"
  echo "t_release_us_code$c = $&release_us"
  echo "i_vcbuf_ua_code$c = $&buffer_ua"
  echo "i_pd_vcbuf_ua_code$c = $&pd_buffer_ua"
  echo "i_pd_dac_ua_code$c = $&pd_dac_ua"
  if settle_us > worst
    let worst = settle_us
  end
  destroy all
end
echo "t_vc_settle_us = $&worst"
.endc
.end
