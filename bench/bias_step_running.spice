Sensor bias steps on the running loop, 721 plates, chosen trim
.include cells/himsa.spice
.include bench/sensor_models.spice
.include bench/fixtures.spice
.include bench/trim_settings.spice

* UP: a 1.5 V step of the bias at 15 us, once the amplitude has settled
Xsupplyup vddup supply_ramp level={vdd}
Xpinsup vddup t0up t1up t2up t3up dsup static_pins code={code_721} divsel={divsel_721}
Vbiasup hvup 0 pwl(0 44 15u 44 16u 45.5)
Rbiasup hvup topup 1meg
Cblockup topup snsup 1n
Cpinup snsup 0 0.5p
Xsensorup topup sensor_721
Xdutup vddup 0 snsup outup t0up t1up t2up t3up dsup himsa
Cloadup outup 0 2p

* DOWN: the same step downwards
Xsupplydown vdddown supply_ramp level={vdd}
Xpinsdown vdddown t0down t1down t2down t3down dsdown static_pins code={code_721} divsel={divsel_721}
Vbiasdown hvdown 0 pwl(0 44 15u 44 16u 42.5)
Rbiasdown hvdown topdown 1meg
Cblockdown topdown snsdown 1n
Cpindown snsdown 0 0.5p
Xsensordown topdown sensor_721
Xdutdown vdddown 0 snsdown outdown t0down t1down t2down t3down dsdown himsa
Cloaddown outdown 0 2p

* LATE BIAS: the 44 V switched on 20 us after VDD (44 uA peak through C_B, 1 ms decay)
Xsupplylate vddlate supply_ramp level={vdd}
Xpinslate vddlate t0late t1late t2late t3late dslate static_pins code={code_721} divsel={divsel_721}
Vbiaslate hvlate 0 pwl(0 0 20u 0 21u 44)
Rbiaslate hvlate toplate 1meg
Cblocklate toplate snslate 1n
Cpinlate snslate 0 0.5p
Xsensorlate toplate sensor_721
Xdutlate vddlate 0 snslate outlate t0late t1late t2late t3late dslate himsa
Cloadlate outlate 0 2p

* C_B holds its running charge in the stepped copies; the late copy starts uncharged.
.ic v(topup)={44 - vdd/4} v(topdown)={44 - vdd/4}

* 50 steps a period as in the start-up bench; 3 ms of it takes many hours a corner.
.options klu
.save v(outup) v(snsup) v(outdown) v(snsdown) v(outlate) v(snslate)
.control
tran 447p 3m 0 447p
wrdata bias_step_running.txt v(outup) v(snsup) v(outdown) v(snsdown) v(outlate) v(snslate)
meas tran out_vpp_up pp v(outup) from=2.99m to=3m
meas tran out_vpp_down pp v(outdown) from=2.99m to=3m
meas tran out_vpp_late pp v(outlate) from=2.99m to=3m
.endc
.end
