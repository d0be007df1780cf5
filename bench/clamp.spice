SNS clamp: 44 V sensor-bias steps through R_B and C_B, chip powered and unpowered
.include cells/himsa.spice
.include bench/sensor_models.spice
.include bench/fixtures.spice
.include bench/trim_settings.spice

* CLAMP ALONE, FOR ITS CAPACITANCE AT VCM
Vsns_ac sns_ac 0 dc {vdd/3} ac 1
Vhigh_ac vdd_ac 0 dc {vdd}
Vlow_ac vss_ac 0 dc 0
Xclamp_ac sns_ac vdd_ac vss_ac clamp

* BIAS STEPS
* Up from 5 to 15 us, once the chip is running, and down from 20 to 20.01 ms.
Vbias hv 0 pwl(0 0 5u 0 15u 44 20m 44 20.01m 0)

* POWERED
* The sensor is C0 alone, so the loop stays quiet and the run can take long steps.
Xsupply vdd supply_ramp level={vdd}
Xpins vdd t0 t1 t2 t3 ds static_pins code={code_721} divsel={divsel_721}
Rbias hv top 1meg
Cblock top sns 1n
Cpin sns 0 0.5p
Xsensor top sensor_dead c0=6.6335p
Xdut vdd 0 sns out t0 t1 t2 t3 ds himsa
Cload out 0 2p

* UNPOWERED
* The supply is held at 0 V, as by a regulator that is off.
Xsupply_off vdd_off supply_ramp level=0
Xpins_off vdd_off t0_off t1_off t2_off t3_off ds_off static_pins code={code_721} divsel={divsel_721}
Rbias_off hv top_off 1meg
Cblock_off top_off sns_off 1n
Cpin_off sns_off 0 0.5p
Xsensor_off top_off sensor_dead c0=6.6335p
Xoff vdd_off 0 sns_off out_off t0_off t1_off t2_off t3_off ds_off himsa
Cload_off out_off 0 2p

* KLU, as in the start-up bench, where it gave the same record a third faster (Step halving note)
.options klu
.save v(sns) v(vdd) v(xdut.xcore.xservo.vsns) v(sns_off) v(vdd_off) v(xoff.xcore.vcm) v(hv) v(top)
.save i(vsns_ac) i(vhigh_ac) i(vlow_ac)
.control

* CAPACITANCE AT 44.7 MHZ
ac lin 1 44.7meg 44.7meg
let c_high_ff = imag(i(vhigh_ac)) / (2 * pi * 44.7e6) * 1e15
let c_low_ff = imag(i(vlow_ac)) / (2 * pi * 44.7e6) * 1e15
let c_sns_ff = -imag(i(vsns_ac)) / (2 * pi * 44.7e6) * 1e15
echo "c_high_ff = $&c_high_ff"
echo "c_low_ff = $&c_low_ff"
echo "c_sns_ff = $&c_sns_ff"

* STEPS
* The loop is quiet, so steps up to 10 us give the same figures as 2 us, in a quarter of the time.
tran 10n 40m 0 10u

* Excursion beyond the rails
let over_on_v = vecmax(v(sns) - v(vdd))
let under_on = vecmax(-v(sns))
if under_on gt over_on_v
  let over_on_v = under_on
end
let over_off_v = vecmax(v(sns_off) - v(vdd_off))
let under_off = vecmax(-v(sns_off))
if under_off gt over_off_v
  let over_off_v = under_off
end
let sns_over_v = over_on_v
if over_off_v gt sns_over_v
  let sns_over_v = over_off_v
end
echo "over_on_v = $&over_on_v"
echo "over_off_v = $&over_off_v"
echo "sns_over_v = $&sns_over_v"
let r_bias = 1e6
let i_bias_peak_ua = 1e6 * vecmax(abs(v(hv) - v(top))) / r_bias
echo "i_bias_peak_ua = $&i_bias_peak_ua"

* Settling within 10 mV of the servo's target (VSNS) after each edge
* The last sample outside the band ends the window, and the next one is the first back inside.
let index = vector(length(time))
let last = length(time) - 1
let away_on = abs(v(sns) - v(xdut.xcore.xservo.vsns)) gt 0.01
let away_off = abs(v(sns_off) - v(xoff.xcore.vcm)) gt 0.01
let rise_on = vecmax(away_on * (time lt 20m) * index)
let fall_on = vecmax(away_on * (time ge 20m) * index)
let rise_off = vecmax(away_off * (time lt 20m) * index)
let fall_off = vecmax(away_off * (time ge 20m) * index)
if time[rise_on + 1] ge 20m
  echo "settle_rise_ms: SNS is not back within 10 mV of VSNS before the falling edge"
else
  let settle_rise_ms = (time[rise_on + 1] - 5u) * 1e3
  echo "settle_rise_ms = $&settle_rise_ms"
end
if fall_on ge last
  echo "settle_fall_ms: SNS is not back within 10 mV of VSNS by the end of the run"
else
  let settle_fall_ms = (time[fall_on + 1] - 20m) * 1e3
  echo "settle_fall_ms = $&settle_fall_ms"
end
if time[rise_off + 1] ge 20m
  echo "settle_off_rise_ms: SNS is not back within 10 mV of VSS before the falling edge"
else
  let settle_off_rise_ms = (time[rise_off + 1] - 5u) * 1e3
  echo "settle_off_rise_ms = $&settle_off_rise_ms"
end
if fall_off ge last
  echo "settle_off_fall_ms: SNS is not back within 10 mV of VSS by the end of the run"
else
  let settle_off_fall_ms = (time[fall_off + 1] - 20m) * 1e3
  echo "settle_off_fall_ms = $&settle_off_fall_ms"
end
.endc
.end
