* Tian loop gain at codes 0, 16 and 31, at the break $break with the probe node $node
.control
save $node
foreach setting 0 16 31
  alterparam code = $setting
  reset
  op
  alter $break acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1e3 1e9
  let voltage_run_v = v($node)
  let voltage_run_i = i($break)
  set first = $curplot
  alter $break acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1e3 1e9
  let loop = -1 / (1 - 1 / (2 * ({$first}.voltage_run_i * v($node) - {$first}.voltage_run_v * i($break)) + {$first}.voltage_run_v + i($break)))
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossover when loop_db=0 fall=1
  meas ac phase find loop_phase when loop_db=0 fall=1
  let pm_deg = 180 + phase
  echo "code $setting crossover $&crossover Hz"
  echo "pm_deg = $&pm_deg"
end
.endc
