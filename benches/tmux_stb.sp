* freqgain test-bus buffer loop phase margin, 50 pF on ATB

Vdd vdd 0 {vdd}

* set the selected node levels
Vvclo vclo 0 0.7
Vvchi vchi 0 1.3
Vvmid vmid 0 {vdd/2}
Vvslo vslo 0 0.45
Vvshi vshi 0 0.8

* bias the buffers from fg_bias and load the monitor as fg_testmux does
.subckt tmuxbias vdd mon
xbias vdd 0 0 vdd vdd vdd vdd mon fg_bias
xmd mon mon 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* load BUFO and ATB as fg_testmux does
.subckt tmuxload bufo
xcb1 bufo 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcb2 bufo 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcb3 bufo 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcb4 bufo 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcb5 bufo 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcb6 bufo 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
cwire bufo 0 5f
xri bufo atb 0 sky130_fd_pr__res_high_po w=0.69 l=74
catb atb 0 50p
.ends

* NMOS buffer in the loop, PMOS buffer idle on BUFO
* The series resistor stands for the node's own source impedance and the select switch.
.subckt ncase vdd node rsource=1k
xbias vdd mon tmuxbias
rin node in {rsource}
xn vdd 0 in fb bufo mon vdd 0 fg_testmux_nbuf
xp vdd 0 0 bufo bufo mon 0 vdd fg_testmux_pbuf
vprobe bufo fb dc 0 ac 0
iprobe 0 bufo dc 0 ac 0
xload bufo tmuxload
.ends

* PMOS buffer in the loop, NMOS buffer idle on BUFO
.subckt pcase vdd node mon rsource=1k
xbias vdd mon tmuxbias
rin node in {rsource}
xp vdd 0 in fb bufo mon vdd 0 fg_testmux_pbuf
xn vdd 0 0 bufo bufo mon 0 vdd fg_testmux_nbuf
vprobe bufo fb dc 0 ac 0
iprobe 0 bufo dc 0 ac 0
xload bufo tmuxload
.ends

* run the product block as a closed follower for comparison
.subckt prodcase vdd node mon en0 en1 en2 en3
xbias vdd 0 0 vdd vdd vdd vdd mon fg_bias
xmux vdd 0 atb node node node mon en0 en1 en2 en3 fg_testmux
catb atb 0 50p
.ends

* select VC low and high, VMID, VS low and high, and the monitor
xvclo vdd vclo ncase rsource=2k
xvchi vdd vchi ncase rsource=2k
xvmid vdd vmid ncase rsource=5k
xvslo vdd vslo monvslo pcase rsource=11k
xvshi vdd vshi monvshi pcase rsource=11k
xmon vdd mon mon pcase rsource=1k

* drive each product case with a current into its node
Vpvc pvclev 0 1.3
Rpvc pvclev pvc 2k
Ipvc 0 pvc dc 0 ac 1u
Vpvm pvmlev 0 {vdd/2}
Rpvm pvmlev pvm 5k
Ipvm 0 pvm dc 0 ac 1u
Vpvs pvslev 0 0.67
Rpvs pvslev pvs 11k
Ipvs 0 pvs dc 0 ac 1u
Ipmon 0 pmon dc 0 ac 1u
xpvc vdd pvc pvcmon vdd 0 0 0 prodcase
xpvm vdd pvm pvmmon 0 0 vdd 0 prodcase
xpvs vdd pvs pvsmon 0 vdd 0 0 prodcase
xpmon vdd pmonnode pmon 0 0 0 vdd prodcase
Rpmonnode pmonnode 0 100k

.control
* list the NMOS cases first
set cases = ( vclo vchi vmid vslo vshi mon )
foreach k $cases
  save x{$k}.bufo i(v.x{$k}.vprobe)
end
save pvc pvm pvs pmon xpvc.xmux.bufo xpvm.xmux.bufo xpvs.xmux.bufo xpmon.xmux.bufo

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

* read the closed-loop peaking of the product block
foreach k pvc pvm pvs pmon
  let follow = db(v(x{$k}.xmux.bufo) / v({$k}))
  let peak = -999
  meas ac peak max follow
  echo "follower $k peaking $&peak dB"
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
