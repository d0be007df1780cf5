Phase margin of each gain stage in its own loop, every code and divider setting
.include cells/himsa.spice
.include bench/sensor_models.spice
.include bench/fixtures.spice

* Each loop opens one stage's own feedback at its FB and INN ports. The sensor loop is held open
* at IN1 by 1 kH, which keeps its DC, and a second divider on a second 721-plate sensor gives
* stage 1 the source impedance that the loop gives it, returned to VCM of a bias of its own.
* Nodesets near the typical operating point seed Newton for each of the 32 settings: without them
* the operating points at slow_cold fell back to gmin and source stepping, and the run passed its
* time limit. They only seed the first iterations; the point found is the circuit's own.
* At some codes Newton still fails there, and gmin stepping fails after a minute before source
* stepping finds the point, so gmin stepping is skipped (the same point, in a few seconds).
.options gminsteps=0
.subckt stage_source IN1 DIVSEL VDD VSS
Xsource_bias VDD VSS source_pb source_nb VCM bias
* no drive on the source side, so SENSE goes to VCM and holds SNS there
Xsource_divider source_sns IN1 VCM VCM DIVSEL VSS divider
Xsource_fixture source_sns source_top sensor_fixture
Xsource_sensor source_top sensor_721
.ends stage_source

* LOOP WITH STAGE 1 OPENED
Vsup1 vsrc1 0 dc {vdd}
Rsup1 vsrc1 vdd1 0.5
Et0_1 t0s1 0 vdd1 0 0
Et1_1 t1s1 0 vdd1 0 0
Et2_1 t2s1 0 vdd1 0 0
Et3_1 t3s1 0 vdd1 0 0
Ed_1 ds1 0 vdd1 0 0
Rt0_1 t0s1 t0_1 1k
Rt1_1 t1s1 t1_1 1k
Rt2_1 t2s1 t2_1 1k
Rt3_1 t3s1 t3_1 1k
Rd_1 ds1 d1 1k
Xfixture1 sns1 top1 sensor_fixture
Xsensor1 top1 sensor_721
Xdut1 vdd1 0 sns1 out1 t0_1 t1_1 t2_1 t3_1 d1 ret1 in1_1 fb1 inn1 s2fb1 s2fb1 himsa_core
Lbreak1 ret1 in1_1 1k
Xsource1 in1_1 d1 vdd1 0 stage_source
Cload1 out1 0 2p
Vinj1 inn1 fb1 dc 0 ac 0
Iinj1 0 fb1 dc 0 ac 0
.nodeset v(xdut1.xbias.pref)={vdd-0.47} v(xdut1.xbias.nref)=0.38 v(xdut1.xbias.cascode)=0.61 v(xdut1.xbias.kick)=0
.nodeset v(xdut1.pb)={vdd-0.53} v(xdut1.nb)=0.38 v(xdut1.vcm)={vdd/3} v(xdut1.out1)={vdd/3} v(xdut1.in2)={vdd/3} v(xdut1.out2)={vdd/3}
.nodeset v(sns1)={vdd/4} v(xdut1.corr)=0.42 v(xdut1.xdrive.right_split)=0.64 v(xdut1.xdrive.left_split)=0.64
.nodeset v(xdut1.sense)={vdd/4} v(xdut1.xservo.tune)={vdd/4} v(xdut1.xdrive.cascode)=0.7
.nodeset v(xdut1.xdrive.tail)=0.9 v(xdut1.xdrive.steer)=0.2 v(xdut1.xdrive.input)={vdd/3} v(xdut1.ctrl)=0.04
.nodeset v(xdut1.xlevel.developed)=0.04 v(xdut1.xlevel.detected)={vdd-0.47} v(xdut1.xlevel.gate)=0.29 v(xdut1.xlevel.reference)=0.29
.nodeset v(xsource1.xsource_bias.pref)={vdd-0.47} v(xsource1.xsource_bias.nref)=0.38 v(xsource1.xsource_bias.cascode)=0.61 v(xsource1.xsource_bias.kick)=0
.nodeset v(xsource1.source_pb)={vdd-0.53} v(xsource1.source_nb)=0.38 v(xsource1.vcm)={vdd/3}
.nodeset v(ret1)={vdd/3} v(in1_1)={vdd/3}

* LOOP WITH STAGE 2 OPENED
Vsup2 vsrc2 0 dc {vdd}
Rsup2 vsrc2 vdd2 0.5
Et0_2 t0s2 0 vdd2 0 0
Et1_2 t1s2 0 vdd2 0 0
Et2_2 t2s2 0 vdd2 0 0
Et3_2 t3s2 0 vdd2 0 0
Ed_2 ds2 0 vdd2 0 0
Rt0_2 t0s2 t0_2 1k
Rt1_2 t1s2 t1_2 1k
Rt2_2 t2s2 t2_2 1k
Rt3_2 t3s2 t3_2 1k
Rd_2 ds2 d2 1k
Xfixture2 sns2 top2 sensor_fixture
Xsensor2 top2 sensor_721
Xdut2 vdd2 0 sns2 out2 t0_2 t1_2 t2_2 t3_2 d2 ret2 in1_2 s1fb2 s1fb2 fb2 inn2 himsa_core
Lbreak2 ret2 in1_2 1k
Xsource2 in1_2 d2 vdd2 0 stage_source
Cload2 out2 0 2p
Vinj2 inn2 fb2 dc 0 ac 0
Iinj2 0 fb2 dc 0 ac 0
.nodeset v(xdut2.xbias.pref)={vdd-0.47} v(xdut2.xbias.nref)=0.38 v(xdut2.xbias.cascode)=0.61 v(xdut2.xbias.kick)=0
.nodeset v(xdut2.pb)={vdd-0.53} v(xdut2.nb)=0.38 v(xdut2.vcm)={vdd/3} v(xdut2.out1)={vdd/3} v(xdut2.in2)={vdd/3} v(xdut2.out2)={vdd/3}
.nodeset v(sns2)={vdd/4} v(xdut2.corr)=0.42 v(xdut2.xdrive.right_split)=0.64 v(xdut2.xdrive.left_split)=0.64
.nodeset v(xdut2.sense)={vdd/4} v(xdut2.xservo.tune)={vdd/4} v(xdut2.xdrive.cascode)=0.7
.nodeset v(xdut2.xdrive.tail)=0.9 v(xdut2.xdrive.steer)=0.2 v(xdut2.xdrive.input)={vdd/3} v(xdut2.ctrl)=0.04
.nodeset v(xdut2.xlevel.developed)=0.04 v(xdut2.xlevel.detected)={vdd-0.47} v(xdut2.xlevel.gate)=0.29 v(xdut2.xlevel.reference)=0.29
.nodeset v(xsource2.xsource_bias.pref)={vdd-0.47} v(xsource2.xsource_bias.nref)=0.38 v(xsource2.xsource_bias.cascode)=0.61 v(xsource2.xsource_bias.kick)=0
.nodeset v(xsource2.source_pb)={vdd-0.53} v(xsource2.source_nb)=0.38 v(xsource2.vcm)={vdd/3}
.nodeset v(ret2)={vdd/3} v(in1_2)={vdd/3}

.control
let divsel = 0
while divsel < 2
  let code = 0
  while code < 16
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit3 = floor(code/8)
    alter @et0_1[gain] = bit0
    alter @et1_1[gain] = bit1
    alter @et2_1[gain] = bit2
    alter @et3_1[gain] = bit3
    alter @ed_1[gain] = divsel
    alter @et0_2[gain] = bit0
    alter @et1_2[gain] = bit1
    alter @et2_2[gain] = bit2
    alter @et3_2[gain] = bit3
    alter @ed_2[gain] = divsel
    set tag = d{$&divsel}c{$&code}
    * The two loops share nothing but ground, so each run drives both at once: the voltage
    * injections, then the current injections. That halves the operating points, which at
    * slow_cold fall back to gmin and source stepping at some codes.
    alter @vinj1[acmag] = 1
    alter @iinj1[acmag] = 0
    alter @vinj2[acmag] = 1
    alter @iinj2[acmag] = 0
    ac dec 50 1meg 20g
    wrdata stage_{$tag}_s1_v.txt v(inn1) v(fb1) i(vinj1)
    wrdata stage_{$tag}_s2_v.txt v(inn2) v(fb2) i(vinj2)
    alter @vinj1[acmag] = 0
    alter @iinj1[acmag] = 1
    alter @vinj2[acmag] = 0
    alter @iinj2[acmag] = 1
    ac dec 50 1meg 20g
    wrdata stage_{$tag}_s1_i.txt v(inn1) v(fb1) i(vinj1)
    wrdata stage_{$tag}_s2_i.txt v(inn2) v(fb2) i(vinj2)
    destroy all
    let code = code + 1
  end
  let divsel = divsel + 1
end
echo "settings = 32"
.endc
.end
