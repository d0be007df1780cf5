Zero of loop phase of the loop at 721 plates, chosen trim, for the start-up bench
.include cells/himsa.spice
.include bench/sensor_models.spice
.include bench/fixtures.spice
.include bench/trim_settings.spice

* The loop opened at IN1 as in the loop bench, one sensor, the same pins and load.
Vsup vdd_src 0 dc {vdd}
Rsup vdd_src vdd 0.5
Xpins vdd t0 t1 t2 t3 ds static_pins code={code_721} divsel={divsel_721}
Xfixture sns top sensor_fixture
Xsensor top sensor_721
Xdut vdd 0 sns out t0 t1 t2 t3 ds ret fwd fb1 fb1 fb2 fb2 himsa_core
Cload out 0 2p
Vinj fwd ret dc 0 ac 1
Iinj 0 ret dc 0 ac 0

* Nodesets near the typical operating point, as in the loop bench: without them the operating
* point failed at slow_cold (gmin stepping stopped on a singular matrix at the servo's zero node).
* They seed the first iterations only; source stepping starts at once where Newton fails.
.options gminsteps=0
.nodeset v(xdut.xbias.pref)={vdd-0.47} v(xdut.xbias.nref)=0.38 v(xdut.xbias.cascode)=0.61 v(xdut.xbias.kick)=0
.nodeset v(xdut.pb)={vdd-0.53} v(xdut.nb)=0.38 v(xdut.vcm)={vdd/3} v(ret)={vdd/3} v(fwd)={vdd/3}
.nodeset v(xdut.out1)={vdd/3} v(xdut.in2)={vdd/3} v(xdut.out2)={vdd/3}
.nodeset v(sns)={vdd/4} v(xdut.corr)=0.42 v(xdut.xdrive.right_split)=0.64 v(xdut.xdrive.left_split)=0.64
.nodeset v(xdut.sense)={vdd/4} v(xdut.xservo.tune)={vdd/4} v(xdut.xdrive.cascode)=0.7
.nodeset v(xdut.xdrive.tail)=0.9 v(xdut.xdrive.steer)=0.2 v(xdut.xdrive.input)={vdd/3} v(xdut.ctrl)=0.04
.nodeset v(xdut.xlevel.developed)=0.04 v(xdut.xlevel.detected)={vdd-0.47} v(xdut.xlevel.gate)=0.29 v(xdut.xlevel.reference)=0.29

.control
ac lin 2001 44.2meg 45.2meg
wrdata zero_v.txt v(fwd) v(ret) i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac lin 2001 44.2meg 45.2meg
wrdata zero_i.txt v(fwd) v(ret) i(vinj)
.endc
.end
