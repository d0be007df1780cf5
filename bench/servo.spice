Servo on SNS: loop gain opened at SENSE, start-up and regulated drive, three sensors
.include cells/himsa.spice
.include bench/sensor_models.spice
.include bench/fixtures.spice

* The oscillator is not built here: the gain stages, the high-pass and the buffer are left out,
* and the drive's input sits at VCM, where OUT2 holds it at DC. Each copy has the blocks that set
* SNS's DC, the sensor on its fixture and a series source between SENSE and the servo's input.
.subckt servo_loop SNS FWD RET CTRL VDD VSS
Xbias VDD VSS pb nb vcm bias
Xdivider SNS ret_in vcm RET ds VSS divider
Rds ds VSS 1k
Xdrive vcm SNS CTRL corr pb vcm VDD VSS drive
Xlevel vcm CTRL pb nb VDD VSS level
Xservo FWD corr pb nb VDD VSS servo
Xclamp SNS VDD VSS clamp
.nodeset v(xbias.pref)={vdd-0.47} v(xbias.nref)=0.38 v(xbias.cascode)=0.61 v(xbias.kick)=0
.nodeset v(pb)={vdd-0.53} v(nb)=0.38 v(vcm)={vdd/3} v(corr)=0.42 v(xdrive.cascode)=0.7
.nodeset v(SNS)={vdd/4} v(RET)={vdd/4} v(FWD)={vdd/4} v(xservo.tune)={vdd/4}
.ends servo_loop

* START-UP AND REGULATION
* CTRL at rest (the level block's own sink holds it near VSS), and held through the level
* filter node at 0.30, 0.35 and 0.40 V, which brackets where the start-up transient settles at
* every corner (startup.ctrl_settled_v). The servo's gain rises as the share falls.
.param ctrl_1=0.30 ctrl_2=0.35 ctrl_3=0.40
Vsup vdd 0 dc {vdd}

* 631 PLATES
Xfix631_0 sns631_0 top631_0 sensor_fixture
Xsen631_0 top631_0 sensor_631
Xloop631_0 sns631_0 fwd631_0 ret631_0 ctrl631_0 vdd 0 servo_loop
Vinj631_0 fwd631_0 ret631_0 dc 0 ac 1
Xfix631_1 sns631_1 top631_1 sensor_fixture
Xsen631_1 top631_1 sensor_631
Xloop631_1 sns631_1 fwd631_1 ret631_1 ctrl631_1 vdd 0 servo_loop
Vinj631_1 fwd631_1 ret631_1 dc 0 ac 1
Vhold631_1 xloop631_1.xlevel.developed 0 dc {ctrl_1}
Xfix631_2 sns631_2 top631_2 sensor_fixture
Xsen631_2 top631_2 sensor_631
Xloop631_2 sns631_2 fwd631_2 ret631_2 ctrl631_2 vdd 0 servo_loop
Vinj631_2 fwd631_2 ret631_2 dc 0 ac 1
Vhold631_2 xloop631_2.xlevel.developed 0 dc {ctrl_2}
Xfix631_3 sns631_3 top631_3 sensor_fixture
Xsen631_3 top631_3 sensor_631
Xloop631_3 sns631_3 fwd631_3 ret631_3 ctrl631_3 vdd 0 servo_loop
Vinj631_3 fwd631_3 ret631_3 dc 0 ac 1
Vhold631_3 xloop631_3.xlevel.developed 0 dc {ctrl_3}

* 721 PLATES
Xfix721_0 sns721_0 top721_0 sensor_fixture
Xsen721_0 top721_0 sensor_721
Xloop721_0 sns721_0 fwd721_0 ret721_0 ctrl721_0 vdd 0 servo_loop
Vinj721_0 fwd721_0 ret721_0 dc 0 ac 1
Xfix721_1 sns721_1 top721_1 sensor_fixture
Xsen721_1 top721_1 sensor_721
Xloop721_1 sns721_1 fwd721_1 ret721_1 ctrl721_1 vdd 0 servo_loop
Vinj721_1 fwd721_1 ret721_1 dc 0 ac 1
Vhold721_1 xloop721_1.xlevel.developed 0 dc {ctrl_1}
Xfix721_2 sns721_2 top721_2 sensor_fixture
Xsen721_2 top721_2 sensor_721
Xloop721_2 sns721_2 fwd721_2 ret721_2 ctrl721_2 vdd 0 servo_loop
Vinj721_2 fwd721_2 ret721_2 dc 0 ac 1
Vhold721_2 xloop721_2.xlevel.developed 0 dc {ctrl_2}
Xfix721_3 sns721_3 top721_3 sensor_fixture
Xsen721_3 top721_3 sensor_721
Xloop721_3 sns721_3 fwd721_3 ret721_3 ctrl721_3 vdd 0 servo_loop
Vinj721_3 fwd721_3 ret721_3 dc 0 ac 1
Vhold721_3 xloop721_3.xlevel.developed 0 dc {ctrl_3}

* 919 PLATES
Xfix919_0 sns919_0 top919_0 sensor_fixture
Xsen919_0 top919_0 sensor_919
Xloop919_0 sns919_0 fwd919_0 ret919_0 ctrl919_0 vdd 0 servo_loop
Vinj919_0 fwd919_0 ret919_0 dc 0 ac 1
Xfix919_1 sns919_1 top919_1 sensor_fixture
Xsen919_1 top919_1 sensor_919
Xloop919_1 sns919_1 fwd919_1 ret919_1 ctrl919_1 vdd 0 servo_loop
Vinj919_1 fwd919_1 ret919_1 dc 0 ac 1
Vhold919_1 xloop919_1.xlevel.developed 0 dc {ctrl_1}
Xfix919_2 sns919_2 top919_2 sensor_fixture
Xsen919_2 top919_2 sensor_919
Xloop919_2 sns919_2 fwd919_2 ret919_2 ctrl919_2 vdd 0 servo_loop
Vinj919_2 fwd919_2 ret919_2 dc 0 ac 1
Vhold919_2 xloop919_2.xlevel.developed 0 dc {ctrl_2}
Xfix919_3 sns919_3 top919_3 sensor_fixture
Xsen919_3 top919_3 sensor_919
Xloop919_3 sns919_3 fwd919_3 ret919_3 ctrl919_3 vdd 0 servo_loop
Vinj919_3 fwd919_3 ret919_3 dc 0 ac 1
Vhold919_3 xloop919_3.xlevel.developed 0 dc {ctrl_3}

.control
op
let sns_error_631_0 = 1000*abs(v(sns631_0) - v(xloop631_0.xservo.vsns))
echo "sns_error_mv = $&sns_error_631_0"
let tune_631_0 = v(xloop631_0.xservo.tune) - v(xloop631_0.xservo.vsns)
echo "tune_offset_v_631_0 = $&tune_631_0"
let ctrl_631_0 = v(ctrl631_0)
echo "ctrl_v_631_0 = $&ctrl_631_0"
let sns_error_631_1 = 1000*abs(v(sns631_1) - v(xloop631_1.xservo.vsns))
echo "sns_error_mv = $&sns_error_631_1"
let tune_631_1 = v(xloop631_1.xservo.tune) - v(xloop631_1.xservo.vsns)
echo "tune_offset_v_631_1 = $&tune_631_1"
let ctrl_631_1 = v(ctrl631_1)
echo "ctrl_v_631_1 = $&ctrl_631_1"
let sns_error_631_2 = 1000*abs(v(sns631_2) - v(xloop631_2.xservo.vsns))
echo "sns_error_mv = $&sns_error_631_2"
let tune_631_2 = v(xloop631_2.xservo.tune) - v(xloop631_2.xservo.vsns)
echo "tune_offset_v_631_2 = $&tune_631_2"
let ctrl_631_2 = v(ctrl631_2)
echo "ctrl_v_631_2 = $&ctrl_631_2"
let sns_error_631_3 = 1000*abs(v(sns631_3) - v(xloop631_3.xservo.vsns))
echo "sns_error_mv = $&sns_error_631_3"
let tune_631_3 = v(xloop631_3.xservo.tune) - v(xloop631_3.xservo.vsns)
echo "tune_offset_v_631_3 = $&tune_631_3"
let ctrl_631_3 = v(ctrl631_3)
echo "ctrl_v_631_3 = $&ctrl_631_3"
let sns_error_721_0 = 1000*abs(v(sns721_0) - v(xloop721_0.xservo.vsns))
echo "sns_error_mv = $&sns_error_721_0"
let tune_721_0 = v(xloop721_0.xservo.tune) - v(xloop721_0.xservo.vsns)
echo "tune_offset_v_721_0 = $&tune_721_0"
let ctrl_721_0 = v(ctrl721_0)
echo "ctrl_v_721_0 = $&ctrl_721_0"
let sns_error_721_1 = 1000*abs(v(sns721_1) - v(xloop721_1.xservo.vsns))
echo "sns_error_mv = $&sns_error_721_1"
let tune_721_1 = v(xloop721_1.xservo.tune) - v(xloop721_1.xservo.vsns)
echo "tune_offset_v_721_1 = $&tune_721_1"
let ctrl_721_1 = v(ctrl721_1)
echo "ctrl_v_721_1 = $&ctrl_721_1"
let sns_error_721_2 = 1000*abs(v(sns721_2) - v(xloop721_2.xservo.vsns))
echo "sns_error_mv = $&sns_error_721_2"
let tune_721_2 = v(xloop721_2.xservo.tune) - v(xloop721_2.xservo.vsns)
echo "tune_offset_v_721_2 = $&tune_721_2"
let ctrl_721_2 = v(ctrl721_2)
echo "ctrl_v_721_2 = $&ctrl_721_2"
let sns_error_721_3 = 1000*abs(v(sns721_3) - v(xloop721_3.xservo.vsns))
echo "sns_error_mv = $&sns_error_721_3"
let tune_721_3 = v(xloop721_3.xservo.tune) - v(xloop721_3.xservo.vsns)
echo "tune_offset_v_721_3 = $&tune_721_3"
let ctrl_721_3 = v(ctrl721_3)
echo "ctrl_v_721_3 = $&ctrl_721_3"
let sns_error_919_0 = 1000*abs(v(sns919_0) - v(xloop919_0.xservo.vsns))
echo "sns_error_mv = $&sns_error_919_0"
let tune_919_0 = v(xloop919_0.xservo.tune) - v(xloop919_0.xservo.vsns)
echo "tune_offset_v_919_0 = $&tune_919_0"
let ctrl_919_0 = v(ctrl919_0)
echo "ctrl_v_919_0 = $&ctrl_919_0"
let sns_error_919_1 = 1000*abs(v(sns919_1) - v(xloop919_1.xservo.vsns))
echo "sns_error_mv = $&sns_error_919_1"
let tune_919_1 = v(xloop919_1.xservo.tune) - v(xloop919_1.xservo.vsns)
echo "tune_offset_v_919_1 = $&tune_919_1"
let ctrl_919_1 = v(ctrl919_1)
echo "ctrl_v_919_1 = $&ctrl_919_1"
let sns_error_919_2 = 1000*abs(v(sns919_2) - v(xloop919_2.xservo.vsns))
echo "sns_error_mv = $&sns_error_919_2"
let tune_919_2 = v(xloop919_2.xservo.tune) - v(xloop919_2.xservo.vsns)
echo "tune_offset_v_919_2 = $&tune_919_2"
let ctrl_919_2 = v(ctrl919_2)
echo "ctrl_v_919_2 = $&ctrl_919_2"
let sns_error_919_3 = 1000*abs(v(sns919_3) - v(xloop919_3.xservo.vsns))
echo "sns_error_mv = $&sns_error_919_3"
let tune_919_3 = v(xloop919_3.xservo.tune) - v(xloop919_3.xservo.vsns)
echo "tune_offset_v_919_3 = $&tune_919_3"
let ctrl_919_3 = v(ctrl919_3)
echo "ctrl_v_919_3 = $&ctrl_919_3"
* correction into CORR (uA) at each point, and its move from start-up to the regulated points
foreach plates 631 721 919
  let start = 1e6*(abs(@n.xloop{$plates}_0.xservo.xm_steer_in.nsg13_lv_pmos[ids]) - abs(@n.xloop{$plates}_0.xservo.xm_sink.nsg13_lv_nmos[ids]))
  let move = 0
  foreach point 1 2 3
    let regulated = 1e6*(abs(@n.xloop{$plates}_{$point}.xservo.xm_steer_in.nsg13_lv_pmos[ids]) - abs(@n.xloop{$plates}_{$point}.xservo.xm_sink.nsg13_lv_nmos[ids]))
    echo "correction_ua_{$plates}_{$point} = $&regulated"
    if abs(regulated - start) > move
      let move = abs(regulated - start)
    end
  end
  echo "correction_ua_{$plates}_0 = $&start"
  echo "correction_move_ua_{$plates} = $&move"
end
ac dec 40 10 10meg
let loop_631_0 = -v(ret631_0)/v(fwd631_0)
let mag_631_0 = mag(loop_631_0)
let phase_631_0 = 180/pi*cph(loop_631_0)
meas ac fc_631_0 when mag_631_0=1 fall=last
meas ac phase_at_631_0 find phase_631_0 at=fc_631_0
let pm_631_0 = 180 + phase_at_631_0
echo "pm_startup_deg = $&pm_631_0"
let khz_631_0 = fc_631_0/1000
echo "crossover_khz_631_0 = $&khz_631_0"
let loop_631_1 = -v(ret631_1)/v(fwd631_1)
let mag_631_1 = mag(loop_631_1)
let phase_631_1 = 180/pi*cph(loop_631_1)
meas ac fc_631_1 when mag_631_1=1 fall=last
meas ac phase_at_631_1 find phase_631_1 at=fc_631_1
let pm_631_1 = 180 + phase_at_631_1
echo "pm_regulated_deg = $&pm_631_1"
let khz_631_1 = fc_631_1/1000
echo "crossover_khz_631_1 = $&khz_631_1"
let loop_631_2 = -v(ret631_2)/v(fwd631_2)
let mag_631_2 = mag(loop_631_2)
let phase_631_2 = 180/pi*cph(loop_631_2)
meas ac fc_631_2 when mag_631_2=1 fall=last
meas ac phase_at_631_2 find phase_631_2 at=fc_631_2
let pm_631_2 = 180 + phase_at_631_2
echo "pm_regulated_deg = $&pm_631_2"
let khz_631_2 = fc_631_2/1000
echo "crossover_khz_631_2 = $&khz_631_2"
let loop_631_3 = -v(ret631_3)/v(fwd631_3)
let mag_631_3 = mag(loop_631_3)
let phase_631_3 = 180/pi*cph(loop_631_3)
meas ac fc_631_3 when mag_631_3=1 fall=last
meas ac phase_at_631_3 find phase_631_3 at=fc_631_3
let pm_631_3 = 180 + phase_at_631_3
echo "pm_regulated_deg = $&pm_631_3"
let khz_631_3 = fc_631_3/1000
echo "crossover_khz_631_3 = $&khz_631_3"
let loop_721_0 = -v(ret721_0)/v(fwd721_0)
let mag_721_0 = mag(loop_721_0)
let phase_721_0 = 180/pi*cph(loop_721_0)
meas ac fc_721_0 when mag_721_0=1 fall=last
meas ac phase_at_721_0 find phase_721_0 at=fc_721_0
let pm_721_0 = 180 + phase_at_721_0
echo "pm_startup_deg = $&pm_721_0"
let khz_721_0 = fc_721_0/1000
echo "crossover_khz_721_0 = $&khz_721_0"
let loop_721_1 = -v(ret721_1)/v(fwd721_1)
let mag_721_1 = mag(loop_721_1)
let phase_721_1 = 180/pi*cph(loop_721_1)
meas ac fc_721_1 when mag_721_1=1 fall=last
meas ac phase_at_721_1 find phase_721_1 at=fc_721_1
let pm_721_1 = 180 + phase_at_721_1
echo "pm_regulated_deg = $&pm_721_1"
let khz_721_1 = fc_721_1/1000
echo "crossover_khz_721_1 = $&khz_721_1"
let loop_721_2 = -v(ret721_2)/v(fwd721_2)
let mag_721_2 = mag(loop_721_2)
let phase_721_2 = 180/pi*cph(loop_721_2)
meas ac fc_721_2 when mag_721_2=1 fall=last
meas ac phase_at_721_2 find phase_721_2 at=fc_721_2
let pm_721_2 = 180 + phase_at_721_2
echo "pm_regulated_deg = $&pm_721_2"
let khz_721_2 = fc_721_2/1000
echo "crossover_khz_721_2 = $&khz_721_2"
let loop_721_3 = -v(ret721_3)/v(fwd721_3)
let mag_721_3 = mag(loop_721_3)
let phase_721_3 = 180/pi*cph(loop_721_3)
meas ac fc_721_3 when mag_721_3=1 fall=last
meas ac phase_at_721_3 find phase_721_3 at=fc_721_3
let pm_721_3 = 180 + phase_at_721_3
echo "pm_regulated_deg = $&pm_721_3"
let khz_721_3 = fc_721_3/1000
echo "crossover_khz_721_3 = $&khz_721_3"
let loop_919_0 = -v(ret919_0)/v(fwd919_0)
let mag_919_0 = mag(loop_919_0)
let phase_919_0 = 180/pi*cph(loop_919_0)
meas ac fc_919_0 when mag_919_0=1 fall=last
meas ac phase_at_919_0 find phase_919_0 at=fc_919_0
let pm_919_0 = 180 + phase_at_919_0
echo "pm_startup_deg = $&pm_919_0"
let khz_919_0 = fc_919_0/1000
echo "crossover_khz_919_0 = $&khz_919_0"
let loop_919_1 = -v(ret919_1)/v(fwd919_1)
let mag_919_1 = mag(loop_919_1)
let phase_919_1 = 180/pi*cph(loop_919_1)
meas ac fc_919_1 when mag_919_1=1 fall=last
meas ac phase_at_919_1 find phase_919_1 at=fc_919_1
let pm_919_1 = 180 + phase_at_919_1
echo "pm_regulated_deg = $&pm_919_1"
let khz_919_1 = fc_919_1/1000
echo "crossover_khz_919_1 = $&khz_919_1"
let loop_919_2 = -v(ret919_2)/v(fwd919_2)
let mag_919_2 = mag(loop_919_2)
let phase_919_2 = 180/pi*cph(loop_919_2)
meas ac fc_919_2 when mag_919_2=1 fall=last
meas ac phase_at_919_2 find phase_919_2 at=fc_919_2
let pm_919_2 = 180 + phase_at_919_2
echo "pm_regulated_deg = $&pm_919_2"
let khz_919_2 = fc_919_2/1000
echo "crossover_khz_919_2 = $&khz_919_2"
let loop_919_3 = -v(ret919_3)/v(fwd919_3)
let mag_919_3 = mag(loop_919_3)
let phase_919_3 = 180/pi*cph(loop_919_3)
meas ac fc_919_3 when mag_919_3=1 fall=last
meas ac phase_at_919_3 find phase_919_3 at=fc_919_3
let pm_919_3 = 180 + phase_at_919_3
echo "pm_regulated_deg = $&pm_919_3"
let khz_919_3 = fc_919_3/1000
echo "crossover_khz_919_3 = $&khz_919_3"
.endc
.end
