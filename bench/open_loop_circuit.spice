* THREE OPEN LOOPS
* Where Newton fails, gmin stepping failed too at slow_cold and took a minute before source
* stepping found the point; going straight to source stepping finds the same point in seconds.
.options gminsteps=0
* Each sensor's loop opened at IN1 by a series source and a shunt current source.
* Each loop gets nodesets near its typical operating point, because Newton from zero never
* converges with the self-biased reference and gmin stepping alone can miss a mismatch sample.
* They only seed the first iterations, so the operating point that is found is unchanged.
* The drive and the amplitude loop get theirs too: SNS is set only by the balance of the drive's
* two halves, and without a seed the later operating points of a run (each AC analysis solves its
* own) failed at slow_cold, where the first had needed source stepping.

* 631 PLATES
Vsup631 vdd631 0 dc {vdd}
Rsup631 vdd631 vdd_631 0.5
Xpins631 vdd_631 t0_631 t1_631 t2_631 t3_631 ds_631 static_pins code={code_631} divsel={divsel_631}
Xfix631 sns_631 top_631 sensor_fixture
Xsen631 top_631 sensor_631
Xdut631 vdd_631 0 sns_631 out_631 t0_631 t1_631 t2_631 t3_631 ds_631 ret_631 fwd_631 fb1_631 fb1_631 fb2_631 fb2_631 himsa_core
Cload631 out_631 0 2p
Vinj631 fwd_631 ret_631 dc 0 ac 1
Iinj631 0 ret_631 dc 0 ac 0
.nodeset v(xdut631.xbias.pref)={vdd-0.47} v(xdut631.xbias.nref)=0.38 v(xdut631.xbias.cascode)=0.61 v(xdut631.xbias.kick)=0
.nodeset v(xdut631.pb)={vdd-0.53} v(xdut631.nb)=0.38 v(xdut631.vcm)={vdd/3} v(ret_631)={vdd/3} v(fwd_631)={vdd/3}
.nodeset v(xdut631.out1)={vdd/3} v(xdut631.in2)={vdd/3} v(xdut631.out2)={vdd/3}
.nodeset v(sns_631)={vdd/4} v(xdut631.corr)=0.42 v(xdut631.xdrive.right_split)=0.64 v(xdut631.xdrive.left_split)=0.64
.nodeset v(xdut631.sense)={vdd/4} v(xdut631.xservo.tune)={vdd/4} v(xdut631.xdrive.cascode)=0.7
.nodeset v(xdut631.xdrive.tail)=0.9 v(xdut631.xdrive.steer)=0.2 v(xdut631.xdrive.input)={vdd/3} v(xdut631.ctrl)=0.04
.nodeset v(xdut631.xlevel.developed)=0.04 v(xdut631.xlevel.detected)={vdd-0.47} v(xdut631.xlevel.gate)=0.29 v(xdut631.xlevel.reference)=0.29

* 721 PLATES
Vsup721 vdd721 0 dc {vdd}
Rsup721 vdd721 vdd_721 0.5
Xpins721 vdd_721 t0_721 t1_721 t2_721 t3_721 ds_721 static_pins code={code_721} divsel={divsel_721}
Xfix721 sns_721 top_721 sensor_fixture
Xsen721 top_721 sensor_721
Xdut721 vdd_721 0 sns_721 out_721 t0_721 t1_721 t2_721 t3_721 ds_721 ret_721 fwd_721 fb1_721 fb1_721 fb2_721 fb2_721 himsa_core
Cload721 out_721 0 2p
Vinj721 fwd_721 ret_721 dc 0 ac 1
Iinj721 0 ret_721 dc 0 ac 0
.nodeset v(xdut721.xbias.pref)={vdd-0.47} v(xdut721.xbias.nref)=0.38 v(xdut721.xbias.cascode)=0.61 v(xdut721.xbias.kick)=0
.nodeset v(xdut721.pb)={vdd-0.53} v(xdut721.nb)=0.38 v(xdut721.vcm)={vdd/3} v(ret_721)={vdd/3} v(fwd_721)={vdd/3}
.nodeset v(xdut721.out1)={vdd/3} v(xdut721.in2)={vdd/3} v(xdut721.out2)={vdd/3}
.nodeset v(sns_721)={vdd/4} v(xdut721.corr)=0.42 v(xdut721.xdrive.right_split)=0.64 v(xdut721.xdrive.left_split)=0.64
.nodeset v(xdut721.sense)={vdd/4} v(xdut721.xservo.tune)={vdd/4} v(xdut721.xdrive.cascode)=0.7
.nodeset v(xdut721.xdrive.tail)=0.9 v(xdut721.xdrive.steer)=0.2 v(xdut721.xdrive.input)={vdd/3} v(xdut721.ctrl)=0.04
.nodeset v(xdut721.xlevel.developed)=0.04 v(xdut721.xlevel.detected)={vdd-0.47} v(xdut721.xlevel.gate)=0.29 v(xdut721.xlevel.reference)=0.29

* 919 PLATES
Vsup919 vdd919 0 dc {vdd}
Rsup919 vdd919 vdd_919 0.5
Xpins919 vdd_919 t0_919 t1_919 t2_919 t3_919 ds_919 static_pins code={code_919} divsel={divsel_919}
Xfix919 sns_919 top_919 sensor_fixture
Xsen919 top_919 sensor_919
Xdut919 vdd_919 0 sns_919 out_919 t0_919 t1_919 t2_919 t3_919 ds_919 ret_919 fwd_919 fb1_919 fb1_919 fb2_919 fb2_919 himsa_core
Cload919 out_919 0 2p
Vinj919 fwd_919 ret_919 dc 0 ac 1
Iinj919 0 ret_919 dc 0 ac 0
.nodeset v(xdut919.xbias.pref)={vdd-0.47} v(xdut919.xbias.nref)=0.38 v(xdut919.xbias.cascode)=0.61 v(xdut919.xbias.kick)=0
.nodeset v(xdut919.pb)={vdd-0.53} v(xdut919.nb)=0.38 v(xdut919.vcm)={vdd/3} v(ret_919)={vdd/3} v(fwd_919)={vdd/3}
.nodeset v(xdut919.out1)={vdd/3} v(xdut919.in2)={vdd/3} v(xdut919.out2)={vdd/3}
.nodeset v(sns_919)={vdd/4} v(xdut919.corr)=0.42 v(xdut919.xdrive.right_split)=0.64 v(xdut919.xdrive.left_split)=0.64
.nodeset v(xdut919.sense)={vdd/4} v(xdut919.xservo.tune)={vdd/4} v(xdut919.xdrive.cascode)=0.7
.nodeset v(xdut919.xdrive.tail)=0.9 v(xdut919.xdrive.steer)=0.2 v(xdut919.xdrive.input)={vdd/3} v(xdut919.ctrl)=0.04
.nodeset v(xdut919.xlevel.developed)=0.04 v(xdut919.xlevel.detected)={vdd-0.47} v(xdut919.xlevel.gate)=0.29 v(xdut919.xlevel.reference)=0.29
