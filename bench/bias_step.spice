Sensor bias steps of 1.5 V up and down, loop opened at IN1, drive regulated, 721 plates
.include cells/himsa.spice
.include bench/sensor_models.spice
.include bench/fixtures.spice
.include bench/trim_settings.spice

* A step of 1.5 V on the 44 V bias puts 1.5 uA through C_B into SNS, decaying with R_B C_B
* (1 ms): the most that the sequencing rule lets through. IN1 is closed at DC and opened above
* 160 Hz, so the oscillator cannot start and the run can take 1 us steps. The level filter node
* is held at the settled CTRL of the start-up bench.
.param ctrl_held=0.35 step_v=1.5 step_at=0.2m
.param bias_up={44 + step_v} bias_down={44 - step_v}

* UP
Vsupup vddup 0 dc {vdd}
Xpinsup vddup t0up t1up t2up t3up dsup static_pins code={code_721} divsel={divsel_721}
Vbiasup hvup 0 pwl(0 44 {step_at} 44 {step_at + 1u} {bias_up})
Rbiasup hvup topup 1meg
Cblockup topup snsup 1n
Cpinup snsup 0 0.5p
Xsenup topup sensor_721
Xdutup vddup 0 snsup outup t0up t1up t2up t3up dsup retup fwdup fb1up fb1up fb2up fb2up himsa_core
Cloadup outup 0 2p
Lopenup retup fwdup 1
Copenup fwdup 0 1u
Vholdup xdutup.xlevel.developed 0 dc {ctrl_held}

* DOWN
Vsupdown vdddown 0 dc {vdd}
Xpinsdown vdddown t0down t1down t2down t3down dsdown static_pins code={code_721} divsel={divsel_721}
Vbiasdown hvdown 0 pwl(0 44 {step_at} 44 {step_at + 1u} {bias_down})
Rbiasdown hvdown topdown 1meg
Cblockdown topdown snsdown 1n
Cpindown snsdown 0 0.5p
Xsendown topdown sensor_721
Xdutdown vdddown 0 snsdown outdown t0down t1down t2down t3down dsdown retdown fwddown fb1down fb1down fb2down fb2down himsa_core
Cloaddown outdown 0 2p
Lopendown retdown fwddown 1
Copendown fwddown 0 1u
Vholddown xdutdown.xlevel.developed 0 dc {ctrl_held}

.nodeset v(xdutup.xbias.pref)={vdd-0.47} v(xdutup.xbias.nref)=0.38 v(xdutup.xbias.cascode)=0.61 v(xdutup.xbias.kick)=0
.nodeset v(xdutdown.xbias.pref)={vdd-0.47} v(xdutdown.xbias.nref)=0.38 v(xdutdown.xbias.cascode)=0.61 v(xdutdown.xbias.kick)=0
.nodeset v(snsup)={vdd/4} v(snsdown)={vdd/4} v(xdutup.corr)=0.42 v(xdutdown.corr)=0.42
.nodeset v(xdutup.xservo.tune)={vdd/4} v(xdutdown.xservo.tune)={vdd/4}

.save v(snsup) v(snsdown) v(xdutup.xservo.tune) v(xdutdown.xservo.tune) v(xdutup.xservo.vsns) v(xdutdown.xservo.vsns)
.control
tran 1u 4m 0 1u
wrdata bias_step.txt v(snsup) v(snsdown) v(xdutup.xservo.tune) v(xdutdown.xservo.tune)
* SNS back within 10 mV of its final DC, counted from the step
foreach side up down
  let final = v(sns{$side})[length(v(sns{$side})) - 1]
  let deviation = abs(v(sns{$side}) - final)
  let peak = 1000*vecmax(deviation)
  echo "sns_peak_mv_{$side} = $&peak"
  meas tran back_{$side} when deviation=0.01 fall=last
  let recovery = (back_{$side} - 0.2m)*1e6
  echo "recovery_us = $&recovery"
  let tune_move = 1000*(vecmax(v(xdut{$side}.xservo.tune)) - vecmin(v(xdut{$side}.xservo.tune)))
  echo "tune_move_mv_{$side} = $&tune_move"
end
.endc
.end
