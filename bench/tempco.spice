Loop-phase zero over 0 to 70 C, three sensors, chosen trim
.include cells/himsa.spice
.include bench/sensor_models.spice
.include bench/fixtures.spice
.include bench/trim_settings.spice
.include bench/open_loop_circuit.spice

.control
* Eight temperatures, each with both injections around fp. The sensor model has no
* temperature coefficient, so the drift is the circuit's own.
let temperatures = vector(8)*10
let k = 0
while k < 8
  let celsius = temperatures[k]
  set tag = "$&k"
  option temp = $&celsius
  alter @vinj631[acmag] = 1
  alter @vinj721[acmag] = 1
  alter @vinj919[acmag] = 1
  alter @iinj631[acmag] = 0
  alter @iinj721[acmag] = 0
  alter @iinj919[acmag] = 0
  ac lin 1001 44.2meg 45.2meg
  wrdata tempco_{$tag}_v.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
  alter @vinj631[acmag] = 0
  alter @vinj721[acmag] = 0
  alter @vinj919[acmag] = 0
  alter @iinj631[acmag] = 1
  alter @iinj721[acmag] = 1
  alter @iinj919[acmag] = 1
  ac lin 1001 44.2meg 45.2meg
  wrdata tempco_{$tag}_i.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
  destroy all
  let k = k + 1
end
echo "temperature_step_c = 10"
.endc
.end
