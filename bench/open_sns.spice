Open SNS: no sensor and no fixture, only the 0.5 pF pin
.include cells/himsa.spice
.include bench/fixtures.spice
.include bench/trim_settings.spice

Xsupply vdd supply_ramp level={vdd}
Xpins vdd t0 t1 t2 t3 ds static_pins code={code_721} divsel={divsel_721}
Cpin sns 0 0.5p
Xdut vdd 0 sns out t0 t1 t2 t3 ds himsa
Cload out 0 2p

* 2 ns steps, as the dead-sensor bench: at typ OUT and its frequency came within 0.2% of 447 ps steps
* KLU, as in the start-up bench, where it gave the same record a third faster (Step halving note)
.options klu
.save v(out) v(sns)
.control
tran 2n 14u 0 2n
meas tran out_vpp pp v(out) from=12u to=14u
meas tran sns_vpp pp v(sns) from=12u to=14u

* Frequency over 10 periods of OUT, only when it oscillates
if out_vpp gt 0.02
  meas tran out_mid avg v(out) from=12u to=14u
  meas tran t_first when v(out)=out_mid rise=1 td=12u
  meas tran t_last when v(out)=out_mid rise=11 td=12u
  let f_open_mhz = 10 / (t_last - t_first) / 1e6
  echo "f_open_mhz = $&f_open_mhz"
end
.endc
.end
