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

.control
ac lin 2001 44.2meg 45.2meg
wrdata zero_v.txt v(fwd) v(ret) i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac lin 2001 44.2meg 45.2meg
wrdata zero_i.txt v(fwd) v(ret) i(vinj)
.endc
.end
