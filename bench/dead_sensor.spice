Dead sensor: C0 of 721 plates alone must not oscillate
.include cells/himsa.spice
.include bench/sensor_models.spice
.include bench/fixtures.spice
.include bench/trim_settings.spice

Xsupply vdd supply_ramp level={vdd}
Xpins vdd t0 t1 t2 t3 ds static_pins code={code_721} divsel={divsel_721}
Xfixture sns top sensor_fixture
Xsensor top sensor_dead c0=6.6335p
Xdut vdd 0 sns out t0 t1 t2 t3 ds himsa
Cload out 0 2p

* A relaxation mode at 10 to 25 MHz would grow within this span. Trapezoidal steps keep a growing
* mode growing at any step, so 2 ns (11 a period of 44.7 MHz) is enough to show one; at slow_cold
* OUT came within 0.2% of 447 ps steps.
* KLU, as in the start-up bench, where it gave the same record a third faster (Step halving note)
.options klu
.save v(out) v(sns)
.tran 2n 14u 0 2n
.meas tran out_vpp pp v(out) from=12u to=14u
.meas tran sns_vpp pp v(sns) from=12u to=14u
.end
