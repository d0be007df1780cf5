Start-up from a 1 us supply ramp at 721 plates, chosen trim
.include cells/himsa.spice
.include bench/sensor_models.spice
.include bench/fixtures.spice
.include bench/trim_settings.spice

* The supply current is read by Vsense, so power is the chip's alone.
Xsupply vdd supply_ramp level={vdd}
Vsense vdd vdd_chip dc 0
Xpins vdd_chip t0 t1 t2 t3 ds static_pins code={code_721} divsel={divsel_721}
Xfixture sns top sensor_fixture
Xsensor top sensor_721
Xdut vdd_chip 0 sns out t0 t1 t2 t3 ds himsa
Cload out 0 2p

* C_B starts with its running charge, 44 V less SNS's DC (the servo's VDD/4). SNS itself starts
* at VSS, so TOP starts at 44 V less VDD/4, and SNS need not pull 0.3 nC through R_B.
.ic v(top)={44 - vdd/4}

* No uic: the unpowered chip is the start. 50 steps a period of 44.7 MHz, a fixed
* step that the frequency measurement corrects for (see the Step halving note). KLU takes a
* third off each step against the default solver, with the same record to 1e-8 V.
* OUT2 goes to its own record, because the model appends CTRL to the first.
.options klu
.save v(out) v(sns) v(vdd_chip) i(vsense) v(xdut.xcore.out2) v(xdut.xcore.ctrl) v(xdut.xcore.xservo.tune) v(xdut.xcore.xservo.vsns)
.control
tran 447p 11u 0 447p
wrdata startup.txt v(out) v(sns) v(vdd_chip) i(vsense)
wrdata startup_out2.txt v(xdut.xcore.out2)
wrdata servo.txt v(sns) v(xdut.xcore.ctrl) v(xdut.xcore.xservo.tune) v(xdut.xcore.xservo.vsns)
.endc
.end
