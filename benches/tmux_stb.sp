* freqgain test-bus buffer loop phase margin, 50 pF on ATB

Vdd vdd 0 {vdd}

* set the node levels
Vvclo vclo 0 0.7
Vvchi vchi 0 1.3
Vvmid vmid 0 {vdd/2}
Vvslo vslo 0 0.45
Vvshi vshi 0 0.8
Vvs vs 0 0.67

* run fg_testmux with its loop opened between BUFO and FB
* fg_bias feeds IMON as in fg_analog. The Tian probe sits in series from BUFO to FB and injects into BUFO.
.subckt stbcase vdd vc vs vmid en0 en1 en2 en3
xbias vdd 0 0 vdd vdd vdd vdd mon fg_bias
xmux vdd 0 atb vc vs vmid mon en0 en1 en2 en3 bufo fb fg_testmux
vprobe bufo fb dc 0 ac 0
iprobe 0 bufo dc 0 ac 0
catb atb 0 50p
.ends

* give each selected node its source resistance
Rvclo vclo nvclo 2k
Rvchi vchi nvchi 2k
Rvmid vmid nvmid 5k
Rvslo vslo nvslo 11k
Rvshi vshi nvshi 11k

* select VC low and high and VMID through the NMOS buffer
xvclo vdd nvclo vs vmid vdd 0 0 0 stbcase
xvchi vdd nvchi vs vmid vdd 0 0 0 stbcase
xvmid vdd vchi vs nvmid 0 0 vdd 0 stbcase

* select VS low and high and the monitor through the PMOS buffer
xvslo vdd vchi nvslo vmid 0 vdd 0 0 stbcase
xvshi vdd vchi nvshi vmid 0 vdd 0 0 stbcase
xmon vdd vchi vs vmid 0 0 0 vdd stbcase

.control
* list the NMOS cases first
set cases = ( vclo vchi vmid vslo vshi mon )
foreach k $cases
  save x{$k}.bufo i(v.x{$k}.vprobe)
end

* find the operating point
echo "solving the operating point"
op
foreach k $cases
  let level = v(x{$k}.bufo)
  echo "case $k BUFO $&level V"
end

* inject voltage, then current
echo "running voltage injection"
foreach k $cases
  alter v.x{$k}.vprobe acmag = 1
  alter i.x{$k}.iprobe acmag = 0
end
ac dec 20 1e3 1e9
set first = $curplot
foreach k $cases
  let v_{$k} = v(x{$k}.bufo)
  let i_{$k} = i(v.x{$k}.vprobe)
end

echo "running current injection"
foreach k $cases
  alter v.x{$k}.vprobe acmag = 0
  alter i.x{$k}.iprobe acmag = 1
end
ac dec 20 1e3 1e9

* compute each loop gain and margin
let pm_n = 999
let pm_p = 999
let f_n = 0
let f_p = 0
let n = 1
foreach k $cases
  let loop = -1 / (1 - 1 / (2 * ({$first}.i_{$k} * v(x{$k}.bufo) - {$first}.v_{$k} * i(v.x{$k}.vprobe)) + {$first}.v_{$k} + i(v.x{$k}.vprobe)))
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  let crossover = -1
  let phase = -999
  meas ac crossover when loop_db=0 fall=1
  meas ac phase find loop_phase when loop_db=0 fall=1
  meas ac dc_gain find loop_db at=1e3
  if crossover lt 0
    echo "case $k has no crossover"
    quit 1
  end
  let margin = 180 + phase
  let crossover_mhz = crossover / 1e6
  echo "case $k loop gain $&dc_gain dB, crossover $&crossover_mhz MHz, margin $&margin deg"
  if n le 3
    if margin lt pm_n
      let pm_n = margin
      let f_n = crossover_mhz
    end
  else
    if margin lt pm_p
      let pm_p = margin
      let f_p = crossover_mhz
    end
  end
  let n = n + 1
end

* report both buffers and the worse
echo "pm_nbuf_deg = $&pm_n"
echo "crossover_nbuf_mhz = $&f_n"
echo "pm_pbuf_deg = $&pm_p"
echo "crossover_pbuf_mhz = $&f_p"
let pm_deg = pm_n
if pm_p lt pm_n
  let pm_deg = pm_p
end
echo "pm_deg = $&pm_deg"
.endc
.end
